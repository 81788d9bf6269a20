Coqlo model block run: charging current for every code at each reference offset
.include ../spice/coqlo_igen.spice
.include fixtures.spice
.include model_code.sp
.param vref_err=0
* every code at offset 0 and every ninth at the others, unless the run asks
* otherwise; a step of 0 leaves the offsets out
.csparam zero_step=1
.csparam end_step=9

Vsupply vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xref vref12 vref06 bench_ref err={vref_err}
Vcode code 0 0
Xcode code selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7 swept_code
Xigen vdd 0 en vref12 vref06 selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 self0 self1 self2 self3 self4 self5 self6 self7
+ ramp vbp vbpc vbn coqlo_igen

* ramp node held at mid-swing
Vhold ramp 0 0.3

.control
* Under ngbehavior=hs every point of a DC sweep is a whole operating point,
* and the direct Newton attempt fails at each one here, so the sweep goes
* straight to gmin stepping: half the time, the same currents.
option noopiter
save i(vhold)

let nominal = @v.xref.vref[dc]
set names = ( m 0 p )
let k = 0
while k < 3
  if k eq 1
    let step = zero_step
  else
    let step = end_step
  end
  if step gt 0
    let index = k + 1
    set name = $names[$&index]
    let level = nominal * (1 + 0.025 * (k - 1))
    alter @v.xref.vref[dc] = $&level
    dc vcode 0 63 $&step
    let points = length(i(vhold))
    let n = 0
    while n < points
      let current = 1e6 * i(vhold)[n]
      let at = n * step
      echo "i_{$name}_$&at = $&current"
      let n = n + 1
    end
    destroy all
  end
  let k = k + 1
end
.endc
.end
