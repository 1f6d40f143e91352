* opamp_bias at one corner with the first stage, M5, M6, M7 and M9 around it
.include corner.inc
.include cells.inc
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
xbias bias_p rz_gate vdd 0 opamp_bias

* First stage with M2's drain on X
xpair d1 x cm cm tail vdd opamp_pair
xmirror d1 x 0 opamp_mirror

* X is servoed so that the output sits at vcm, as in unity feedback
ex x 0 out cm 1000

* M5, M7, M6 and M9 of the design, M5 and M7 through sense sources
.include devices.inc

* 1 A into M9's drain; X is an AC ground through ex
iz 0 c dc 0 ac 1

.include measure.inc
.end
