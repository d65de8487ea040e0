ilmatch operating points of the devices in HG and HL (schematic only)
.include $ROOT/spice/ilmatch_core.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/board.spice

vsup vdd 0 {vdd}
vsrc emf 0 dc 0
rsrc emf rf 50

xrs rs 0 0 sky130_fd_pr__res_high_po W=1.41 L=5
xrs2 rs rs1 0 sky130_fd_pr__res_high_po W=1.41 L=5
xrs3 rs1 0 0 sky130_fd_pr__res_high_po W=1.41 L=5
vrs rs 0 0.1

.control
set num_threads=1

* HG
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
let v_vcasd = v(xdut.vcasd)
let v_gmd = v(xdut.gmd)
let v_vbst = v(xdut.vbst)
let i_core = i(vcore)
foreach name r_s gm1 i_m1 gm1_rs_device i_mr ratio_m1_mr i_mb1 i_msf gm_msf gm_msk vds_msk vdsat_msk v_m1_drain v_mr_drain vds_mrc vdsat_mrc vsd_mpc vsd_mp1 i_msu v_vbn v_vcas v_out v_vcasd v_gmd v_vbst i_core
  let value = $name
  echo "$name = $&value"
end
let supply = v(vdd)
set supply = $&supply

* HL
alter vhl dc = $supply
op
let r_s = -0.1 / i(vrs)
let gm1_hl = @m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8[gm]
let i_m1_hl = @m.xdut.xinput.xm1.msky130_fd_pr__nfet_01v8[id]
let gm1_rs_device_hl = gm1_hl * r_s
let i_msf_hl = @m.xdut.xfollower.xmsf.msky130_fd_pr__nfet_01v8[id]
let gm_msf_hl = @m.xdut.xfollower.xmsf.msky130_fd_pr__nfet_01v8[gm]
let vds_msk_hl = @m.xdut.xfollower.xmsk.msky130_fd_pr__nfet_01v8[vds]
let v_m1_drain_hl = v(xdut.xinput.mid)
let v_vcas_hl = v(xdut.vcas)
let v_vcasd_hl = v(xdut.vcasd)
let v_gmd_hl = v(xdut.gmd)
let v_vbst_hl = v(xdut.vbst)
let v_out_hl = v(out)
let i_core_hl = i(vcore)
foreach name gm1_hl i_m1_hl gm1_rs_device_hl i_msf_hl gm_msf_hl vds_msk_hl v_m1_drain_hl v_vcas_hl v_vcasd_hl v_gmd_hl v_vbst_hl v_out_hl i_core_hl
  let value = $name
  echo "$name = $&value"
end
.endc
.end
