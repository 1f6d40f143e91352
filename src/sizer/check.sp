Avenull sizing check at one corner: loop gain, supply current and noise of the buffer
* The amplifier in unity feedback, from devices.inc, which uses the nets fb
* (inn) and cm (inp). The loop gain at the output is taken by Middlebrook's
* two injections: Tv = -v(out)/v(fb) with a voltage in series, and
* Ti = ix/iy with a current into the output, where iy flows on into fb and
* ix into the amplifier; then T = (Tv Ti - 1)/(Tv + Ti + 2).
.include corner.inc
.include cells.inc
.include devices.inc
.option reltol=1e-6

vdd vdd 0 {vdd}
vcm cm 0 dc {vcm} ac 0
cl out 0 {cload}

vprobe fb out dc 0 ac 1
iinj 0 out dc 0 ac 0

.control
op
let supply = -i(vdd)
print supply

* loop gain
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

* The buffer's gain from cm to out at the noise frequencies, so that the
* input-referred noise can be held to the output noise over this gain.
alter iinj acmag = 0
alter vcm acmag = 1
ac dec 1 1e3 1e5
let buffer = mag(v(out))
let buffer_1k = buffer[0]
let buffer_100k = buffer[2]
print buffer_1k
print buffer_100k

* Noise of the buffer, referred to cm. The spectrum's plot is the one before
* the integrated noise, and its number follows the plots made before it.
noise v(out) vcm dec 1 1e3 1e5
setplot previous
let en_1k = inoise_spectrum[0]
let en_100k = inoise_spectrum[2]
let onoise_1k = onoise_spectrum[0]
let onoise_100k = onoise_spectrum[2]
print en_1k
print en_100k
print onoise_1k
print onoise_100k
.endc
.end
