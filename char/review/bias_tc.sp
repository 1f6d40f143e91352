* Beta multiplier K = 4 with the kit's RB and with a stand-in carrying the card's coefficients
.include corner.inc
.param wcore=100 lcore=1 wmirror=20 lmirror=2 lrb=0.7
.param tc1_body = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2_body = 2.7e-6
.csparam tc1_body = {tc1_body}
.csparam tc2_body = {tc2_body}

.subckt betamult vdd a g s
xmb1 g g 0 0 sky130_fd_pr__nfet_01v8 w={wcore} l={lcore}
xmb2 d2 g s 0 sky130_fd_pr__nfet_01v8 w={4*wcore} l={lcore}
xmb3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror}
xmb4 a d2 vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror}
.ends

vdd vdd 0 1.8

* kit resistor
xkit vdd ak gk sk betamult
vsense_kit ak gk 0
vrb_kit sk rk 0
xrb rk 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}

* stand-in, set to the kit's 27 C value below
xstand vdd as gs ss betamult
vsense_stand as gs 0
rstand ss 0 rbody_tc r=5k
.model rbody_tc r tc1={tc1_body} tc2={tc2_body} tnom=25

.nodeset v(gk)=0.5 v(xkit.d2)=0.6 v(gs)=0.5 v(xstand.d2)=0.6

.control
option temp=27
op
let rb_27 = v(sk) / vrb_kit#branch
let rstand_25 = rb_27 / (1 + 2 * tc1_body + 4 * tc2_body)
alter rstand = $&rstand_25
op
option temp=-40
op
option temp=125
op

let iref_27_ua = op2.vsense_kit#branch * 1e6
let ratio_27 = op2.vsense_stand#branch / op2.vsense_kit#branch
let iref_kit_cold_ua = op3.vsense_kit#branch * 1e6
let iref_stand_cold_ua = op3.vsense_stand#branch * 1e6
let ratio_cold = op3.vsense_stand#branch / op3.vsense_kit#branch
let iref_kit_hot_ua = op4.vsense_kit#branch * 1e6
let iref_stand_hot_ua = op4.vsense_stand#branch * 1e6
let ratio_hot = op4.vsense_stand#branch / op4.vsense_kit#branch
let rb_27_kohm = op1.rb_27 / 1e3
let tc1_card = tc1_body
let rb_kit_cold_rel = op3.v(sk) / op3.vrb_kit#branch / op1.rb_27
let rb_kit_hot_rel = op4.v(sk) / op4.vrb_kit#branch / op1.rb_27
print rb_27_kohm tc1_card iref_27_ua ratio_27
print iref_kit_cold_ua iref_stand_cold_ua ratio_cold rb_kit_cold_rel
print iref_kit_hot_ua iref_stand_hot_ua ratio_hot rb_kit_hot_rel
.endc
.end
