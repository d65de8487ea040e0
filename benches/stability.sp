ilmatch stability bench: mu factor from 0.1 to 20 GHz, isolation and output impedance, in HG and then HL
.include $ROOT/spice/ilmatch_core.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/board.spice

* PORTS
* An S-parameter port keeps its 50 ohm in every analysis, so each one is coupled
* through a bench-side DC block and leaves the operating point alone. The 10 Mohm
* gives the floating input coil a DC level.
vsup vdd 0 {vdd}
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 rf 1n
rfloat rf 0 10meg
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 out port2 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT, HG
op
let i_m1 = i(vls)
let i_core = i(vcore)
let v_hl = v(hl)
let v_vdd = v(vdd)
let v_gmd = v(xdut.gmd)
let v_out = v(out)
wrdata op.txt i_m1 i_core v_hl v_vdd v_gmd v_out
set supply = $&v_vdd

* TWO-PORT
sp dec 40 0.1e9 20e9
wrdata sp.txt S_1_1 S_1_2 S_2_1 S_2_2

* HL
alter vhl dc = $supply
op
let i_m1 = i(vls)
let i_core = i(vcore)
let v_hl = v(hl)
let v_vdd = v(vdd)
let v_gmd = v(xdut.gmd)
let v_out = v(out)
wrdata op_hl.txt i_m1 i_core v_hl v_vdd v_gmd v_out

sp dec 40 0.1e9 20e9
wrdata sp_hl.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
