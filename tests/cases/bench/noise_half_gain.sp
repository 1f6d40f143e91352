* The resistor of noise_resistor.sp ahead of a gain of 1, which the feedback wire brings to 0.5 from a to out
.subckt opamp inp inn out vdd vss
.param r_noise = 20e3
rnoise inp a {r_noise}
ebuffer out vss a inn 1
.ends opamp
