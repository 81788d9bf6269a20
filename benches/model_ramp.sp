Coqlo model block run: ramp capacitance, comparator delay and discharge pulse at forced codes
.include ../spice/coqlo_igen.spice
.include fixtures.spice
.include model_code.sp
.param vref_err=0
* two ramps at each of codes 2, 32 and 61 unless the run asks otherwise;
* a code below zero leaves its ramps out
.csparam first_code=2
.csparam second_code=32
.csparam third_code=61
.csparam ramps=2
* the largest ramp capacitance the run waits for
.csparam cap_limit_pf=9.5

Vsupply vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
* The shaper's latch can settle in either state at the operating point, so
* its enable rises after it, as in the core. Its reset pulse is over by 0.6 us.
Vreset reset_src 0 pwl(0 0 2n 0 3n {vdd})
Rreset reset_src shaper_en 1k
Xref vref12 vref06 bench_ref err={vref_err}
Vcode code 0 0
Xcode code selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 swept_code
Xigen vdd 0 en vref12 vref06 selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7
+ out vbp vbpc vbn coqlo_igen
Vsense out ramp 0

* the core's ramp, comparator and shaper, with its wiring (coqlo_core, coqlo_osc)
Xramp vdd 0 en dis ramp coqlo_ramp
Xcomp vdd 0 en vbp vbpc ramp vref06 cmp coqlo_comp
Xshaper vdd 0 shaper_en cmp dis coqlo_schmitt
Cw_ramp ramp 0 20f
Cw_cmp cmp 0 5f
Cw_dis dis 0 10f
Cw_vbp vbp 0 20f
Cw_vbpc vbpc 0 20f
Cw_vref06 vref06 0 40f

* The ramp is held through a small kit switch, at mid-swing for the current
* and at 0.45 V before the ramps, and let go at 0.6 us. The comparator starts
* settled, and its delay on the first ramp is within 0.05 ns of the delay in
* the core.
Vhold hold 0 0.3
Vlet let 0 pwl(0 {vdd} 600n {vdd} 610n 0)
XMhold hold let ramp 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.control
* a direct Newton attempt fails at every operating point here
option noopiter
save v(ramp) v(cmp) v(dis) v(vref06) i(vsense) v(vdd)

* Ramps from 0.45 V up to the pulse that ends the last one. The charge, and
* the restart level under it, come from a ramp that follows a pulse, as in
* the core.
set prefixes = ( first second third )
let codes = vector(3)
let codes[0] = first_code
let codes[1] = second_code
let codes[2] = third_code
let current_ua = vector(1)
let pass = 0
while pass < 3
  let chosen = codes[pass]
  let index = pass + 1
  set prefix = $prefixes[$&index]
  if chosen ge 0
    alter @vcode[dc] = $&chosen
    alter @vhold[dc] = 0.3
    op
    let current_ua[0] = 1e6 * i(vsense)
    destroy all
    alter @vhold[dc] = 0.45
    let stop = 600e-9 + (0.6 * ramps - 0.45) * cap_limit_pf / current_ua * 1e-6 + 0.5e-6 * ramps
    tran 1n $&stop 0 5n
    let half = v(vdd)[0] / 2
    meas tran dis_rise when v(dis)=$&half rise=$&ramps td=600n
    meas tran dis_fall when v(dis)=$&half fall=$&ramps td=600n
    meas tran cmp_rise when v(cmp)=$&half rise=$&ramps td=600n
    meas tran cmp_fall when v(cmp)=$&half fall=$&ramps td=600n
    meas tran early when v(ramp)=0.55 rise=$&ramps td=600n
    meas tran reference find v(vref06) at=$&early
    meas tran threshold when v(ramp)=$&reference rise=$&ramps td=600n
    let delay_ns = (dis_rise - threshold) * 1e9
    let pulse_ns = (dis_fall - dis_rise) * 1e9
    let cmp_high_ns = (cmp_fall - cmp_rise) * 1e9
    let vref06_mv = reference * 1e3
    echo "{$prefix}_code = $&chosen"
    echo "{$prefix}_current_ua = $&current_ua"
    echo "{$prefix}_delay_ns = $&delay_ns"
    echo "{$prefix}_pulse_ns = $&pulse_ns"
    echo "{$prefix}_cmp_high_ns = $&cmp_high_ns"
    echo "{$prefix}_vref06_mv = $&vref06_mv"
    if ramps gt 1
      let last = ramps - 1
      meas tran released when v(dis)=$&half fall=$&last td=600n
      let until = released + 300e-9
      meas tran restart min v(ramp) from=$&released to=$&until
      let charge_ns = (threshold - released) * 1e9
      let restart_mv = restart * 1e3
      echo "{$prefix}_charge_ns = $&charge_ns"
      echo "{$prefix}_restart_mv = $&restart_mv"
    end
    destroy all
  end
  let pass = pass + 1
end
.endc
.end
