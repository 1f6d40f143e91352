Supply current of the op-amp in unity feedback
* The whole block's DC current from vdd, printed as a positive number.
xdut vcm out out vdd 0 opamp
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
cl out 0 {cload}

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
