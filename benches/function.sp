ilmatch function bench: power-up, then a 2.44 GHz tone
.include $ROOT/spice/ilmatch_core.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/board.spice

* SUPPLY AND SOURCE
* The supply rises in 1 us and the bias starts itself. The tone is 20 mV of EMF
* (-30 dBm available from 50 ohm), from 3 us for 25 ns.
vsup vdd 0 pwl(0 0 1u {vdd})
vsrc emf 0 dc 0 sin(0 20m 2.44g 3u)
rsrc emf rf 50

* TIME STEP
* A 7.32 GHz sine on a capacitor that nothing else sees starts with the tone. Its truncation
* error holds the step near 9 ps from then on, and the 3 us before stay coarse. Breakpoints
* would not do: each one cuts the order to backward Euler, whose damping costs gain. trtol is
* set to 1, the value that ngspice takes in the mode bench because of its XSPICE devices, so
* that the same pace gives the same step in both.
vpace pace 0 sin(0 1 {3 * 2.44g} 3u)
.options trtol=1
cpace pace 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(emf) v(hl) v(vdd) v(xdut.gmd) vls#branch vcore#branch
tran 1n 3.025u 2.999u
let vout = v(out)
let vemf = v(emf)
let i_m1 = i(vls)
let i_core = i(vcore)
let v_hl = v(hl)
let v_vdd = v(vdd)
let v_gmd = v(xdut.gmd)
wrdata tone.txt vout vemf i_m1 i_core v_hl v_vdd v_gmd
.endc
.end
