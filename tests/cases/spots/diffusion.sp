* Drawn diffusion of pair fingers as the kit's model reads it. fingers.inc
* holds an end finger, an inner finger and the inner finger with PD = W.
.include corner.inc
.include fingers.inc

vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0

.control
set numdgt = 10
op
let ad_end = @m.xend.msky130_fd_pr__pfet_01v8_lvt[ad]
let pd_end = @m.xend.msky130_fd_pr__pfet_01v8_lvt[pd]
let as_inner = @m.xinner.msky130_fd_pr__pfet_01v8_lvt[as]
let ps_inner = @m.xinner.msky130_fd_pr__pfet_01v8_lvt[ps]
let capbd_inner = @m.xinner.msky130_fd_pr__pfet_01v8_lvt[capbd]
let capbd_edge = @m.xedge.msky130_fd_pr__pfet_01v8_lvt[capbd]
print ad_end pd_end as_inner ps_inner capbd_inner capbd_edge
.endc
.end
