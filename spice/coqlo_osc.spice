* Coqlo macro: the oscillator core with its pins
.include coqlo_core.spice
.subckt coqlo_osc VDD VSS VREF12 VREF06 EN SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5 SEL_C6 SEL_C7
+ SEL_F0 SEL_F1 SEL_F2 SEL_F3 SEL_F4 SEL_F5 SEL_F6 SEL_F7 CLK_OUT
Xcore VDD VSS EN VREF12 VREF06 SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5 SEL_C6 SEL_C7
+ SEL_F0 SEL_F1 SEL_F2 SEL_F3 SEL_F4 SEL_F5 SEL_F6 SEL_F7 CLK_OUT coqlo_core
* pin wiring
Cw_vref12 VREF12 VSS 20f
Cw_vref06 VREF06 VSS 40f
Cw_en EN VSS 20f
.ends
