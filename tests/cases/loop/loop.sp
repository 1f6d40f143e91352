* A sizing at one corner in unity feedback. The loop gain at the
* output is taken by Middlebrook's two injections, which count the load of
* inn on the output: Tv = -v(out)/v(inn) with a voltage in series, and
* Ti = ix/iy with a current into the output, where iy flows on into inn and
* ix into the amplifier; then T = (Tv Ti - 1)/(Tv + Ti + 2). The amplifier
* comes from devices.inc, which uses the nets fb (inn) and cm (inp).
.include corner.inc
.include cells.inc
.include devices.inc
* operating points of every finger, or nothing
.include oppoint.inc
.option reltol=1e-6

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
cl out 0 {cload}

vprobe fb out dc 0 ac 1
iinj 0 out dc 0 ac 0

.control
op
let vgs6 = v(x)
print vgs6
ac dec 40 1 1e10
set voltage = $curplot
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 40 1 1e10
let tv = -{$voltage}.v(out) / {$voltage}.v(fb)
let iy = -i(vprobe)
let ti = (1 - iy) / iy
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let phase = 180 / pi * cph(loop) + 180
meas ac gain_db find loop_db at=1
meas ac ugf_hz when loop_db=0 fall=1
meas ac pm_deg find phase at=ugf_hz
print gain_db
print ugf_hz
print pm_deg
.endc
.end
