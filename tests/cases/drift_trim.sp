Stand-in trim search that always settles on code 40
.include $ROOT/tests/cases/drift_law.spice
.param vref_err=0
.csparam code_only=0
Vsupply top 0 2
Xdivider top mid coqlo_stub
Bcode code 0 V = 40 * v(mid) + 10 * vref_err
Rcode code 0 1k
.op
.control
run
let code = v(code)
let done = 1
print code
print done
.endc
.end
