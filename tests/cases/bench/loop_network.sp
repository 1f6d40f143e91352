* The loop model's linear network of the amplifier, driven by v(inp) - v(inn), with no load of its own
.subckt opamp inp inn out vdd vss
* the values of tests/cases/equations/loop.sp, which the test holds equal
.param gm1 = 300e-6
.param g_x = 1.5e-6
.param c_x = 0.2e-12
.param gm3 = 150e-6
.param c_mirror = 1.0e-12
.param gm6 = 1.8e-3
.param g_out = 40e-6
.param cc = 2e-12
.param rz = 3e3

* pair
gpair1 vss mirror inp inn {gm1/2}
gpair2 x vss inp inn {gm1/2}

* mirror
rm3 mirror vss {1/gm3}
cmirror mirror vss {c_mirror}
gm4 x vss mirror vss {gm3}

* first-stage output
rx x vss {1/g_x}
cx x vss {c_x}

* Rz and Cc
rz x y {rz}
cc y out {cc}

* second stage
gm6 out vss x vss {gm6}
rout out vss {1/g_out}
.ends opamp
