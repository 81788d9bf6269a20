* Frequency law of the stand-in oscillator
.param temp_slope=1e-4 supply_slope=0.02 code_step=0.5
