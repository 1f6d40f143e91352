* An inverting buffer about vcm, whose output moves by each step with the wrong sign
.subckt opamp inp inn out vdd vss
bflip out vss v = {2 * vcm} - v(inp)
.ends opamp
