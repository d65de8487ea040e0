ilmatch ac bench: gain, input match and gm1 times RS, in HG and then HL
.include $ROOT/spice/ilmatch_core.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/board.spice

vsup vdd 0 {vdd}
vsrc emf 0 dc 0 ac 1
rsrc emf rf 50

* RS REPLICA
* RS is one res_high_po unit (1.41 x 5 um) beside two in series, as in lna_bias. This
* copy, off the amplifier, gives its value at the corner for gm1_rs.
xrs rs 0 0 sky130_fd_pr__res_high_po W=1.41 L=5
xrs2 rs rs1 0 sky130_fd_pr__res_high_po W=1.41 L=5
xrs3 rs1 0 0 sky130_fd_pr__res_high_po W=1.41 L=5
vrs rs 0 0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT, HG
op
let i_m1 = i(vls)
let i_core = i(vcore)
let r_s = -0.1 / i(vrs)
let v_hl = v(hl)
let v_vdd = v(vdd)
let v_gmd = v(xdut.gmd)
wrdata op.txt i_m1 i_core r_s v_hl v_vdd v_gmd
set supply = $&v_vdd

* GM1 AT 1 MHZ
* The source current over gate-source voltage. Capacitive currents are under
* 0.1 % of gm1 here.
ac lin 1 1e6 1e6
let i_src = i(vls)
let v_gs = v(xdut.g) - v(src)
wrdata gm.txt i_src v_gs

* GAIN AND ZIN, 2.36 TO 2.52 GHZ IN 5 MHZ STEPS
ac lin 33 2.36e9 2.52e9
let vout = v(out)
let vemf = v(emf)
let zin = v(rf) / (-i(vsrc))
wrdata ac.txt vout vemf zin

* HL
* alter changes the source alone and keeps the mismatch draw of the run.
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
