* Body and head mismatch of res_xhigh_po, 1000 current-driven samples at each size
.include corner.inc
.option seed=2001
.option reltol=1e-6 vntol=1e-9

* Sub and r1 sit at ground, so the card's substrate factor is exactly one, and
* 10 nA keeps its voltage factor within 1e-10 of one.
.subckt cell w=1 l=1
i1 0 r0 dc 10n
xr r0 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}
.ends

.subckt ten w=1 l=1
x1 cell w={w} l={l}
x2 cell w={w} l={l}
x3 cell w={w} l={l}
x4 cell w={w} l={l}
x5 cell w={w} l={l}
x6 cell w={w} l={l}
x7 cell w={w} l={l}
x8 cell w={w} l={l}
x9 cell w={w} l={l}
x10 cell w={w} l={l}
.ends

.subckt hundred w=1 l=1
x1 ten w={w} l={l}
x2 ten w={w} l={l}
x3 ten w={w} l={l}
x4 ten w={w} l={l}
x5 ten w={w} l={l}
x6 ten w={w} l={l}
x7 ten w={w} l={l}
x8 ten w={w} l={l}
x9 ten w={w} l={l}
x10 ten w={w} l={l}
.ends

.subckt samples w=1 l=1
x1 hundred w={w} l={l}
x2 hundred w={w} l={l}
x3 hundred w={w} l={l}
x4 hundred w={w} l={l}
x5 hundred w={w} l={l}
x6 hundred w={w} l={l}
x7 hundred w={w} l={l}
x8 hundred w={w} l={l}
x9 hundred w={w} l={l}
x10 hundred w={w} l={l}
.ends

xp1 samples w=0.35 l=0.7
xp2 samples w=0.35 l=4
xp3 samples w=0.69 l=0.7
xp4 samples w=0.69 l=4
xp5 samples w=1.41 l=0.7
xp6 samples w=1.41 l=4

.control
set wr_singlescale
set appendwrite
set widths = ( 0.35 0.35 0.69 0.69 1.41 1.41 )
set lengths = ( 0.7 4 0.7 4 0.7 4 )
* ngspice reads a dot after $name as part of the name, so dotted pieces come in as variables
set x = .x
set resistor = .xr.

op
set opplot = $curplot
setplot new
let sample = vector(1000)
let current = 10e-9

* one block of 1000 rows a size: w, l, then each sample's body, the r0 head and the r1 head in ohm
let p = 1
foreach w $widths
  set pn = "$&p"
  let body = vector(1000)
  let head0 = vector(1000)
  let head1 = vector(1000)
  let i = 0
  let a = 1
  while a <= 10
    set an = "$&a"
    let b = 1
    while b <= 10
      set bn = "$&b"
      let c = 1
      while c <= 10
        set cn = "$&c"
        set path = xp$pn$x$an$x$bn$x$cn
        let r0 = {$opplot}.v({$path}.r0)
        let t1 = {$opplot}.v({$path}{$resistor}t1)
        let t2 = {$opplot}.v({$path}{$resistor}t2)
        let body[i] = (t1 - t2) / current
        let head0[i] = (r0 - t1) / current
        let head1[i] = t2 / current
        let i = i + 1
        let c = c + 1
      end
      let b = b + 1
    end
    let a = a + 1
  end
  let wcol = 0 * body + $w
  let lcol = 0 * body + $lengths[$&p]
  wrdata res.txt wcol lcol body head0 head1
  let p = p + 1
end
.endc
.end
