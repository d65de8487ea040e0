ilmatch noise budget: each generator's output noise at 2.44 GHz in HG
.include $ROOT/spice/ilmatch_core.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/board.spice

* The source resistor is noiseless as in the noise bench, and its 290 K noise is added in
* the post script.
vsup vdd 0 {vdd}
vsrc emf 0 dc 0 ac 1
rsrc emf rf 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let i_m1 = i(vls)
let i_core = i(vcore)
let v_hl = v(hl)
let v_vdd = v(vdd)
let v_gmd = v(xdut.gmd)
wrdata op.txt i_m1 i_core v_hl v_vdd v_gmd

* The last argument asks for the summary, one density per generator.
noise v(out) vsrc lin 1 2.44e9 2.44e9 1
setplot noise1
print all > budget.txt
.endc
.end
