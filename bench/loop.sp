Loop gain of the op-amp in unity feedback by a Tian probe
* The loop is broken between out and inn. vprobe sits in series from out
* to fb (inn) and iprobe drives a current into out, the same node. The
* voltage run gives Tv = -v(out)/v(fb); the current run, where iy of the
* unit current flows on through vprobe, gives Ti = (1 - iy)/iy. The loop
* gain is T = (Tv Ti - 1)/(Tv + Ti + 2), which is Tian's result for this probe.
* It is taken as (Tv - 1/Ti)/(1 + (Tv + 2)/Ti), which stays finite when no
* current flows into inn and iy is zero.
xdut vcm fb out vdd 0 opamp
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
cl out 0 {cload}

vprobe fb out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
op

* voltage run, then current run
ac dec 40 1 1e10
set voltage = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1e10
let tv = -{$voltage}.v(out) / {$voltage}.v(fb)
let iy = -i(vprobe)
let ti_inverse = iy / (1 - iy)
let loop = (tv - ti_inverse) / (1 + (tv + 2) * ti_inverse)
let loop_db = db(loop)
let phase = 180 / pi * cph(loop) + 180

* The loop gain must cross unity exactly once, and only then are the three
* figures measured and printed. With no crossing or several, a measure that
* cannot succeed voids the run and none of them is printed.
let cross_first = 0
let cross_last = 0
meas ac cross_first when loop_db = 0 cross = 1
meas ac cross_last when loop_db = 0 cross = last
if cross_first > 0 and cross_last = cross_first
  meas ac ugf_hz when loop_db = 0 cross = 1
  meas ac pm_deg find phase at = ugf_hz
  meas ac gain_db find loop_db at = 1
  let ugf_mhz = ugf_hz / 1e6
  print gain_db ugf_mhz pm_deg
else
  echo "loop: the loop gain does not cross unity exactly once"
  meas ac ugf_hz when loop_db = 1e9
end
.endc
.end
