Step response of the op-amp in unity feedback
* Three steps into inp, each a transient from its own operating point: 10 mV
* and 0.1 V up from vcm for settling, and 0.4 V from vcm - 0.2 V to vcm + 0.2 V
* for the slew rate. Every transient has the same 1 us window and 0.5 ns
* largest time step, so a run takes the same count of points at every corner.
xdut in out out vdd 0 opamp
vdd vdd 0 {vdd}
cl out 0 {cload}

vin in 0 pulse({vcm} {vcm + 0.01} 10n 10p 10p 10u 20u)

.control
* A step counts only when the output moved by the step, within 10% and with
* its sign, and stayed within 0.1% of the step over the last 200 ns.
* settle_time is the last time that the output leaves 0.1% of the step about
* its final value, from the input's edge at 10 ns.

* 10 mV
tran 0.5n 1010n 0 0.5n
set small = $curplot
let base = v(in)[0]
meas tran before find v(out) at = 9n
meas tran after avg v(out) from = 810n to = 1010n
let moved = (after - before) / 0.01
let off = abs(v(out) - after) / 0.01
meas tran tail max off from = 810n to = 1010n
meas tran leaves when off = 1e-3 cross = last
let settled = moved gt 0.9 and moved lt 1.1 and tail lt 1e-3
let settle_time_ns = (leaves - 10n) * 1e9

* 0.1 V. The source is altered rather than the deck reset, which would
* parse the netlist again and check the kit's models once more.
let from = {$small}.base
let to = {$small}.base + 0.1
alter @vin[pulse] = [ $&from $&to 10n 10p 10p 10u 20u ]
tran 0.5n 1010n 0 0.5n
set medium = $curplot
meas tran before find v(out) at = 9n
meas tran after avg v(out) from = 810n to = 1010n
let moved = (after - before) / 0.1
let off = abs(v(out) - after) / 0.1
meas tran tail max off from = 810n to = 1010n
meas tran leaves when off = 1e-3 cross = last
let settled = moved gt 0.9 and moved lt 1.1 and tail lt 1e-3
let settle_time_ns = (leaves - 10n) * 1e9

* 0.4 V, slew between 20% and 80% of the output's rise
let from = {$small}.base - 0.2
let to = {$small}.base + 0.2
alter @vin[pulse] = [ $&from $&to 10n 10p 10p 10u 20u ]
tran 0.5n 1010n 0 0.5n
meas tran before find v(out) at = 9n
meas tran after avg v(out) from = 810n to = 1010n
let moved = (after - before) / 0.4
let off = abs(v(out) - after) / 0.4
meas tran tail max off from = 810n to = 1010n
let settled = moved gt 0.9 and moved lt 1.1 and tail lt 1e-3
let low = before + 0.2 * (after - before)
let high = before + 0.8 * (after - before)
meas tran t_low when v(out) = low rise = 1
meas tran t_high when v(out) = high rise = 1

let small_settled = {$small}.settled
let medium_settled = {$medium}.settled
let settle_small_ns = {$small}.settle_time_ns
let settle_ns = {$medium}.settle_time_ns
if small_settled and medium_settled and settled
  let slew_v_us = (high - low) / (t_high - t_low) / 1e6
  print settle_small_ns settle_ns slew_v_us
else
  echo "step: a step did not settle within 0.1% in the window, or moved the output by other than the step"
  meas tran settle_ns when off = -1
end
.endc
.end
