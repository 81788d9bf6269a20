Coqlo trim bench: search by the trim logic in d_cosim, then the frequency at the held code
.include ../spice/coqlo_osc.spice
.include fixtures.spice
.param vref_err=0
* the drift command needs only the code, so it stops the run at DONE
.csparam code_only=0

* supply, reference and enable
Vsupply vdd 0 {vdd}
Xref vref12 vref06 bench_ref err={vref_err}
Ven en_src 0 pulse(0 {vdd} 0.2u 10n 10n 1 2)
Ren en_src en 1k

* macro and the next stage of its clock
Xosc vdd 0 vref12 vref06 en sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7
+ sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 clk_out coqlo_osc
Xload vdd 0 clk_out clk_buf bench_load

* logic inputs, with CLK_TRIM made inside the co-simulation
Vstrobe strobe_src 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
Rstrobe strobe_src strobe 100
Vrst rst_src 0 pulse(0 {vdd} 1u 2n 2n 1 2)
Rrst rst_src rst_n 100
Vstart start_src 0 pulse(0 {vdd} 2u 2n 2n 1u 1)
Rstart start_src start 100
Vovr ovr_src 0 0
Rovr ovr_src ovr 100

* trim logic under Icarus
* Each list runs from the leftmost bit of the logic's vectors: din is the
* strobe, RST_N, START, OVR, OVR_CODE[5:0], CLK_OSC and dout is CODE[5:0],
* DONE, SEL_C[7:0], SEL_F[7:0].
Ain [strobe rst_n start ovr ovr ovr ovr ovr ovr ovr clk_buf]
+ [d_strobe d_rst d_start d_ovr d_oc5 d_oc4 d_oc3 d_oc2 d_oc1 d_oc0 d_osc] logic_in
Alogic [d_strobe d_rst d_start d_ovr d_oc5 d_oc4 d_oc3 d_oc2 d_oc1 d_oc0 d_osc]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done
+ d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] trim_logic
Asel [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [c7 c6 c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0] logic_out
Aflag [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+ [code5 code4 code3 code2 code1 code0 done] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/coqlo_trim_cosim.vvp"]
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* tap selects through 1 kOhm
Rc0 c0 sel_c0 1k
Rc1 c1 sel_c1 1k
Rc2 c2 sel_c2 1k
Rc3 c3 sel_c3 1k
Rc4 c4 sel_c4 1k
Rc5 c5 sel_c5 1k
Rc6 c6 sel_c6 1k
Rc7 c7 sel_c7 1k
Rf0 f0 sel_f0 1k
Rf1 f1 sel_f1 1k
Rf2 f2 sel_f2 1k
Rf3 f3 sel_f3 1k
Rf4 f4 sel_f4 1k
Rf5 f5 sel_f5 1k
Rf6 f6 sel_f6 1k
Rf7 f7 sel_f7 1k

.control
save vdd clk_out done vref12 vref06 code5 code4 code3 code2 code1 code0

* run until DONE, then about five periods at the held code
stop when v(done) gt 0.9
tran 10n 1.5m
let last = length(time) - 1
let t_done = time[last]
if v(done)[last] lt 0.9
  echo "Error: the search did not end within the run"
end
if t_done lt 2u
  echo "Error: DONE was high before START"
end
let half = v(vdd)[0] / 2
if code_only eq 1
  let t_end = t_done + 200n
  delete all
  stop when time gt $&t_end
  resume
  let last = length(time) - 1
  let code_volts = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)
  let code = code_volts[last] / (2 * half)
  let done = v(done)[last] gt half
  print code done
else
  meas tran t_rise when v(clk_out)=$&half rise=last
  meas tran t_fall when v(clk_out)=$&half fall=last
  let t_end = t_done + 10 * (t_rise - t_fall)
  delete all
  stop when time gt $&t_end
  resume

  * frequency over two periods, after one period to settle
  meas tran t_first when v(clk_out)=$&half rise=2 td=$&t_done
  meas tran t_last when v(clk_out)=$&half rise=4 td=$&t_done
  meas tran vref12_v avg v(vref12) from=$&t_first to=$&t_last
  meas tran vref06_v avg v(vref06) from=$&t_first to=$&t_last
  meas tran done_low min v(done) from=$&t_first to=$&t_last
  let code_volts = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)
  meas tran code_first find code_volts at=$&t_first
  meas tran code_last find code_volts at=$&t_last
  if abs(code_first - code_last) gt 0.1 * half
    echo "Error: the code moved after DONE"
  end
  if done_low lt half
    echo "Error: DONE fell after the search"
  end
  let code = code_last / (2 * half)
  let done = done_low gt half
  let freq_khz = 2 / (t_last - t_first) / 1e3
  let freq_err_pct = 100 * (freq_khz / 100 - 1)
  print code freq_khz freq_err_pct vref12_v vref06_v done
end
.endc
.end
