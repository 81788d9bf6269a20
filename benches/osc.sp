Coqlo osc bench: whole macro at a forced code
.include ../spice/coqlo_osc.spice
.include fixtures.spice
.param vref_err=0 code=32
* source impedances of the reference pins
.param ref12_ohms=2k ref06_ohms=25k
* the drift command and the model read only the frequency, and ask for two
* periods in a shorter run
.csparam stop_us=110
.csparam periods=4

Vsupply vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
Ren en_src en 1k
Xref vref12 vref06 bench_ref err={vref_err} r12={ref12_ohms} r06={ref06_ohms}
Xcode selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 bench_code code={code}
Xosc vdd 0 vref12 vref06 en selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7
+ clk_out coqlo_osc
Xload vdd_load 0 clk_out clk_buf bench_load

.control
save v(vdd) v(clk_out) v(xosc.xcore.ramp) i(vsupply) v(vref06) v(vref12)

* With a 20 ns maximum step, a held latch of the divider sometimes settled in
* its other state as a discharge pulse began at -40 C, a runt of about 30 ns
* on CLK_OUT. None was seen with 14 ns, and 5 ns keeps a margin.
let stop = stop_us * 1e-6
tran 1n $&stop 0 5n
let half = v(vdd)[0] / 2

* whole periods after two to settle
* Each measure is cleared first, so that a missed edge fails the run on its
* error line instead of keeping the value of the pass before.
let last = 3 + periods
let rise3 = -1
let rise_end = -1
meas tran rise3 when v(clk_out)=$&half rise=3
meas tran rise_end when v(clk_out)=$&half rise=$&last
if rise3 le 0 or rise_end le rise3
  echo "Error: rising edges 3 and $&last of CLK_OUT not found"
end
let high = 0
let k = 3
while k lt last
  let rise_k = -1
  let fall_k = -1
  meas tran rise_k when v(clk_out)=$&half rise=$&k
  meas tran fall_k when v(clk_out)=$&half fall=$&k
  if rise_k le 0 or fall_k le rise_k
    echo "Error: edges of period $&k of CLK_OUT not found"
  end
  let high = high + fall_k - rise_k
  let k = k + 1
end
meas tran ramp_min min v(xosc.xcore.ramp) from=$&rise3 to=$&rise_end
meas tran ramp_max max v(xosc.xcore.ramp) from=$&rise3 to=$&rise_end
meas tran supply avg i(vsupply) from=$&rise3 to=$&rise_end
* what the reference pins see: peak to peak over the same periods, with the
* bench's sources (25 kOhm Thevenin on VREF06, 2 kOhm on VREF12)
meas tran vref06_top max v(vref06) from=$&rise3 to=$&rise_end
meas tran vref06_bottom min v(vref06) from=$&rise3 to=$&rise_end
meas tran vref12_top max v(vref12) from=$&rise3 to=$&rise_end
meas tran vref12_bottom min v(vref12) from=$&rise3 to=$&rise_end

let freq_khz = periods / (rise_end - rise3) / 1e3
let duty_pct = 100 * high / (rise_end - rise3)
let ramp_min_mv = 1000 * ramp_min
let idd_ua = -1e6 * supply
let vref06_kick_mv = 1000 * (vref06_top - vref06_bottom)
let vref12_kick_mv = 1000 * (vref12_top - vref12_bottom)
print freq_khz duty_pct ramp_min_mv idd_ua vref06_kick_mv vref12_kick_mv

* shortest high or low time after the first rising edge
* Crossings are counted on the samples first, so that every measure below
* has its event and none keeps a value from an earlier pass.
let above = v(clk_out) gt half
let points = length(above)
let change = above[1,points-1] - above[0,points-2]
let crossings = floor(mean(abs(change)) * (points - 1) + 0.5)
let k = 1 + above[0]
let found = 0
let previous = 0
let shortest = 1
while k le crossings and k le 400
  let crossing = -1
  meas tran crossing when v(clk_out)=$&half cross=$&k
  if crossing le previous
    let found = 0
    break
  end
  if found gt 0 and crossing - previous lt shortest
    let shortest = crossing - previous
  end
  let previous = crossing
  let found = found + 1
  let k = k + 1
end
if found ge 5
  let min_half_us = shortest * 1e6
  print min_half_us
else
  echo "min_half_us not measured: under two whole periods of CLK_OUT, or a crossing not found"
end
.endc
.end
