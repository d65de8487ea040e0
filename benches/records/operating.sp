ilmatch operating points of the devices (schematic only)
.include $ROOT/spice/ilmatch_core.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/board.spice

vsup vdd 0 {vdd}
vsrc emf 0 dc 0
rsrc emf rf 50

xrs rs 0 0 sky130_fd_pr__res_high_po W=1.41 L=5
vrs rs 0 0.1

.control
set num_threads=1
op
let r_s = -0.1 / i(vrs)
let gm1 = @m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8[gm]
let i_m1 = @m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8[id]
let gm1_rs_device = gm1 * r_s
let i_mr = @m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[id]
let ratio_m1_mr = i_m1 / i_mr
let i_mb1 = @m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8[id]
let i_msf = @m.xdut.xfollower.xmsf.msky130_fd_pr__nfet_01v8[id]
let gm_msf = @m.xdut.xfollower.xmsf.msky130_fd_pr__nfet_01v8[gm]
let gm_msk = @m.xdut.xfollower.xmsk.msky130_fd_pr__nfet_01v8[gm]
let vds_msk = @m.xdut.xfollower.xmsk.msky130_fd_pr__nfet_01v8[vds]
let vdsat_msk = @m.xdut.xfollower.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
let v_m1_drain = v(xdut.xinput.mid)
let v_mr_drain = v(xdut.xbias.nrd)
let vds_mrc = @m.xdut.xbias.xmrc.msky130_fd_pr__nfet_01v8[vds]
let vdsat_mrc = @m.xdut.xbias.xmrc.msky130_fd_pr__nfet_01v8[vdsat]
let vsd_mpc = @m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[vds]
let vsd_mp1 = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds]
let i_msu = @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
let v_vbn = v(xdut.vbn)
let v_vcas = v(xdut.vcas)
let v_out = v(out)
foreach name r_s gm1 i_m1 gm1_rs_device i_mr ratio_m1_mr i_mb1 i_msf gm_msf gm_msk vds_msk vdsat_msk v_m1_drain v_mr_drain vds_mrc vdsat_mrc vsd_mpc vsd_mp1 i_msu v_vbn v_vcas v_out
  let value = $name
  echo "$name = $&value"
end
.endc
.end
