* Beta multiplier K = 4 with a threshold offset on MB2
.include corner.inc
.param wcore=100 lcore=1 wmirror=20 lmirror=2 lrb=0.7
.csparam dvt_kit = {3*sw_mm_vth0_sky130_fd_pr__nfet_01v8*sqrt(1/(wcore*lcore)+1/(4*wcore*lcore))}

vdd vdd 0 1.8

* core
xmb1 g g 0 0 sky130_fd_pr__nfet_01v8 w={wcore} l={lcore}
vos g g2 0
xmb2 d2 g2 s 0 sky130_fd_pr__nfet_01v8 w={4*wcore} l={lcore}
xrb s 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}

* mirror
xmb3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror}
xmb4 a d2 vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror}
vsense a g 0

* start-up by nodeset, so no start-up leg adds to the current
.nodeset v(g)=0.5 v(d2)=0.6

.control
op
let gm_id = @m.xmb1.msky130_fd_pr__nfet_01v8[gm] / @m.xmb1.msky130_fd_pr__nfet_01v8[id]

* VT of MB2 raised, then lowered
alter vos dc = 7m
op
alter vos dc = -7m
op
alter vos dc = dvt_kit
op
alter vos dc = -dvt_kit
op

let iref_ua = op1.vsense#branch * 1e6
let vrb_mv = op1.v(s) * 1e3
let gm_id = op1.gm_id
let shift_p7_pct = 100 * (op2.vsense#branch / op1.vsense#branch - 1)
let shift_m7_pct = 100 * (op3.vsense#branch / op1.vsense#branch - 1)
let dvt_kit_mv = dvt_kit * 1e3
let shift_pkit_pct = 100 * (op4.vsense#branch / op1.vsense#branch - 1)
let shift_mkit_pct = 100 * (op5.vsense#branch / op1.vsense#branch - 1)
print iref_ua vrb_mv gm_id shift_p7_pct shift_m7_pct dvt_kit_mv shift_pkit_pct shift_mkit_pct
.endc
.end
