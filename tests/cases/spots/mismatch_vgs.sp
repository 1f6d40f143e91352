* Threshold spread of nfet_01v8 at W 5 L 0.15, its 200 mismatch samples swept in VGS
.include corner.inc
.option seed=1001
.option reltol=1e-6 vntol=1e-9

* The samples come in the order of the mismatch table's first length, ten
* groups of twenty here against twenty groups of ten there, so that the seed
* draws the same devices. The seed keeps to that order only while each kit
* instance takes its length from a subcircuit parameter, as in the table's deck.
* Each sample is held at VGS = VDS and read through its own sense source
* instead of being fed its current.
.subckt cell top l=1
vsense top d 0
xm d d 0 0 sky130_fd_pr__nfet_01v8 w=5 l={l}
.ends

.subckt twenty top l=1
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
x11 top cell l={l}
x12 top cell l={l}
x13 top cell l={l}
x14 top cell l={l}
x15 top cell l={l}
x16 top cell l={l}
x17 top cell l={l}
x18 top cell l={l}
x19 top cell l={l}
x20 top cell l={l}
.ends

vtop top 0 0.6
x1 top twenty l=0.15
x2 top twenty l=0.15
x3 top twenty l=0.15
x4 top twenty l=0.15
x5 top twenty l=0.15
x6 top twenty l=0.15
x7 top twenty l=0.15
x8 top twenty l=0.15
x9 top twenty l=0.15
x10 top twenty l=0.15

.control
set numdgt = 10
* ngspice reads a dot after $name as part of the name, so dotted pieces come in as variables
set x = .x
set sense = .vsense#branch
let target = 100n * 5 / 0.15

dc vtop 0.52 0.72 0.5m
let vgs = v(top)
let points = length(vgs)
let samples = vector(200)

* VGS of each sample at the target current, by interpolating ln(ID) between the
* two sweep points around it
let i = 0
let a = 1
while a <= 10
  set an = "$&a"
  let b = 1
  while b <= 20
    set bn = "$&b"
    let id = v.x$an$x$bn$sense
    let below = mean(id lt target) * points
    if below < 1
      echo "spot: sample $&i is above the target current at the start of the sweep"
      quit 1
    end
    if below >= points
      echo "spot: sample $&i is below the target current at the end of the sweep"
      quit 1
    end
    let k = below - 1
    let t = (ln(target) - ln(id[k])) / (ln(id[k + 1]) - ln(id[k]))
    let samples[i] = vgs[k] + t * (vgs[k + 1] - vgs[k])
    let i = i + 1
    let b = b + 1
  end
  let a = a + 1
end

let vgs_mean = mean(samples)
let sigma_vgs = sqrt(mean((samples - vgs_mean)^2) * 200 / 199)
print vgs_mean sigma_vgs
.endc
.end
