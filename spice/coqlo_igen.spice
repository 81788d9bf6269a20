* Coqlo current generator: bias, OTA, trim string and mirror
.subckt coqlo_igen VDD VSS EN VREF12 VREF06 SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5 SEL_C6 SEL_C7
+ SEL_F0 SEL_F1 SEL_F2 SEL_F3 SEL_F4 SEL_F5 SEL_F6 SEL_F7 OUT VBP VBPC VBN
Xbias VDD VSS EN VREF12 VBN VBPC coqlo_bias
Xota VDD VSS EN VBN VREF06 VREF12 fb gate coqlo_ota
Xrdac VDD VSS EN VREF12 gate VBP fb SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5 SEL_C6 SEL_C7
+ SEL_F0 SEL_F1 SEL_F2 SEL_F3 SEL_F4 SEL_F5 SEL_F6 SEL_F7 coqlo_rdac
Xmirror VDD VSS EN VBPC VBP OUT coqlo_mirror
* wiring between blocks
Cw_gate gate VSS 5f
Cw_fb fb VSS 10f
Cw_vbn VBN VSS 5f
.ends
