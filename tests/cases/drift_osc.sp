Stand-in oscillator whose frequency follows code, temperature and supply
.include drift_law.spice
.param code=32 vdd=1.8 vref_err=0
.csparam stop_us=110
.csparam periods=4
Vsupply top 0 2
Xdivider top mid coqlo_stub
Bfreq freq 0 V = v(mid) * (100 + code_step*(code-32)) * (1 + temp_slope*(temper-27) + supply_slope*(vdd-1.8) + 0.01*vref_err)
Rfreq freq 0 1k
.op
.control
run
let freq_khz = v(freq)
print freq_khz
.endc
.end
