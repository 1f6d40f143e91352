* The single pole of step_single_pole.sp at a hundredth of its gm, 1 us with 5 pF, which cannot settle inside the bench's window
.subckt opamp inp inn out vdd vss
.param gm_out = 5e-6
gpole vss out inp inn {gm_out}
rout out vss 1e9
.ends opamp
