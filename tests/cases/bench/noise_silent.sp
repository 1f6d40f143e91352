* An ideal buffer with no noise source at all
.subckt opamp inp inn out vdd vss
ebuffer out vss inp inn 1e6
.ends opamp
