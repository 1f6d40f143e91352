* pfet_01v8_lvt at the generator's finger width of 5 um, one instance a length
.param sign=-1

vd1 d1 x1 0
ed1 x1 0 dctl 0 {sign}
xm1 d1 g 0 b sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
h1 n1 0 vd1 1

vd2 d2 x2 0
ed2 x2 0 dctl 0 {sign}
xm2 d2 g 0 b sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
h2 n2 0 vd2 1

vd3 d3 x3 0
ed3 x3 0 dctl 0 {sign}
xm3 d3 g 0 b sky130_fd_pr__pfet_01v8_lvt w=5 l=1
h3 n3 0 vd3 1

vd4 d4 x4 0
ed4 x4 0 dctl 0 {sign}
xm4 d4 g 0 b sky130_fd_pr__pfet_01v8_lvt w=5 l=2
h4 n4 0 vd4 1

vd5 d5 x5 0
ed5 x5 0 dctl 0 {sign}
xm5 d5 g 0 b sky130_fd_pr__pfet_01v8_lvt w=5 l=4
h5 n5 0 vd5 1

vd6 d6 x6 0
ed6 x6 0 dctl 0 {sign}
xm6 d6 g 0 b sky130_fd_pr__pfet_01v8_lvt w=5 l=8
h6 n6 0 vd6 1

.control
set device = pfet_01v8_lvt
set lengths = ( 0.35 0.5 1 2 4 8 )
set vsbs = ( 0 0.2 0.4 0.6 0.8 1.0 )
set triode = 1
.endc
