* The start-up inverter MS1 and MS2 with nb swept, beside the whole bias cell at its operating point
.include corner.inc
.include cells.inc
.include devices.inc
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vnb nb 0 0
xbias bias_p rz_gate vdd 0 opamp_bias

.control
op
let nb = v(xbias.nb)
print nb
dc vnb 0 $&vdd 0.2m
meas dc trip when v(su)=v(half)
print trip
.endc
.end
