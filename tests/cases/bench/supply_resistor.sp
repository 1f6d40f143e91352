* A known resistor from vdd to vss beside an ideal buffer from inp to out
.subckt opamp inp inn out vdd vss
.param r_supply = 18e3
rsupply vdd vss {r_supply}
ebuffer out vss inp vss 1
.ends opamp
