* A single pole: gm_out into the bench's load, so 10 ns with 5 pF in unity feedback
.subckt opamp inp inn out vdd vss
.param gm_out = 0.5e-3
gpole vss out inp inn {gm_out}
rout out vss 1e9
.ends opamp
