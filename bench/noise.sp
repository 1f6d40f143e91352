Input-referred noise of the op-amp as a unity-gain buffer
* ngspice refers the output noise to vcm by the gain from vcm, which for the
* buffer is the closed-loop gain. The deck divides the output noise by that
* gain itself, from an AC run at the same frequencies, so that a closed-loop
* gain other than 1 is never read as the amplifier's own noise.
xdut vcm out out vdd 0 opamp
vdd vdd 0 {vdd}
vcm vcm 0 dc {vcm} ac 1
cl out 0 {cload}

.control
op

* buffer gain at 1 kHz and 100 kHz
ac dec 1 1e3 1e5
set gain = $curplot
let buffer = mag(v(out))

* The spectrum is the plot before the integrated noise.
noise v(out) vcm dec 1 1e3 1e5
setplot previous
let onoise_1k = onoise_spectrum[0]
let onoise_100k = onoise_spectrum[2]
let buffer_1k = {$gain}.buffer[0]
let buffer_100k = {$gain}.buffer[2]

* With no noise source on the output the figures would read zero, so that
* case ends in a measure that cannot succeed.
if onoise_1k > 0 and onoise_100k > 0 and buffer_1k > 0 and buffer_100k > 0
  let en_1k_nv = onoise_1k / buffer_1k * 1e9
  let en_100k_nv = onoise_100k / buffer_100k * 1e9
  print en_1k_nv en_100k_nv
else
  echo "noise: no noise reaches the output"
  setplot $gain
  meas ac en_1k_nv when buffer = -1
end
.endc
.end
