* Saturation and triode sweeps of one kit transistor at six lengths
.include corner.inc

* magnitudes of VGS, VDS and VSB, turned into node voltages by the sign of the device
vgc gctl 0 dc 0 ac 1
vdc dctl 0 dc 0.1
vbc bctl 0 dc 0
eg g 0 gctl 0 {sign}
eb b 0 bctl 0 {-sign}

.include dut.inc

.control
set kit = .msky130_fd_pr__
set vdss = ( 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.5 1.8 )
set wr_singlescale
set appendwrite
let width = 5

* operating-point values of every instance
let k = 1
foreach l $lengths
  set n = "$&k"
  set dut = m.xm$n$kit$device
  save @{$dut}[id] @{$dut}[gm] @{$dut}[gds] @{$dut}[gmbs] @{$dut}[vdsat] @{$dut}[cgso] @{$dut}[cgdo] @{$dut}[cgbo] @{$dut}[capbd] @{$dut}[capbs]
  save @{$dut}[cgg] @{$dut}[cgd] @{$dut}[cgs] @{$dut}[cdg] @{$dut}[cdd] @{$dut}[cds] @{$dut}[csg] @{$dut}[csd] @{$dut}[css]
  let k = k + 1
end
save all

* saturation rows
foreach vsb $vsbs
  alter vbc dc = $vsb
  foreach vds $vdss
    alter vdc dc = $vds
    alter vgc dc = 0
    dc vgc 0 1.8 0.05
    set dcplot = $curplot
    let k = 1
    foreach l $lengths
      set n = "$&k"
      set dut = m.xm$n$kit$device
      let vgs = v(gctl)
      * The channel current, not the source's, so that drain-junction leakage
      * cannot fake a gm/ID peak below threshold.
      let id = abs(@{$dut}[id])
      let lcol = 0 * vgs + $l
      let vdscol = 0 * vgs + $vds
      let vsbcol = 0 * vgs + $vsb
      let id_w = id / width
      let gm_id = @{$dut}[gm] / id
      let gds_id = @{$dut}[gds] / id
      let gmb_id = @{$dut}[gmbs] / id
      let cgg = @{$dut}[cgg] + @{$dut}[cgso] + @{$dut}[cgdo] + @{$dut}[cgbo]
      let cgg_w = cgg / width

      * The model's cXY is dQX/dVY. Off the diagonal the tables hold -dQX/dVY
      * with the overlap, positive but for cds and csd. On the diagonal they
      * hold dQX/dVX with the terminal's overlaps and the junction of this
      * finger, which has no diffusion. The bulk row and column follow from
      * the sums.
      let cgd_w = (@{$dut}[cgdo] - @{$dut}[cgd]) / width
      let cgs_w = (@{$dut}[cgso] - @{$dut}[cgs]) / width
      let cdg_w = (@{$dut}[cgdo] - @{$dut}[cdg]) / width
      let cdd_w = (@{$dut}[cdd] + @{$dut}[cgdo] + @{$dut}[capbd]) / width
      let cds_w = -@{$dut}[cds] / width
      let csg_w = (@{$dut}[cgso] - @{$dut}[csg]) / width
      let csd_w = -@{$dut}[csd] / width
      let css_w = (@{$dut}[css] + @{$dut}[cgso] + @{$dut}[capbs]) / width
      let vdsat = abs(@{$dut}[vdsat])
      let sid_1k = 0 * vgs
      let sid_100k = 0 * vgs

      * drain noise, one noise run a bias point
      let i = 0
      while i < length(vgs)
        let v = vgs[i]
        alter vgc dc = $&v
        noise v(n$n) vgc dec 1 1k 100k
        set sumplot = $curplot
        setplot previous
        set noiseplot = $curplot
        setplot $dcplot
        let sid_1k[i] = {$noiseplot}.onoise_spectrum[0]^2 / width
        let sid_100k[i] = {$noiseplot}.onoise_spectrum[2]^2 / width
        destroy $noiseplot $sumplot
        let i = i + 1
      end
      wrdata sat.txt lcol vdscol vsbcol vgs id_w gm_id gds_id gmb_id cgg_w cgd_w cgs_w cdg_w cdd_w cds_w csg_w csd_w css_w vdsat sid_1k sid_100k
      let k = k + 1
    end
    destroy $dcplot
  end
end

* triode rows, for the devices that can serve as Rz
* Conductances come from the terminal currents a millivolt each side of the
* point, so they include the diffusion resistance that the model's gds leaves out.
* The charge matrix is read at VDS = +1 mV, because it moves a lot between
* there and the saturation rows' 50 mV, and a channel that carries no DC
* current sits within nanovolts of zero.
if $triode
  foreach vsb $vsbs
    alter vbc dc = $vsb
    foreach vds -0.001 0.001 0.009 0.011 0.01
      alter vdc dc = $vds
      dc vgc 0 1.8 0.025
    end
    set tenplot = $curplot
    setplot previous
    set upperplot = $curplot
    setplot previous
    set lowerplot = $curplot
    setplot previous
    set plusplot = $curplot
    setplot previous
    set minusplot = $curplot
    setplot $plusplot
    let k = 1
    foreach l $lengths
      set n = "$&k"
      set dut = m.xm$n$kit$device
      let vgs = v(gctl)
      let lcol = 0 * vgs + $l
      let vsbcol = 0 * vgs + $vsb
      let gds0_w = abs(i(vd$n) - {$minusplot}.i(vd$n)) / 0.002 / width
      let gds10_w = abs({$upperplot}.i(vd$n) - {$lowerplot}.i(vd$n)) / 0.002 / width
      let id10_w = abs({$tenplot}.i(vd$n)) / width

      * the charge matrix as in the saturation rows
      let cgg0_w = (@{$dut}[cgg] + @{$dut}[cgso] + @{$dut}[cgdo] + @{$dut}[cgbo]) / width
      let cgd0_w = (@{$dut}[cgdo] - @{$dut}[cgd]) / width
      let cgs0_w = (@{$dut}[cgso] - @{$dut}[cgs]) / width
      let cdg0_w = (@{$dut}[cgdo] - @{$dut}[cdg]) / width
      let cdd0_w = (@{$dut}[cdd] + @{$dut}[cgdo] + @{$dut}[capbd]) / width
      let cds0_w = -@{$dut}[cds] / width
      let csg0_w = (@{$dut}[cgso] - @{$dut}[csg]) / width
      let csd0_w = -@{$dut}[csd] / width
      let css0_w = (@{$dut}[css] + @{$dut}[cgso] + @{$dut}[capbs]) / width
      wrdata triode.txt lcol vsbcol vgs gds0_w gds10_w id10_w cgg0_w cgd0_w cgs0_w cdg0_w cdd0_w cds0_w csg0_w csd0_w css0_w
      let k = k + 1
    end
    destroy $minusplot $plusplot $lowerplot $upperplot $tenplot
  end
end
.endc
.end
