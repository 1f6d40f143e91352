* Resistance of res_xhigh_po at three widths and four lengths, for the sheet, length-loss and head fits
.include corner.inc
.include card.inc
.option reltol=1e-6 vntol=1e-9

* Sub and r1 sit at ground, so the card's substrate factor is exactly one, and
* 10 nA keeps its voltage factor within 1e-10 of one.
.subckt cell w=1 l=1
i1 0 r0 dc 10n
xr r0 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}
.ends

x1 cell w=0.35 l=1
x2 cell w=0.35 l=2
x3 cell w=0.35 l=4
x4 cell w=0.35 l=8
x5 cell w=0.69 l=1
x6 cell w=0.69 l=2
x7 cell w=0.69 l=4
x8 cell w=0.69 l=8
x9 cell w=1.41 l=1
x10 cell w=1.41 l=2
x11 cell w=1.41 l=4
x12 cell w=1.41 l=8

.control
set widths = ( 0.35 0.69 1.41 )
set lengths = ( 1 2 4 8 )
* ngspice reads a dot after $name as part of the name, so dotted pieces come in as variables
set r0 = .r0
set t1 = .xr.t1
set t2 = .xr.t2

op
set opplot = $curplot
setplot new
let sample = vector(4)
let current = 10e-9
set wr_singlescale
set appendwrite

* one block a width: w, l, then the body, the whole resistor and the r0 head in ohm
let k = 1
foreach w $widths
  let lcol = vector(4)
  let body = vector(4)
  let total = vector(4)
  let head = vector(4)
  let i = 0
  foreach l $lengths
    set kn = "$&k"
    let lcol[i] = $l
    let body[i] = ({$opplot}.v(x$kn$t1) - {$opplot}.v(x$kn$t2)) / current
    let total[i] = {$opplot}.v(x$kn$r0) / current
    let head[i] = ({$opplot}.v(x$kn$r0) - {$opplot}.v(x$kn$t1)) / current
    let i = i + 1
    let k = k + 1
  end
  let wcol = 0 * lcol + $w
  wrdata resistors.txt wcol lcol body total head
end

* the card's temperature coefficients, evaluated at this corner
setplot new
let index = 0
let tc1_body = {$opplot}.tc1_body
let tc2_body = {$opplot}.tc2_body
let tc1_head = {$opplot}.tc1_head
let tc2_head = {$opplot}.tc2_head
let tnom_body = {$opplot}.tnom_body
let tnom_head = {$opplot}.tnom_head
wrdata card.txt tc1_body tc2_body tc1_head tc2_head tnom_body tnom_head
.endc
.end
