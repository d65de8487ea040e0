ilmatch wake bench: gain and bias 2 us after en rises, from 50 us and from 1 us off
.include $ROOT/spice/ilmatch_core.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/core_board.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The core's supply rises in 1 us with en low, so the bias must stay off. The digital rail is
* up from the start.
vsup vdd 0 pwl(0 0 1u {vdd})
vdig vdig 0 {vdig}
rsrc emf rf 50

* CONTROL INPUTS
* hl is 0 from 1 to 26 us and 1 from 26 to 50 us, so the off current is seen in both modes,
* and 0 again before the first wake. en rises at 51 us, falls at 60 us and rises at 61 us.
* Both leave 1 ns edges through the kit's buf_2 on the digital rail, as the control block
* drives them (signoff puts in the buf_2 extracted from the kit's layout).
.param rise1 = 51u
.param fall1 = 60u
.param rise2 = 61u
.param finish = 70u
ven en_drive 0 pwl(0 0 {rise1} 0 {rise1 + 1n} {vdig} {fall1} {vdig} {fall1 + 1n} 0
+ {rise2} 0 {rise2 + 1n} {vdig})
vhl hl_drive 0 pwl(0 0 26u 0 26.001u {vdig} 50u {vdig} 50.001u 0)
xbuffer_en en_drive 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
xbuffer_hl hl_drive 0 0 vdig vdig hl sky130_fd_sc_hd__buf_2

* TONE BURSTS
* 20 mV of EMF for 75 periods around each window (measure.py): the ten cycles from 2 us after
* each rise of en, the last ten up to 10 ns before en falls, and the last ten of the run. A
* burst is a sine and the same sine of opposite sign started a whole number of periods later.
.param period = {1 / 2.44g}
.param burst = {75 * period}
.param end1 = {rise1 + 2u + 10 * period + 5n}
.param end2 = {fall1 - 5n}
.param end3 = {rise2 + 2u + 10 * period + 5n}
.param end4 = {finish}
vburst1 emf b1 sin(0 20m 2.44g {end1 - burst})
vstop1 b1 b2 sin(0 -20m 2.44g {end1})
vburst2 b2 b3 sin(0 20m 2.44g {end2 - burst})
vstop2 b3 b4 sin(0 -20m 2.44g {end2})
vburst3 b4 b5 sin(0 20m 2.44g {end3 - burst})
vstop3 b5 b6 sin(0 -20m 2.44g {end3})
vburst4 b6 0 sin(0 20m 2.44g {end4 - burst})

* TIME STEP
* A 7.32 GHz sine on a capacitor that nothing else sees, gated with the bursts, holds the step
* fine inside each burst and leaves it coarse elsewhere. It only holds a step that is already
* fine: entering a burst at the coarse step of the off state, the truncation error aliased and
* the step stayed near 4 ns. So a ramp that drives nothing puts a breakpoint at each burst's
* start, which cuts the step there once.
.param pace = {3 * 2.44g}
vpace1 pace p1 sin(0 1 {pace} {end1 - burst})
vpstop1 p1 p2 sin(0 -1 {pace} {end1})
vpace2 p2 p3 sin(0 1 {pace} {end2 - burst})
vpstop2 p3 p4 sin(0 -1 {pace} {end2})
vpace3 p4 p5 sin(0 1 {pace} {end3 - burst})
vpstop3 p5 p6 sin(0 -1 {pace} {end3})
vpace4 p6 0 sin(0 1 {pace} {end4 - burst})
cpace pace 0 1p
vmark mark 0 pwl(0 0 {end1 - burst} 0 {end1 - burst + 10p} 1 {end2 - burst} 1
+ {end2 - burst + 10p} 0 {end3 - burst} 0 {end3 - burst + 10p} 1 {end4 - burst} 1
+ {end4 - burst + 10p} 0)
rmark mark 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(emf) v(en) v(hl) v(vdd) v(vdig) v(xdut.gmd) vls#branch vcore#branch vsup#branch
tran 5n 70u 0 20n
let vout = v(out)
let vemf = v(emf)
let v_en = v(en)
let v_hl = v(hl)
let v_vdd = v(vdd)
let v_vdig = v(vdig)
let v_gmd = v(xdut.gmd)
let i_m1 = i(vls)
let i_core = i(vcore)
let i_supply = -i(vsup)
wrdata wake.txt vout vemf v_en v_hl v_vdd v_vdig v_gmd i_m1 i_core i_supply
.endc
.end
