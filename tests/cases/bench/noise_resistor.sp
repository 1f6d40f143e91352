* A known resistor in series with inp ahead of an ideal buffer, the stand-in's only noise source
.subckt opamp inp inn out vdd vss
.param r_noise = 20e3
rnoise inp a {r_noise}
ebuffer out vss a inn 1e6
.ends opamp
