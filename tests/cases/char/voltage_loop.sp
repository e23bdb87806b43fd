* two ideal sources in parallel at different voltages: no operating point (ngspice: "timestep too small")
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.control
tran 1n 10n
meas tran va find v(a) at=5n
.endc
.end
