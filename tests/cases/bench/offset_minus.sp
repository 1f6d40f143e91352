* A known offset in series with inp ahead of an ideal buffer, so that out sits below inp
.subckt opamp inp inn out vdd vss
.param v_offset = -3e-3
voffset a inp dc {v_offset}

* A gain of 1e6 would itself leave out 0.6 uV short of a, most of the test's
* 1 uV, so the buffer's gain is 1e9.
ebuffer out vss a inn 1e9
.ends opamp
