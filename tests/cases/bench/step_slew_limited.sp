* At most i_max into the load, linear over v_linear either side of zero input
.subckt opamp inp inn out vdd vss
.param i_max = 10e-6
.param v_linear = 10e-3
bslew vss out i = {i_max} * tanh((v(inp) - v(inn)) / {v_linear})
rout out vss 1e9
.ends opamp
