* Beta multiplier K = 4, 40 mismatch samples in one run
.include corner.inc
.option seed=4242
.param wcore=100 lcore=1 wmirror=20 lmirror=2 lrb=0.7

* each instance draws its own mismatch from the kit's _mm section
.subckt refcell vdd a g s
xmb1 g g 0 0 sky130_fd_pr__nfet_01v8 w={wcore} l={lcore}
xmb2 d2 g s 0 sky130_fd_pr__nfet_01v8 w={4*wcore} l={lcore}
xmb3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror}
xmb4 a d2 vdd vdd sky130_fd_pr__pfet_01v8 w={wmirror} l={lmirror}
.nodeset v(g)=0.5 v(d2)=0.6
.ends

vdd vdd 0 1.8

* sense sources and RB stay at the top, so the control loop can name them
x1 vdd a1 g1 s1 refcell
vs1 a1 g1 0
vr1 s1 r1 0
xrb1 r1 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x2 vdd a2 g2 s2 refcell
vs2 a2 g2 0
vr2 s2 r2 0
xrb2 r2 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x3 vdd a3 g3 s3 refcell
vs3 a3 g3 0
vr3 s3 r3 0
xrb3 r3 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x4 vdd a4 g4 s4 refcell
vs4 a4 g4 0
vr4 s4 r4 0
xrb4 r4 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x5 vdd a5 g5 s5 refcell
vs5 a5 g5 0
vr5 s5 r5 0
xrb5 r5 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x6 vdd a6 g6 s6 refcell
vs6 a6 g6 0
vr6 s6 r6 0
xrb6 r6 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x7 vdd a7 g7 s7 refcell
vs7 a7 g7 0
vr7 s7 r7 0
xrb7 r7 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x8 vdd a8 g8 s8 refcell
vs8 a8 g8 0
vr8 s8 r8 0
xrb8 r8 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x9 vdd a9 g9 s9 refcell
vs9 a9 g9 0
vr9 s9 r9 0
xrb9 r9 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x10 vdd a10 g10 s10 refcell
vs10 a10 g10 0
vr10 s10 r10 0
xrb10 r10 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x11 vdd a11 g11 s11 refcell
vs11 a11 g11 0
vr11 s11 r11 0
xrb11 r11 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x12 vdd a12 g12 s12 refcell
vs12 a12 g12 0
vr12 s12 r12 0
xrb12 r12 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x13 vdd a13 g13 s13 refcell
vs13 a13 g13 0
vr13 s13 r13 0
xrb13 r13 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x14 vdd a14 g14 s14 refcell
vs14 a14 g14 0
vr14 s14 r14 0
xrb14 r14 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x15 vdd a15 g15 s15 refcell
vs15 a15 g15 0
vr15 s15 r15 0
xrb15 r15 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x16 vdd a16 g16 s16 refcell
vs16 a16 g16 0
vr16 s16 r16 0
xrb16 r16 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x17 vdd a17 g17 s17 refcell
vs17 a17 g17 0
vr17 s17 r17 0
xrb17 r17 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x18 vdd a18 g18 s18 refcell
vs18 a18 g18 0
vr18 s18 r18 0
xrb18 r18 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x19 vdd a19 g19 s19 refcell
vs19 a19 g19 0
vr19 s19 r19 0
xrb19 r19 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x20 vdd a20 g20 s20 refcell
vs20 a20 g20 0
vr20 s20 r20 0
xrb20 r20 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x21 vdd a21 g21 s21 refcell
vs21 a21 g21 0
vr21 s21 r21 0
xrb21 r21 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x22 vdd a22 g22 s22 refcell
vs22 a22 g22 0
vr22 s22 r22 0
xrb22 r22 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x23 vdd a23 g23 s23 refcell
vs23 a23 g23 0
vr23 s23 r23 0
xrb23 r23 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x24 vdd a24 g24 s24 refcell
vs24 a24 g24 0
vr24 s24 r24 0
xrb24 r24 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x25 vdd a25 g25 s25 refcell
vs25 a25 g25 0
vr25 s25 r25 0
xrb25 r25 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x26 vdd a26 g26 s26 refcell
vs26 a26 g26 0
vr26 s26 r26 0
xrb26 r26 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x27 vdd a27 g27 s27 refcell
vs27 a27 g27 0
vr27 s27 r27 0
xrb27 r27 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x28 vdd a28 g28 s28 refcell
vs28 a28 g28 0
vr28 s28 r28 0
xrb28 r28 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x29 vdd a29 g29 s29 refcell
vs29 a29 g29 0
vr29 s29 r29 0
xrb29 r29 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x30 vdd a30 g30 s30 refcell
vs30 a30 g30 0
vr30 s30 r30 0
xrb30 r30 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x31 vdd a31 g31 s31 refcell
vs31 a31 g31 0
vr31 s31 r31 0
xrb31 r31 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x32 vdd a32 g32 s32 refcell
vs32 a32 g32 0
vr32 s32 r32 0
xrb32 r32 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x33 vdd a33 g33 s33 refcell
vs33 a33 g33 0
vr33 s33 r33 0
xrb33 r33 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x34 vdd a34 g34 s34 refcell
vs34 a34 g34 0
vr34 s34 r34 0
xrb34 r34 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x35 vdd a35 g35 s35 refcell
vs35 a35 g35 0
vr35 s35 r35 0
xrb35 r35 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x36 vdd a36 g36 s36 refcell
vs36 a36 g36 0
vr36 s36 r36 0
xrb36 r36 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x37 vdd a37 g37 s37 refcell
vs37 a37 g37 0
vr37 s37 r37 0
xrb37 r37 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x38 vdd a38 g38 s38 refcell
vs38 a38 g38 0
vr38 s38 r38 0
xrb38 r38 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x39 vdd a39 g39 s39 refcell
vs39 a39 g39 0
vr39 s39 r39 0
xrb39 r39 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}
x40 vdd a40 g40 s40 refcell
vs40 a40 g40 0
vr40 s40 r40 0
xrb40 r40 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l={lrb}

.control
op
let iref = vector(40)
let vrb = vector(40)
let rb = vector(40)
let k = 1
while k <= 40
  set n = "$&k"
  let iref[k - 1] = i(vs$n) * 1e6
  let vrb[k - 1] = v(s$n)
  let rb[k - 1] = v(s$n) / i(vr$n)
  let k = k + 1
end

let samples = length(iref)
let iref_mean_ua = mean(iref)
let iref_sigma_pct = 100 * sqrt(mean((iref - mean(iref))^2) * samples / (samples - 1)) / mean(iref)
let iref_3sigma_pct = 3 * iref_sigma_pct
let iref_min_ua = vecmin(iref)
let iref_max_ua = vecmax(iref)
let vrb_sigma_pct = 100 * sqrt(mean((vrb - mean(vrb))^2) * samples / (samples - 1)) / mean(vrb)
let rb_sigma_pct = 100 * sqrt(mean((rb - mean(rb))^2) * samples / (samples - 1)) / mean(rb)
print samples iref_mean_ua iref_sigma_pct iref_3sigma_pct iref_min_ua iref_max_ua vrb_sigma_pct rb_sigma_pct
.endc
.end
