ilmatch noise bench: noise figure at 2.44 GHz, in HG and then HL
.include $ROOT/spice/ilmatch_core.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/board.spice

* The source resistor is noiseless and its 290 K noise is added in measure.py,
* so every corner is referred to the standard temperature. An instance temp on
* a resistor was not honoured by this ngspice. The coils stay at the corner's.
vsup vdd 0 {vdd}
vsrc emf 0 dc 0 ac 1
rsrc emf rf 50 noisy=0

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
wrdata op.txt i_m1 i_core v_hl v_vdd v_gmd
set supply = $&v_vdd

* INPUT-REFERRED NOISE, 2.40 TO 2.48 GHZ IN 10 MHZ STEPS
noise v(out) vsrc lin 9 2.40e9 2.48e9
setplot noise1
wrdata noise.txt inoise_spectrum

* HL
alter vhl dc = $supply
op
let i_m1 = i(vls)
let i_core = i(vcore)
let v_hl = v(hl)
let v_vdd = v(vdd)
let v_gmd = v(xdut.gmd)
wrdata op_hl.txt i_m1 i_core v_hl v_vdd v_gmd

noise v(out) vsrc lin 9 2.40e9 2.48e9
setplot noise3
wrdata noise_hl.txt inoise_spectrum
.endc
.end
