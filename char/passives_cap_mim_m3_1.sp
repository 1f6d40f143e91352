* Capacitance of cap_mim_m3_1 at six plate sizes, for the area and perimeter fit
.include corner.inc

vdrive top 0 dc 0 ac 1
v1 top c1 0
v2 top c2 0
v3 top c3 0
v4 top c4 0
v5 top c5 0
v6 top c6 0
xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=20
xc3 c3 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc4 c4 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=30
xc5 c5 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=30
xc6 c6 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
ac lin 1 1meg 1meg
set acplot = $curplot

* one row a plate: w and l in um, C in F
setplot new
let sample = vector(6)
let width = vector(6)
let length = vector(6)
let capacitance = vector(6)
let width[0] = 10
let length[0] = 10
let width[1] = 10
let length[1] = 20
let width[2] = 20
let length[2] = 20
let width[3] = 10
let length[3] = 30
let width[4] = 20
let length[4] = 30
let width[5] = 30
let length[5] = 30
let omega = 2 * 3.141592653589793 * 1e6
let capacitance[0] = abs(imag({$acplot}.v1#branch)) / omega
let capacitance[1] = abs(imag({$acplot}.v2#branch)) / omega
let capacitance[2] = abs(imag({$acplot}.v3#branch)) / omega
let capacitance[3] = abs(imag({$acplot}.v4#branch)) / omega
let capacitance[4] = abs(imag({$acplot}.v5#branch)) / omega
let capacitance[5] = abs(imag({$acplot}.v6#branch)) / omega
set wr_singlescale
wrdata capacitors.txt width length capacitance
.endc
.end
