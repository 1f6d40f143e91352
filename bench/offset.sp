Input offset of the op-amp as a unity-gain buffer
* One mismatch sample a run. The offset is the output less the
* non-inverting input, with its sign.
xdut vcm out out vdd 0 opamp
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
cl out 0 {cload}

.control
op
let vos_mv = (v(out) - v(vcm)) * 1e3
print vos_mv
.endc
.end
