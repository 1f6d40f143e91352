Drain-source voltages of M1, M2 and M12 in unity feedback
* The op bench's circuit, read from the devices' own operating points.
* BSIM4 gives a pfet's vds in the device's own sense, as VSD, so the three
* come out positive.
xdut vcm out out vdd 0 opamp
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
cl out 0 {cload}

.control
op
let vds1 = @m.xdut.xpair.xm1_1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vds2 = @m.xdut.xpair.xm2_1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vds12 = @m.xdut.xbias.xm12_1.msky130_fd_pr__pfet_01v8[vds]
print vds1 vds2 vds12
.endc
.end
