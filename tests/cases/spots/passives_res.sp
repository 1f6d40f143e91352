* One res_xhigh_po of w 0.35 l 3 driven by a voltage across its ends
.include corner.inc

vdrive r0 0 dc 10m
xr r0 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=3

.control
set numdgt = 10
op
let resistance = 10m / abs(vdrive#branch)
print resistance
.endc
.end
