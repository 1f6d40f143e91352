Unity crossings of a stand-in's open-loop gain over the loop bench's scan
* 1 V across the inputs and the bench's load on out. crossings counts the
* steps of the scan, 40 a decade from 1 Hz to 10 GHz, at which the gain
* passes 0 dB either way.
xdut in 0 out vdd 0 opamp
vin in 0 dc 0 ac 1
vdd vdd 0 {vdd}
cl out 0 {cload}

.control
ac dec 40 1 1e10
let above = db(v(out)) ge 0
let points = length(above)
let steps = abs(above[1,points-1] - above[0,points-2])
let crossings = mean(steps) * length(steps)
print crossings
.endc
.end
