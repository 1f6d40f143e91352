* Hand-sized two-stage amplifier with ideal Rz, UGF and supply against a scaled bias current
.include corner.inc
.param vcm=0.6 rz=3k

vdd vdd 0 1.8

* bias
ibias nbg 0 10u
xb nbg nbg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1

* first stage
x5 tail nbg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
x1 x1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1
x2 x2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1
x3 x1 x1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4
x4 x2 x1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4

* second stage
x7 out nbg vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1
x6 out x2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1

* compensation
rz x2 cz {rz}
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cload out 0 5p

* open loop, the inductor closes the loop at DC only
lfb out inn 1G
cfb inn 0 1G
vin inp 0 dc {vcm} ac 1

.control
foreach scale 0.67 0.834 0.845 1 1.091 1.247 1.33
  let ib = $scale * 10u
  alter ibias dc = $&ib
  op
  let idd_ua = -i(vdd) * 1e6
  set idd = "$&idd_ua"
  ac dec 50 10 1G
  meas ac ugf_hz when vdb(out)=0
  let ugf_mhz = ugf_hz / 1e6
  echo "bias_scale = $scale"
  echo "idd_ua = $idd"
  echo "ugf_mhz = $&ugf_mhz"
end
.endc
.end
