* pfet_01v8_lvt samples, source and bulk at the 1.8 V top
.option seed=1004

.subckt cell top l=1
i1 g 0 dc {100n*5/l}
xm g g top top sky130_fd_pr__pfet_01v8_lvt w=5 l={l}
.ends

vtop top 0 1.8
xl1 top samples l=0.35
xl2 top samples l=0.5
xl3 top samples l=1
xl4 top samples l=2
xl5 top samples l=4
xl6 top samples l=8

.control
set device = pfet_01v8_lvt
set points = 6
.endc
