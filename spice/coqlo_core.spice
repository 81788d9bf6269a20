* Coqlo oscillator core: current generator, ramp, comparator, shaper and divider
.include coqlo_igen.spice
.subckt coqlo_core VDD VSS EN VREF12 VREF06 SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5 SEL_C6 SEL_C7
+ SEL_F0 SEL_F1 SEL_F2 SEL_F3 SEL_F4 SEL_F5 SEL_F6 SEL_F7 CLK_OUT
Xigen VDD VSS EN VREF12 VREF06 SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5 SEL_C6 SEL_C7
+ SEL_F0 SEL_F1 SEL_F2 SEL_F3 SEL_F4 SEL_F5 SEL_F6 SEL_F7 ramp vbp vbpc vbn coqlo_igen
Xramp VDD VSS EN dis ramp coqlo_ramp
Xcomp VDD VSS EN vbp vbpc ramp VREF06 cmp coqlo_comp
Xshaper VDD VSS EN cmp dis coqlo_schmitt
Xdiv VDD VSS EN dis CLK_OUT coqlo_div2
* wiring between blocks
Cw_ramp ramp VSS 20f
Cw_cmp cmp VSS 5f
Cw_dis dis VSS 10f
Cw_vbp vbp VSS 20f
Cw_vbpc vbpc VSS 20f
.ends
