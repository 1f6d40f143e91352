* Mismatch samples of the whole op-amp as a buffer, one copy of it per sample
.include corner.inc
.include cells.inc
.include seed.inc
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* One sample: the buffer with its load
.subckt sample vdd vcm
xdut vcm out out vdd 0 opamp
cl out 0 {cload}
.ends

.include samples.inc
.include measure.inc
.end
