Coqlo dac bench: charging current for every code at DC
.include ../spice/coqlo_igen.spice
.include fixtures.spice
.param vref_err=0 code=0

Vsupply vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xref vref12 vref06 bench_ref err={vref_err}
Xcode selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 bench_code code={code}
Xigen vdd 0 en vref12 vref06 selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7
+ ramp vbp vbpc vbn coqlo_igen

* ramp node held at mid-swing
Vhold ramp 0 0.3

.control
* The direct Newton attempt failed at every code and took a third of the run,
* so gmin stepping starts at once.
option noopiter
let currents = vector(64)
op
setplot const
let supply = op1.v(vdd)
destroy op1

* Codes are set by altering the code pins' sources, which needs no reset, so
* the deck is parsed once for all 64 operating points.
let n = 0
while n < 64
  let coarse = floor(n / 8)
  let fine = n - 8 * coarse
  let level = supply * (coarse eq 0)
  alter @v.xcode.vc0[dc] = $&level
  let level = supply * (coarse eq 1)
  alter @v.xcode.vc1[dc] = $&level
  let level = supply * (coarse eq 2)
  alter @v.xcode.vc2[dc] = $&level
  let level = supply * (coarse eq 3)
  alter @v.xcode.vc3[dc] = $&level
  let level = supply * (coarse eq 4)
  alter @v.xcode.vc4[dc] = $&level
  let level = supply * (coarse eq 5)
  alter @v.xcode.vc5[dc] = $&level
  let level = supply * (coarse eq 6)
  alter @v.xcode.vc6[dc] = $&level
  let level = supply * (coarse eq 7)
  alter @v.xcode.vc7[dc] = $&level
  let level = supply * (fine eq 0)
  alter @v.xcode.vf0[dc] = $&level
  let level = supply * (fine eq 1)
  alter @v.xcode.vf1[dc] = $&level
  let level = supply * (fine eq 2)
  alter @v.xcode.vf2[dc] = $&level
  let level = supply * (fine eq 3)
  alter @v.xcode.vf3[dc] = $&level
  let level = supply * (fine eq 4)
  alter @v.xcode.vf4[dc] = $&level
  let level = supply * (fine eq 5)
  alter @v.xcode.vf5[dc] = $&level
  let level = supply * (fine eq 6)
  alter @v.xcode.vf6[dc] = $&level
  let level = supply * (fine eq 7)
  alter @v.xcode.vf7[dc] = $&level
  op
  set point = $curplot
  setplot const
  let currents[n] = {$point}.i(vhold)
  destroy $point
  let n = n + 1
end
let steps = 100 * (currents[1,63] / currents[0,62] - 1)
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let range_up_pct = 100 * (currents[63] / currents[32] - 1)
let range_down_pct = 100 * (1 - currents[0] / currents[32])
let i_mid_ua = currents[32] * 1e6
print i_mid_ua step_min_pct step_max_pct range_up_pct range_down_pct
.endc
.end
