* Direct runs at one point of the gm/ID and triode tables, measured without the device's own figures
.include corner.inc

* nfet_01v8_lvt above its bulk: VGS 0.7, VDS 0.6, VSB 0.4
vgn gn sn dc 0.7
vdn dn sn dc 0.6
vsn sn 0 dc 0.4
xn dn gn sn 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1
fn on 0 vdn 1
rn on 0 1 noisy=0

* pfet_01v8_lvt below its bulk: VSG 0.8, VSD 0.6, VBS 0.2
vgp gp 0 dc -0.8
vdp dp 0 dc -0.6
vbp bp 0 dc 0.2
xp dp gp 0 bp sky130_fd_pr__pfet_01v8_lvt w=5 l=1
fp op 0 vdp 1
rp op 0 1 noisy=0

* nfet_01v8_lvt as Rz: VGS 1.0, VDS 0, VSB 0.4, L 2
vgt gt st dc 1.0
vdt dt st dc 0
vst st 0 dc 0.4
xt dt gt st 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=2

.control
let step = 1e-3
save all @m.xt.msky130_fd_pr__nfet_01v8_lvt[gds]

* the bias point, then one step each way in VGS, VDS and VSB
op
set op1 = $curplot
alter vgn dc = 0.701
alter vgp dc = -0.801
op
set op2 = $curplot
alter vgn dc = 0.699
alter vgp dc = -0.799
op
set op3 = $curplot
alter vgn dc = 0.7
alter vgp dc = -0.8
alter vdn dc = 0.601
alter vdp dc = -0.601
op
set op4 = $curplot
alter vdn dc = 0.599
alter vdp dc = -0.599
op
set op5 = $curplot
alter vdn dc = 0.6
alter vdp dc = -0.6
alter vsn dc = 0.399
alter vbp dc = 0.199
op
set op6 = $curplot
alter vsn dc = 0.401
alter vbp dc = 0.201
op
set op7 = $curplot
alter vsn dc = 0.4
alter vbp dc = 0.2

* gate and drain AC currents at 1 MHz
alter vgn acmag = 1
alter vgp acmag = 1
ac lin 1 1meg 1meg
set ac1 = $curplot
alter vgn acmag = 0
alter vgp acmag = 0
alter vdn acmag = 1
alter vdp acmag = 1
ac lin 1 1meg 1meg
set ac2 = $curplot
alter vdn acmag = 0
alter vdp acmag = 0

* The source alone cannot be driven on either device, so the third run moves
* the nfet's gate, drain and source together and the pfet's bulk, and the
* source column follows from the sums.
alter vsn acmag = 1
alter vbp acmag = 1
ac lin 1 1meg 1meg
set ac5 = $curplot
alter vsn acmag = 0
alter vbp acmag = 0

* drain noise through a copying source into a noiseless 1 Ohm load
alter vgn acmag = 1
noise v(on) vgn dec 1 1k 100k
setplot previous
set noise1 = $curplot
alter vgp acmag = 1
noise v(op) vgp dec 1 1k 100k
setplot previous
set noise2 = $curplot

* Rz conductance from the drain's AC current at VDS 0 and 10 mV
alter vdt acmag = 1
ac lin 1 1k 1k
set ac3 = $curplot
alter vdt dc = 0.01
ac lin 1 1k 1k
set ac4 = $curplot

* Rz charge matrix at VDS = +1 mV, driven as the nfet above
alter vdt acmag = 0
alter vdt dc = 0.001
alter vgt acmag = 1
ac lin 1 1meg 1meg
set ac6 = $curplot
alter vgt acmag = 0
alter vdt acmag = 1
ac lin 1 1meg 1meg
set ac7 = $curplot
alter vdt acmag = 0
alter vst acmag = 1
ac lin 1 1meg 1meg
set ac8 = $curplot

