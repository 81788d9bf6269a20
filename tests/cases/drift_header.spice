* Stand-in corner header: no models, fast corner conditions
.option seed=1 reltol=1e-4
.temp 105
.param vdd=1.98
