* Drain junction of one kit transistor against its reverse bias, per area and per perimeter
.include corner.inc
.param sign=@sign@

* the reverse bias as a magnitude, turned into the drain voltage by the sign of the device
vrc rctl 0 dc 0
er d 0 rctl 0 {sign}

* Fingers 5 um wide with gate, source and bulk at 0. The kit's models use
* permod = 1, under which BSIM4 takes PD to include the gate edge and
* subtracts the finger width from it, dropping a negative rest under reverse
* bias. So the fingers that give the table carry PD = 10 um, an edge of 5 um
* away from the gate, and the edge finger 10 um more. The last two fingers
* hold the model to that reading, since under reverse bias PD = 2.5 um adds
* nothing.
xbase d 0 0 0 sky130_fd_pr__@device@ w=5 l=1 pd=10
xarea d 0 0 0 sky130_fd_pr__@device@ w=5 l=1 ad=10 pd=10
xedge d 0 0 0 sky130_fd_pr__@device@ w=5 l=1 pd=20
xnone d 0 0 0 sky130_fd_pr__@device@ w=5 l=1
xshort d 0 0 0 sky130_fd_pr__@device@ w=5 l=1 pd=2.5

.control
set kit = .msky130_fd_pr__
set device = @device@
set base = m.xbase$kit$device
set area = m.xarea$kit$device
set edge = m.xedge$kit$device
set none = m.xnone$kit$device
set short = m.xshort$kit$device
save @{$base}[capbd] @{$area}[capbd] @{$edge}[capbd] @{$none}[capbd] @{$short}[capbd]
save all
dc vrc 0 1.8 0.1
let vr = v(rctl)
let c_area = (@{$area}[capbd] - @{$base}[capbd]) / 10
let c_perimeter = (@{$edge}[capbd] - @{$base}[capbd]) / 10

* every point but vr = 0, where BSIM4 keeps the negative rest
let gate_edge = abs(@{$short}[capbd] - @{$none}[capbd])
let worst = vecmax(gate_edge[1,length(vr) - 1] / @{$none}[capbd][1,length(vr) - 1])
if worst > 1e-6
  echo "junction: PD = 2.5 um moves capbd by $&worst of itself, so the model does not take PD to include the gate edge"
  quit 1
end

set wr_singlescale
wrdata junction.txt vr c_area c_perimeter
.endc
.end
