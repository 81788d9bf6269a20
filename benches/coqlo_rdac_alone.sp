Coqlo rdac bench: string current for every code with FB held, cell alone
.include fixtures.spice
.param code=0

Vsupply vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xref vref12 vref06 bench_ref err=0
Xcode selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 bench_code code={code}

* FB held near its working point, follower off
Vfb fb_src 0 0.72
Rfb fb_src fb 100
Rgate gate 0 100k

Xdut vdd 0 en vref12 gate vdd fb selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7
+ self0 self1 self2 self3 self4 self5 self6 self7 coqlo_rdac

.control
set num_threads=1
let currents = vector(64)
let n = 0
while n < 64
  alterparam code = $&n
  reset
  op
  let currents[n] = -op1.i(vfb)
  destroy op1
  let n = n + 1
end
let steps = 100 * (currents[1,63] / currents[0,62] - 1)
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let i_mid_ua = currents[32] * 1e6
print i_mid_ua step_min_pct step_max_pct
.endc
.end
