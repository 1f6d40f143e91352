* A flat gain of 0.5 from v(inp) - v(inn) to out, whose loop never reaches unity
.subckt opamp inp inn out vdd vss
gflat vss out inp inn 0.5e-3
rout out vss 1e3
.ends opamp
