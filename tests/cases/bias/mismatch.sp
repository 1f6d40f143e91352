* Mismatch samples of opamp_bias with M5, one copy of each per sample
.include corner.inc
.include cells.inc
.include seed.inc
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}

* One sample: the bias cell and M5, whose drain sits at the pair's source
.subckt sample vdd
xbias bias_p rz_gate vdd 0 opamp_bias
vtail tail 0 {vtail}
.include m5.inc
.ends

.include samples.inc
.include measure.inc
.end