setplot new
let w = 2 * 3.141592653589793 * 1e6
let idn = abs({$op1}.vdn#branch)
let idp = abs({$op1}.vdp#branch)
let gmn = (abs({$op2}.vdn#branch) - abs({$op3}.vdn#branch)) / (2 * step)
let gmp = (abs({$op2}.vdp#branch) - abs({$op3}.vdp#branch)) / (2 * step)
let gdsn = (abs({$op4}.vdn#branch) - abs({$op5}.vdn#branch)) / (2 * step)
let gdsp = (abs({$op4}.vdp#branch) - abs({$op5}.vdp#branch)) / (2 * step)
let gmbn = (abs({$op6}.vdn#branch) - abs({$op7}.vdn#branch)) / (2 * step)
let gmbp = (abs({$op6}.vdp#branch) - abs({$op7}.vdp#branch)) / (2 * step)
let cggn = abs(imag({$ac1}.vgn#branch)) / w
let cggp = abs(imag({$ac1}.vgp#branch)) / w
let cgdn = abs(imag({$ac2}.vgn#branch)) / w
let cgdp = abs(imag({$ac2}.vgp#branch)) / w
let cddn = abs(imag({$ac2}.vdn#branch)) / w
let cddp = abs(imag({$ac2}.vdp#branch)) / w

* the rest of the charge matrix from the currents into each terminal, signed,
* as the tables hold it: minus dQx/dVy off the diagonal
let ign1 = -imag({$ac1}.vgn#branch) / w
let ign2 = -imag({$ac2}.vgn#branch) / w
let ign5 = -imag({$ac5}.vgn#branch) / w
let idn1 = -imag({$ac1}.vdn#branch) / w
let idn2 = -imag({$ac2}.vdn#branch) / w
let idn5 = -imag({$ac5}.vdn#branch) / w
let isn1 = imag({$ac1}.vgn#branch + {$ac1}.vdn#branch - {$ac1}.vsn#branch) / w
let isn2 = imag({$ac2}.vgn#branch + {$ac2}.vdn#branch - {$ac2}.vsn#branch) / w
let isn5 = imag({$ac5}.vgn#branch + {$ac5}.vdn#branch - {$ac5}.vsn#branch) / w
let cgsn = -(ign5 - ign1 - ign2)
let cdgn = -idn1
let cdsn = -(idn5 - idn1 - idn2)
let csgn = -isn1
let csdn = -isn2
let cssn = isn5 - isn1 - isn2
let igp1 = -imag({$ac1}.vgp#branch) / w
let igp2 = -imag({$ac2}.vgp#branch) / w
let igp5 = -imag({$ac5}.vgp#branch) / w
let idp1 = -imag({$ac1}.vdp#branch) / w
let idp2 = -imag({$ac2}.vdp#branch) / w
let idp5 = -imag({$ac5}.vdp#branch) / w
let isp1 = imag({$ac1}.vgp#branch + {$ac1}.vdp#branch + {$ac1}.vbp#branch) / w
let isp2 = imag({$ac2}.vgp#branch + {$ac2}.vdp#branch + {$ac2}.vbp#branch) / w
let isp5 = imag({$ac5}.vgp#branch + {$ac5}.vdp#branch + {$ac5}.vbp#branch) / w
let cgsp = igp1 + igp2 + igp5
let cdgp = -idp1
let cdsp = idp1 + idp2 + idp5
let csgp = -isp1
let csdp = -isp2
let cssp = -(isp1 + isp2 + isp5)
let igt1 = -imag({$ac6}.vgt#branch) / w
let igt2 = -imag({$ac7}.vgt#branch) / w
let igt5 = -imag({$ac8}.vgt#branch) / w
let idt1 = -imag({$ac6}.vdt#branch) / w
let idt2 = -imag({$ac7}.vdt#branch) / w
let idt5 = -imag({$ac8}.vdt#branch) / w
let ist1 = imag({$ac6}.vgt#branch + {$ac6}.vdt#branch - {$ac6}.vst#branch) / w
let ist2 = imag({$ac7}.vgt#branch + {$ac7}.vdt#branch - {$ac7}.vst#branch) / w
let ist5 = imag({$ac8}.vgt#branch + {$ac8}.vdt#branch - {$ac8}.vst#branch) / w
let cggt = igt1
let cgdt = -igt2
let cgst = -(igt5 - igt1 - igt2)
let cdgt = -idt1
let cddt = idt2
let cdst = -(idt5 - idt1 - idt2)
let csgt = -ist1
let csdt = -ist2
let csst = ist5 - ist1 - ist2
let s1kn = {$noise1}.onoise_spectrum[0]^2
let s100kn = {$noise1}.onoise_spectrum[2]^2
let s1kp = {$noise2}.onoise_spectrum[0]^2
let s100kp = {$noise2}.onoise_spectrum[2]^2
let gt0 = abs(real({$ac3}.vdt#branch))
let gt10 = abs(real({$ac4}.vdt#branch))
* the model's own gds of the Rz device at VDS = 0, printed beside gt0
let gtmodel = {$op1}.@m.xt.msky130_fd_pr__nfet_01v8_lvt[gds]
print idn idp gmn gmp gdsn gdsp gmbn gmbp cggn cggp cgdn cgdp cddn cddp s1kn s100kn s1kp s100kp gt0 gt10 gtmodel
print cgsn cdgn cdsn csgn csdn cssn cgsp cdgp cdsp csgp csdp cssp
print cggt cgdt cgst cdgt cddt cdst csgt csdt csst
.endc
.end
