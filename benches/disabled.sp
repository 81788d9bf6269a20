Coqlo disabled bench: supply and reference-pin currents with EN held low, code 32
.include ../spice/coqlo_osc.spice
.include fixtures.spice
.param vref_err=0 code=32

* KLU found no operating point for this deck at tt, and ngspice's fallback, a
* transient op, left capacitor currents of several nA in the figures. Sparse
* finds it at all three corners. Note that gmin (1e-12 S across every junction)
* adds about 0.3 nA at tt and is most of the figure at ss.
.option sparse

* Extraction renumbers the drawn leaves' devices, so their device currents are
* printed only on request, with --schematic --at drawn_devices=1.
.param drawn_devices=0
.csparam drawn_devices={drawn_devices}

* macro with EN low and its reference pins metered
Vsupply vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Ven en_src 0 0
Ren en_src en 1k
Xref ref12 ref06 bench_ref err={vref_err}
Vpin12 ref12 vref12 0
Vpin06 ref06 vref06 0
Xcode selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 bench_code code={code}
Xosc vdd 0 vref12 vref06 en selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7
+ clk_out coqlo_osc
Xload vdd_load 0 clk_out clk_buf bench_load

* Copy of the core's wiring with a 0 V source in each leaf's VDD, on its own
* supply and reference. unaccounted_na checks it against the macro. The wiring
* capacitors are left out, being open at DC.
.subckt metered_core VDD VSS EN VREF12 VREF06 SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5 SEL_C6 SEL_C7
+ SEL_F0 SEL_F1 SEL_F2 SEL_F3 SEL_F4 SEL_F5 SEL_F6 SEL_F7 CLK_OUT
Vbias VDD vdd_bias 0
Vota VDD vdd_ota 0
Vrdac VDD vdd_rdac 0
Vmirror VDD vdd_mirror 0
Vramp VDD vdd_ramp 0
Vcomp VDD vdd_comp 0
Vshaper VDD vdd_shaper 0
Vdiv VDD vdd_div 0
Xbias vdd_bias VSS EN VREF12 vbn vbpc coqlo_bias
Xota vdd_ota VSS EN vbn VREF06 VREF12 fb gate coqlo_ota
Xrdac vdd_rdac VSS EN VREF12 gate vbp fb SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5 SEL_C6 SEL_C7
+ SEL_F0 SEL_F1 SEL_F2 SEL_F3 SEL_F4 SEL_F5 SEL_F6 SEL_F7 coqlo_rdac
Xmirror vdd_mirror VSS EN vbpc vbp ramp coqlo_mirror
Xramp vdd_ramp VSS EN dis ramp coqlo_ramp
Xcomp vdd_comp VSS EN vbp vbpc ramp VREF06 cmp coqlo_comp
Xshaper vdd_shaper VSS EN cmp dis coqlo_schmitt
Xdiv vdd_div VSS EN dis CLK_OUT coqlo_div2
.ends

Vmetered vdd_metered 0 {vdd}
Xref_metered ref12_metered ref06_metered bench_ref err={vref_err}
Xmetered vdd_metered 0 en ref12_metered ref06_metered selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7
+ self0 self1 self2 self3 self4 self5 self6 self7 clk_metered metered_core
Xload_metered vdd_load 0 clk_metered clk_buf_metered bench_load

.control
op

* whole macro and its reference pins, positive into the pin
let idd_disabled_na = -1e9 * i(vsupply)
let vref12_na = -1e9 * i(vpin12)
let vref06_na = -1e9 * i(vpin06)
print idd_disabled_na vref12_na vref06_na

* undrawn leaves' devices that are off while EN is low
let shaper_mdp_na = 1e9 * abs(@m.xosc.xcore.xshaper.xmdp.msky130_fd_pr__pfet_01v8_lvt[id])
let shaper_mp3_na = 1e9 * abs(@m.xosc.xcore.xshaper.xmp3.msky130_fd_pr__pfet_01v8[id])
let shaper_mp12_na = 1e9 * abs(@m.xosc.xcore.xshaper.xmp12.msky130_fd_pr__pfet_01v8[id])
let div_mp15_na = 1e9 * abs(@m.xosc.xcore.xdiv.xmp15.msky130_fd_pr__pfet_01v8[id])
let div_mp1_na = 1e9 * abs(@m.xosc.xcore.xdiv.xmp1.msky130_fd_pr__pfet_01v8[id])
print shaper_mdp_na shaper_mp3_na shaper_mp12_na div_mp15_na div_mp1_na

* drawn leaves: the trim string's code buffers, the comparator's tail and load
if drawn_devices > 0
  let rdac_buffers_na = 0
  foreach group c f
    foreach bit 0 1 2 3 4 5 6 7
      foreach stage 1 2
        let rdac_buffers_na = rdac_buffers_na + 1e9 * abs(@m.xosc.xcore.xigen.xrdac.xmb{$group}{$bit}p{$stage}.msky130_fd_pr__pfet_01v8[id])
      end
    end
  end
  let comp_tail_na = 1e9 * (abs(@m.xosc.xcore.xcomp.xmt1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xosc.xcore.xcomp.xmt2.msky130_fd_pr__pfet_01v8_lvt[id]))
  let comp_load_na = 1e9 * abs(@m.xosc.xcore.xcomp.xml1.msky130_fd_pr__pfet_01v8_lvt[id])
  print rdac_buffers_na comp_tail_na comp_load_na
end

* each leaf's VDD, from the copy
let bias_na = 1e9 * v.xmetered.vbias#branch
let ota_na = 1e9 * v.xmetered.vota#branch
let rdac_na = 1e9 * v.xmetered.vrdac#branch
let mirror_na = 1e9 * v.xmetered.vmirror#branch
let ramp_na = 1e9 * v.xmetered.vramp#branch
let comp_na = 1e9 * v.xmetered.vcomp#branch
let shaper_na = 1e9 * v.xmetered.vshaper#branch
let div_na = 1e9 * v.xmetered.vdiv#branch
print bias_na ota_na rdac_na mirror_na ramp_na comp_na shaper_na div_na
let unaccounted_na = idd_disabled_na - (bias_na + ota_na + rdac_na + mirror_na + ramp_na + comp_na + shaper_na + div_na)
print unaccounted_na
* the copy must follow coqlo_core and coqlo_igen, or the breakdown means nothing
if abs(unaccounted_na) gt 0.01 + 0.001 * abs(idd_disabled_na)
  echo "Error: the metered copy differs from the macro by $&unaccounted_na nA"
end
.endc
.end
