* Coqlo testbench fixtures: reference pins, code pins and the output load

* Reference of the chip. The ideal 1.2 V source is offset by err percent.
* VREF12 comes through r12 (2 kOhm), and VREF06 from a divider on the ideal
* side with r06 (25 kOhm) Thevenin, so the divider's current does not move
* the offset.
.subckt bench_ref VREF12 VREF06 params: err=0 r12=2k r06=25k
Vref top 0 {1.2*(1+err/100)}
Rsrc12 top VREF12 {r12}
Rtop top VREF06 {2*r06}
Rbot VREF06 0 {2*r06}
.ends

* Static code pins as the trim logic's decoders would drive them
* (code = 8 * coarse + fine), each through 1 kOhm.
.subckt bench_code SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5 SEL_C6 SEL_C7
+ SEL_F0 SEL_F1 SEL_F2 SEL_F3 SEL_F4 SEL_F5 SEL_F6 SEL_F7 params: code=32
Vc0 c0 0 {vdd*(floor(code/8)==0)}
Vc1 c1 0 {vdd*(floor(code/8)==1)}
Vc2 c2 0 {vdd*(floor(code/8)==2)}
Vc3 c3 0 {vdd*(floor(code/8)==3)}
Vc4 c4 0 {vdd*(floor(code/8)==4)}
Vc5 c5 0 {vdd*(floor(code/8)==5)}
Vc6 c6 0 {vdd*(floor(code/8)==6)}
Vc7 c7 0 {vdd*(floor(code/8)==7)}
Vf0 f0 0 {vdd*(code-8*floor(code/8)==0)}
Vf1 f1 0 {vdd*(code-8*floor(code/8)==1)}
Vf2 f2 0 {vdd*(code-8*floor(code/8)==2)}
Vf3 f3 0 {vdd*(code-8*floor(code/8)==3)}
Vf4 f4 0 {vdd*(code-8*floor(code/8)==4)}
Vf5 f5 0 {vdd*(code-8*floor(code/8)==5)}
Vf6 f6 0 {vdd*(code-8*floor(code/8)==6)}
Vf7 f7 0 {vdd*(code-8*floor(code/8)==7)}
Rc0 c0 SEL_C0 1k
Rc1 c1 SEL_C1 1k
Rc2 c2 SEL_C2 1k
Rc3 c3 SEL_C3 1k
Rc4 c4 SEL_C4 1k
Rc5 c5 SEL_C5 1k
Rc6 c6 SEL_C6 1k
Rc7 c7 SEL_C7 1k
Rf0 f0 SEL_F0 1k
Rf1 f1 SEL_F1 1k
Rf2 f2 SEL_F2 1k
Rf3 f3 SEL_F3 1k
Rf4 f4 SEL_F4 1k
Rf5 f5 SEL_F5 1k
Rf6 f6 SEL_F6 1k
Rf7 f7 SEL_F7 1k
.ends

* Next stage of CLK_OUT: 50 fF of wiring and a kit buffer
.subckt bench_load VDD VSS IN OUT
Cwire IN VSS 50f
Xbuf IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2
.ends
