ilmatch ac bench with an ideal fixed current into MR, for comparison with the constant-gm bias
.include $ROOT/build/cells/ilmatch_core.spice
.include $ROOT/spice/coils.spice

* The ideal sources are a measuring instrument and never part of the IP. They replace the
* PMOS mirror with the currents that it gives at tt (60.1 uA a unit, 3 units into MR), so
* the output legs see currents that no longer follow the corner.
.param unit = 60.05u

.subckt lna_bias_fixed vbn vcas vbsk vdd vss
imr vdd vbn {3 * unit}
icas vdd vcas {unit}
isink vdd vbsk {unit}
xmrc vbn vcas nrd vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmr nrd vbn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmcas vcas vcas nc0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrcas1 nc0 nc1 vss sky130_fd_pr__res_high_po W=1.41 L=5
xrcas2 nc1 nc2 vss sky130_fd_pr__res_high_po W=1.41 L=5
xrcas3 nc2 nc3 vss sky130_fd_pr__res_high_po W=1.41 L=5
xrcas4 nc3 nc4 vss sky130_fd_pr__res_high_po W=1.41 L=5
xrcas5 nc4 nc5 vss sky130_fd_pr__res_high_po W=1.41 L=5
xrcas6 nc5 nc6 vss sky130_fd_pr__res_high_po W=1.41 L=5
xrcas7 nc6 nc7 vss sky130_fd_pr__res_high_po W=1.41 L=5
xrcas8 nc7 nc8 vss sky130_fd_pr__res_high_po W=1.41 L=5
xrcas9 nc8 vss vss sky130_fd_pr__res_high_po W=1.41 L=5
xmkr vbsk vbsk vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends lna_bias_fixed

* ilmatch_core and the board, with the stand-in bias
.subckt ilmatch_core_fixed vdd vss rfin src drn out hl en
xgbias rfin g vbn vcas vcasd vss lna_gbias
xinput g src drn vcas gmd vdd vss lna_input
xbias vbn vcas vbsk vdd vss lna_bias_fixed
xmode hl gmd vbst vcasd vdd vss en en_n lna_mode
xtank drn vdd vss lna_tank
xfollower drn out vbsk vbst vdd vss en_n lna_follower
.ends ilmatch_core_fixed

* A current source into the replica's diode lets the operating-point search settle on a
* false solution of kilovolts (seen at ff_hot), so it starts from the expected levels.
.nodeset v(xdut.vbn)=0.75 v(xdut.xbias.nrd)=0.6 v(xdut.vcas)=1.5

xdut vcore 0 rfin src drn out hl vcore ilmatch_core_fixed
vcore vdd vcore 0
xlg rf lg_end coil_lg
rgate lg_end rfin 1.72
xls src ls coil_ls
vls ls 0 0
vld vdd ld 0
xld ld drn coil_ld
cmixer out 0 150f
vhl hl_gate 0 dc 0
rhl hl_gate hl 2k

vsup vdd 0 {vdd}
vsrc emf 0 dc 0 ac 1
rsrc emf rf 50

xrs rs 0 0 sky130_fd_pr__res_high_po W=1.41 L=5
xrs2 rs rs1 0 sky130_fd_pr__res_high_po W=1.41 L=5
xrs3 rs1 0 0 sky130_fd_pr__res_high_po W=1.41 L=5
vrs rs 0 0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HG
op
let i_m1 = i(vls)
let i_core = i(vcore)
let r_s = -0.1 / i(vrs)
let v_hl = v(hl)
let v_vdd = v(vdd)
let v_gmd = v(xdut.gmd)
wrdata op.txt i_m1 i_core r_s v_hl v_vdd v_gmd
set supply = $&v_vdd
ac lin 1 1e6 1e6
let i_src = i(vls)
let v_gs = v(xdut.g) - v(src)
wrdata gm.txt i_src v_gs
ac lin 33 2.36e9 2.52e9
let vout = v(out)
let vemf = v(emf)
let zin = v(rf) / (-i(vsrc))
wrdata ac.txt vout vemf zin

* HL
alter vhl dc = $supply
op
let i_m1 = i(vls)
let i_core = i(vcore)
let v_hl = v(hl)
let v_vdd = v(vdd)
let v_gmd = v(xdut.gmd)
wrdata op_hl.txt i_m1 i_core v_hl v_vdd v_gmd
ac lin 33 2.36e9 2.52e9
let vout = v(out)
let vemf = v(emf)
let zin = v(rf) / (-i(vsrc))
wrdata ac_hl.txt vout vemf zin
.endc
.end
