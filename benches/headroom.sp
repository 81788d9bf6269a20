Coqlo headroom bench: VDS less VDSAT of the comparator, mirror and OTA over one settled ramp
.include ../spice/coqlo_osc.spice
.include fixtures.spice
.param vref_err=0 code=60

Vsupply vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
Ren en_src en 1k
Xref vref12 vref06 bench_ref err={vref_err}
Xcode selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 bench_code code={code}
Xosc vdd 0 vref12 vref06 en selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7
+ clk_out coqlo_osc
Xload vdd_load 0 clk_out clk_buf bench_load

.control
* devices held to saturation: path below xosc.xcore, model, instants
* The last field is 2 for both instants and 1 for the decision alone. MP1
* is held at the decision alone, because the first stage rests against the
* tail while the ramp is below VREF06, with x pulled up and MP1 in triode.
set held = ( xcomp.xmt1 pfet_01v8_lvt 2 xcomp.xmt2 pfet_01v8_lvt 2 )
set held = ( $held xcomp.xmp1 pfet_01v8_lvt 1 xcomp.xmp2 pfet_01v8_lvt 2 )
set held = ( $held xcomp.xmn1 nfet_01v8 2 xcomp.xmn2 nfet_01v8 2 )
set held = ( $held xcomp.xml1 pfet_01v8_lvt 2 xcomp.xml2 pfet_01v8_lvt 2 )
set held = ( $held xigen.xmirror.xmmi pfet_01v8_lvt 2 xigen.xmirror.xmci pfet_01v8_lvt 2 )
set held = ( $held xigen.xmirror.xmmo pfet_01v8_lvt 2 xigen.xmirror.xmco pfet_01v8_lvt 2 )
set held = ( $held xigen.xota.xmwide nfet_01v8_lvt 2 xigen.xota.xmone nfet_01v8_lvt 2 )
set held = ( $held xigen.xota.xmcwide nfet_01v8_lvt 2 xigen.xota.xmcone nfet_01v8_lvt 2 )
set held = ( $held xigen.xota.xmld pfet_01v8_lvt 2 xigen.xota.xmlo pfet_01v8_lvt 2 )
set held = ( $held xigen.xota.xmtail nfet_01v8 2 )

* left out, each off, in triode or switching by design while EN is high
*   xcomp.xmn3             second-stage pull-down, holds OUT low until the comparator fires
*   xcomp.xmep, xcomp.xmen EN inverter
*   xcomp.xmhp, xcomp.xmhn hold inverter
*   xcomp.xmhc             weak pull-up of holdb, no current once holdb is charged
*   xcomp.xmhr             empties holdb while EN is low
*   xcomp.xmhk             gate capacitor on holdb
*   xcomp.xmoff            holds OUT low while EN is low
*   xigen.xmirror.xmoff    parks VBP at VDD while EN is low
*   xigen.xota.xmpre       precharges the OTA output while EN is low

let words = 0
foreach word $held
  let words = words + 1
end
let devices = words / 3
let k = 0
while k lt devices
  let j = 3 * k + 1
  let m = j + 1
  set path = "@m.xosc.xcore.$held[$&j].msky130_fd_pr__$held[$&m]"
  save {$path}[vds] {$path}[vdsat]
  let k = k + 1
end
save v(vdd) v(clk_out) v(xosc.xcore.ramp) v(vref06)

* The maximum step is 5 ns, as in the osc bench, so that the divider's
* latches keep their state between discharge pulses.
tran 1n 50u 0 5n
let half = v(vdd)[0] / 2

* one ramp after the third rising edge of CLK_OUT
* The edge comes with a discharge, which kicks VREF06 for about 0.5 us, so
* both crossings are looked for from 1 us later.
let settled = -1
let decision = -1
let middle = -1
meas tran settled when v(clk_out)=$&half rise=3
let start = settled + 1u
meas tran decision when v(xosc.xcore.ramp)=v(vref06) rise=1 td=$&start
meas tran ref find v(vref06) at=$&decision
let level = ref / 2
meas tran middle when v(xosc.xcore.ramp)=$&level rise=1 td=$&start
if settled le 0 or decision le start or middle le start or middle ge decision
  echo "Error: no settled ramp after the third rising edge of CLK_OUT"
end

* margins at both instants
* Samples are interpolated here rather than measured, so that the log does
* not get a line per device.
set instants = ( decision middle )
let instant_times = vector(2)
let instant_times[0] = decision
let instant_times[1] = middle
let points = length(time)
let entries = 2 * devices
let vds_mv = vector(entries) * 0
let vdsat_mv = vector(entries) * 0
let margin_mv = vector(entries) * 0
let counted = vector(entries) * 0
let i = 0
while i lt 2
  let t = instant_times[i]
  let after = time ge t
  let n = points - floor(mean(after) * points + 0.5)
  let w = (t - time[n - 1]) / (time[n] - time[n - 1])
  let k = 0
  while k lt devices
    let j = 3 * k + 1
    let m = j + 1
    let c = j + 2
    set path = "@m.xosc.xcore.$held[$&j].msky130_fd_pr__$held[$&m]"
    let vds = abs({$path}[vds])
    let vdsat = abs({$path}[vdsat])
    let e = 2 * k + i
    let vds_mv[e] = 1000 * (vds[n - 1] + w * (vds[n] - vds[n - 1]))
    let vdsat_mv[e] = 1000 * (vdsat[n - 1] + w * (vdsat[n] - vdsat[n - 1]))
    let margin_mv[e] = vds_mv[e] - vdsat_mv[e]
    let counted[e] = i lt $held[$&c]
    let k = k + 1
  end
  let i = i + 1
end
let work = margin_mv * counted + 1e9 * (1 - counted)
let headroom_min_mv = vecmin(work)

* ten smallest margins
let rank = 0
while rank lt 10
  let low = vecmin(work)
  let e = 0
  while work[e] gt low
    let e = e + 1
  end
  let k = floor(e / 2)
  let j = 3 * k + 1
  let i = e - 2 * k + 1
  let vds = floor(10 * vds_mv[e] + 0.5) / 10
  let vdsat = floor(10 * vdsat_mv[e] + 0.5) / 10
  let margin = floor(10 * margin_mv[e] + 0.5) / 10
  if rank eq 0
    echo "smallest margin: $held[$&j] at the $instants[$&i] instant"
    echo "ten smallest margins (mV):"
    echo "device instant vds vdsat margin"
  end
  echo "$held[$&j] $instants[$&i] $&vds $&vdsat $&margin"
  let work[e] = 1e9
  let rank = rank + 1
end

let decision_us = decision * 1e6
let middle_us = middle * 1e6
print decision_us middle_us headroom_min_mv
.endc
.end
