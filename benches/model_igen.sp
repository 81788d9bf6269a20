Coqlo model block run: charging current for every code at each reference offset
.include ../spice/coqlo_igen.spice
.include fixtures.spice
.param vref_err=0 code=0
* every code at every offset unless the run asks for fewer
.csparam code_first=0
.csparam code_step=1
.csparam zero_offset=1
.csparam end_offsets=1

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
set names = ( m 0 p )
let k = 0
while k < 3
  let err = 2.5 * (k - 1)
  let index = k + 1
  set name = $names[$&index]
  if (k eq 1 and zero_offset eq 1) or (k ne 1 and end_offsets eq 1)
    alterparam vref_err = $&err
    let n = code_first
    while n < 64
      alterparam code = $&n
      reset
      op
      let current = @vhold[i] * 1e6
      echo "i_{$name}_$&n = $&current"
      destroy all
      if code_first eq 0 and n lt 63 and n + code_step gt 63
        let n = 63
      else
        let n = n + code_step
      end
    end
  end
  let k = k + 1
end
.endc
.end
