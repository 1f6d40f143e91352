* Body spread of res_xhigh_po at w 0.35 l 0.7, the mismatch table's samples read by a small-signal run
.include corner.inc
.option seed=2001

* ngspice draws every head first and every body after, in netlist order, so
* the seed gives the table's bodies only to a deck of the same count of
* resistors. This one holds the table's six sizes of 1000 in the table's
* order, twenty groups of fifty to a size against ten groups of a hundred
* there. Each resistor is driven across both ends from one AC source and read
* through its own sense source, where the table feeds each a DC current.
.subckt cell top w=1 l=1
vsense top r0 0
xr r0 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}
.ends

.subckt fifty top w=1 l=1
x1 top cell w={w} l={l}
x2 top cell w={w} l={l}
x3 top cell w={w} l={l}
x4 top cell w={w} l={l}
x5 top cell w={w} l={l}
x6 top cell w={w} l={l}
x7 top cell w={w} l={l}
x8 top cell w={w} l={l}
x9 top cell w={w} l={l}
x10 top cell w={w} l={l}
x11 top cell w={w} l={l}
x12 top cell w={w} l={l}
x13 top cell w={w} l={l}
x14 top cell w={w} l={l}
x15 top cell w={w} l={l}
x16 top cell w={w} l={l}
x17 top cell w={w} l={l}
x18 top cell w={w} l={l}
x19 top cell w={w} l={l}
x20 top cell w={w} l={l}
x21 top cell w={w} l={l}
x22 top cell w={w} l={l}
x23 top cell w={w} l={l}
x24 top cell w={w} l={l}
x25 top cell w={w} l={l}
x26 top cell w={w} l={l}
x27 top cell w={w} l={l}
x28 top cell w={w} l={l}
x29 top cell w={w} l={l}
x30 top cell w={w} l={l}
x31 top cell w={w} l={l}
x32 top cell w={w} l={l}
x33 top cell w={w} l={l}
x34 top cell w={w} l={l}
x35 top cell w={w} l={l}
x36 top cell w={w} l={l}
x37 top cell w={w} l={l}
x38 top cell w={w} l={l}
x39 top cell w={w} l={l}
x40 top cell w={w} l={l}
x41 top cell w={w} l={l}
x42 top cell w={w} l={l}
x43 top cell w={w} l={l}
x44 top cell w={w} l={l}
x45 top cell w={w} l={l}
x46 top cell w={w} l={l}
x47 top cell w={w} l={l}
x48 top cell w={w} l={l}
x49 top cell w={w} l={l}
x50 top cell w={w} l={l}
.ends

.subckt thousand top w=1 l=1
x1 top fifty w={w} l={l}
x2 top fifty w={w} l={l}
x3 top fifty w={w} l={l}
x4 top fifty w={w} l={l}
x5 top fifty w={w} l={l}
x6 top fifty w={w} l={l}
x7 top fifty w={w} l={l}
x8 top fifty w={w} l={l}
x9 top fifty w={w} l={l}
x10 top fifty w={w} l={l}
x11 top fifty w={w} l={l}
x12 top fifty w={w} l={l}
x13 top fifty w={w} l={l}
x14 top fifty w={w} l={l}
x15 top fifty w={w} l={l}
x16 top fifty w={w} l={l}
x17 top fifty w={w} l={l}
x18 top fifty w={w} l={l}
x19 top fifty w={w} l={l}
x20 top fifty w={w} l={l}
.ends

vtop top 0 dc 0 ac 1
xp1 top thousand w=0.35 l=0.7
xp2 top thousand w=0.35 l=4
xp3 top thousand w=0.69 l=0.7
xp4 top thousand w=0.69 l=4
xp5 top thousand w=1.41 l=0.7
xp6 top thousand w=1.41 l=4

.control
set numdgt = 10
* ngspice reads a dot after $name as part of the name, so dotted pieces come in as variables
set x = .x
set sense = .vsense#branch
set t1 = .xr.t1
set t2 = .xr.t2

* Only the first size's currents and ends are saved. The loop below looks up
* each name among every saved vector, and with all 6000 resistors saved those
* lookups took most of the run.
let a = 1
while a <= 20
  set an = "$&a"
  let b = 1
  while b <= 50
    set bn = "$&b"
    save v.xp1$x$an$x$bn$sense xp1$x$an$x$bn$t1 xp1$x$an$x$bn$t2
    let b = b + 1
  end
  let a = a + 1
end

ac lin 1 1 1

* the first size only
let body = vector(1000)
let i = 0
let a = 1
while a <= 20
  set an = "$&a"
  let b = 1
  while b <= 50
    set bn = "$&b"
    let current = v.xp1$x$an$x$bn$sense
    let across = v(xp1$x$an$x$bn$t1) - v(xp1$x$an$x$bn$t2)
    let body[i] = real(across / current)
    let i = i + 1
    let b = b + 1
  end
  let a = a + 1
end

let r_body = mean(body)
let sigma_body = sqrt(mean((body - r_body)^2) * 1000 / 999) / r_body
print r_body sigma_body
.endc
.end
