* One cap_mim_m3_1 of w 25 l 15 charged by a constant current
.include corner.inc

* No DC path to the plate, so the run starts from the initial condition.
icharge 0 top pwl(0 0 1n 1u)
xc top 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=15

.control
set numdgt = 10
tran 10n 1u 0 10n uic
meas tran v_early find v(top) at=0.2u
meas tran v_late find v(top) at=1u
let capacitance = 1u * 0.8u / (v_late - v_early)
print capacitance
.endc
.end
