* Drain junction of one drawn finger of each lvt device against the same finger with no diffusion
.include corner.inc

* Gate, source and bulk at 0 and the drain at 0.65 V of reverse bias. The
* diffusion is 0.29 um long on each side, so the drain edge away from the
* gate is 5.58 um. The kit's models take PD to include the 5 um gate edge.
vdn dn 0 dc 0.65
xdrawnn dn 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbaren dn 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1

vdp dp 0 dc -0.65
xdrawnp dp 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbarep dp 0 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=1

.control
set numdgt = 10
save all @m.xdrawnn.msky130_fd_pr__nfet_01v8_lvt[capbd] @m.xbaren.msky130_fd_pr__nfet_01v8_lvt[capbd]
save @m.xdrawnp.msky130_fd_pr__pfet_01v8_lvt[capbd] @m.xbarep.msky130_fd_pr__pfet_01v8_lvt[capbd]
op
let drawnn = @m.xdrawnn.msky130_fd_pr__nfet_01v8_lvt[capbd]
let baren = @m.xbaren.msky130_fd_pr__nfet_01v8_lvt[capbd]
let drawnp = @m.xdrawnp.msky130_fd_pr__pfet_01v8_lvt[capbd]
let barep = @m.xbarep.msky130_fd_pr__pfet_01v8_lvt[capbd]
print drawnn baren drawnp barep
.endc
.end
