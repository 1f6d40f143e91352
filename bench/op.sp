Operating point of the op-amp in unity feedback
* pair_headroom_v is the smaller of VSD1 and VSD2, from the tail to the
* mirror node and to X. m12_headroom_v is vdd less the gate of M9, which
* is the drain of the replica's source M12.
xdut vcm out out vdd 0 opamp
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
cl out 0 {cload}

.control
op
let vsd1 = v(xdut.tail) - v(xdut.d1)
let vsd2 = v(xdut.tail) - v(xdut.x)
let pair_headroom_v = vsd1
if vsd2 < vsd1
  let pair_headroom_v = vsd2
end
let m12_headroom_v = v(vdd) - v(xdut.rz_gate)
print pair_headroom_v
print m12_headroom_v
.endc
.end
