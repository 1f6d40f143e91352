* Loop gain of the two-stage amplifier as a linear network, for the loop model's second simulation
* Every value is a plain number, because the test reads these lines.
.param gm1 = 300e-6
.param g_x = 1.5e-6
.param c_x = 0.2e-12
.param gm3 = 150e-6
.param c_mirror = 1.0e-12
.param gm6 = 1.8e-3
.param g_out = 40e-6
.param c_load = 5e-12
.param cc = 2e-12
.param rz = 3e3

* 1 V across the inputs
vid in 0 dc 1 ac 1

* pair: half the signal current into the mirror node, half out of X
gpair1 0 mirror in 0 {gm1/2}
gpair2 x 0 in 0 {gm1/2}

* mirror: M3 as a diode, M4 pulling out of X
rm3 mirror 0 {1/gm3}
cmirror mirror 0 {c_mirror}
gm4 x 0 mirror 0 {gm3}

* first-stage output
rx x 0 {1/g_x}
cx x 0 {c_x}

* Rz and Cc from X to the output
rz x y {rz}
cc y out {cc}

* second stage
gm6 out 0 x 0 {gm6}
rout out 0 {1/g_out}
cload out 0 {c_load}

.control
op
let dc_gain = v(out)
print dc_gain

ac dec 200 1 10g
let mag = db(v(out))
let phase = 180 / pi * cph(v(out))
meas ac ugf_hz when mag = 0 fall = 1
meas ac phase_ugf find phase at = ugf_hz
let pm_deg = 180 + phase_ugf
print pm_deg

* three points of the response, magnitude in dB and phase in degrees
meas ac mag_1k find mag at = 1e3
meas ac phase_1k find phase at = 1e3
meas ac mag_1meg find mag at = 1e6
meas ac phase_1meg find phase at = 1e6
meas ac mag_100meg find mag at = 1e8
meas ac phase_100meg find phase at = 1e8
.endc
.end
