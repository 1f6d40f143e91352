* Threshold mismatch of one kit transistor, 200 diode-connected samples at each length
.include corner.inc
.option reltol=1e-6 vntol=1e-9
.include device.inc

.subckt ten top l=1
x1 top cell l={l}
x2 top cell l={l}
x3 top cell l={l}
x4 top cell l={l}
x5 top cell l={l}
x6 top cell l={l}
x7 top cell l={l}
x8 top cell l={l}
x9 top cell l={l}
x10 top cell l={l}
.ends

.subckt samples top l=1
x1 top ten l={l}
x2 top ten l={l}
x3 top ten l={l}
x4 top ten l={l}
x5 top ten l={l}
x6 top ten l={l}
x7 top ten l={l}
x8 top ten l={l}
x9 top ten l={l}
x10 top ten l={l}
x11 top ten l={l}
x12 top ten l={l}
x13 top ten l={l}
x14 top ten l={l}
x15 top ten l={l}
x16 top ten l={l}
x17 top ten l={l}
x18 top ten l={l}
x19 top ten l={l}
x20 top ten l={l}
.ends

.control
* ngspice reads a dot after $name as part of the name, so dotted pieces come in as variables
set x = .x
set g = .g
set source = .x1.x1.i1
set first = .x1.x1.xm.msky130_fd_pr__

op
set opplot = $curplot
setplot new
let sample = vector(200)
set wr_singlescale
set appendwrite

* one block of 200 rows a length: l, w and ID of the first sample, then each sample's VGS
let p = 1
while p <= $points
  set pn = "$&p"
  let vgs = vector(200)
  let i = 0
  let a = 1
  while a <= 20
    set an = "$&a"
    let b = 1
    while b <= 10
      set bn = "$&b"
      let vgs[i] = abs({$opplot}.v(xl$pn$x$an$x$bn$g) - {$opplot}.v(top))
      let i = i + 1
      let b = b + 1
    end
    let a = a + 1
  end
  set dut = m.xl$pn$first$device
  set bias = i.xl$pn$source
  let lcol = 0 * vgs + @{$dut}[l] * 1e6
  let wcol = 0 * vgs + @{$dut}[w] * 1e6
  let idcol = 0 * vgs + @{$bias}[dc]
  wrdata vth.txt lcol wcol idcol vgs
  let p = p + 1
end
.endc
.end
