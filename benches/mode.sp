ilmatch mode bench: lna_ctrl drives hl, gain in both modes and its settling after each change
.include $ROOT/spice/ilmatch_core.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/core_board.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The core's supply rises in 1 us and the bias starts itself in HG. The digital rail is up
* from the start.
vsup vdd 0 pwl(0 0 1u {vdd})
vdig vdig 0 {vdig}
rsrc emf rf 50

* CONTROL INPUTS
* 16 MHz clock, reset released at 1 us, request raised at 3 us (before the start-up hold
* ends) and dropped at 5.75 us, all with 1 ns edges at the digital rail
vclk clk 0 pulse(0 {vdig} 31.25n 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdig})
vreq hl_req 0 pwl(0 0 3u 0 3.001u {vdig} 5.75u {vdig} 5.751u 0)
ainputs [clk rst_n hl_req] [clk_d rst_d request_d] input_bridge
.model input_bridge adc_bridge in_low={vdig / 2} in_high={vdig / 2}

* CONTROL BLOCK
actrl [clk_d rst_d request_d] [hl_d ready_d] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lna_ctrl_cosim.vvp"]

* OUTPUTS
* hl leaves the logic through the kit's buf_2 on the digital rail, as the placed output
* cell would drive it. signoff drops the library included above and puts in the buf_2
* extracted from the kit's layout (its [[cell]] entry). An unknown output sits at half the
* rail, which fails the guard and ready_ok.
aoutputs [hl_d ready_d] [hl_drive ready] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdig} out_undef={vdig / 2}
xbuffer hl_drive 0 0 vdig vdig hl sky130_fd_sc_hd__buf_2

* TONE BURSTS
* hl rises at 5.097 us (reset released at 1 us, two flops, 64 cycles of hold, and the
* bridges) and falls at 6.847 us (request low at 5.75 us, two flops, 16 cycles).
* The tone (20 mV of EMF, -30 dBm available) is on for 75 periods around each window only,
* so the step stays coarse between them. A burst is a sine and the same sine of opposite
* sign started a whole number of periods later, which cancel exactly from then on. Each burst
* ends at least 5 ns after its window (measure.py): the last ten cycles up to 10 ns before a
* change of hl, the ten cycles from 0.5 us after it, and the last ten cycles of the run.
.param period = {1 / 2.44g}
.param burst = {75 * period}
.param end1 = 5.0920u
.param end2 = 5.6075u
.param end3 = 6.8420u
.param end4 = 7.3570u
.param end5 = 8.5u
vburst1 emf b1 sin(0 20m 2.44g {end1 - burst})
vstop1 b1 b2 sin(0 -20m 2.44g {end1})
vburst2 b2 b3 sin(0 20m 2.44g {end2 - burst})
vstop2 b3 b4 sin(0 -20m 2.44g {end2})
vburst3 b4 b5 sin(0 20m 2.44g {end3 - burst})
vstop3 b5 b6 sin(0 -20m 2.44g {end3})
vburst4 b6 b7 sin(0 20m 2.44g {end4 - burst})
vstop4 b7 b8 sin(0 -20m 2.44g {end4})
vburst5 b8 0 sin(0 20m 2.44g {end5 - burst})

* TIME STEP
* A 7.32 GHz sine on a capacitor that nothing else sees is switched on and off with the
* bursts, in the same way. Its truncation error holds the step near 9 ps (about 45 points a
* period of the tone) during each burst, and the step stays coarse elsewhere. Breakpoints
* would not do: each one cuts the order to backward Euler, whose damping took 0.07 dB off
* the gain at a 5 ps spacing.
.param pace = {3 * 2.44g}
vpace1 pace p1 sin(0 1 {pace} {end1 - burst})
vpstop1 p1 p2 sin(0 -1 {pace} {end1})
vpace2 p2 p3 sin(0 1 {pace} {end2 - burst})
vpstop2 p3 p4 sin(0 -1 {pace} {end2})
vpace3 p4 p5 sin(0 1 {pace} {end3 - burst})
vpstop3 p5 p6 sin(0 -1 {pace} {end3})
vpace4 p6 p7 sin(0 1 {pace} {end4 - burst})
vpstop4 p7 p8 sin(0 -1 {pace} {end4})
vpace5 p8 0 sin(0 1 {pace} {end5 - burst})
cpace pace 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(emf) v(hl) v(ready) v(rst_n) v(hl_req) v(vdd) v(vdig) v(xdut.gmd) vls#branch vcore#branch vdig#branch
tran 5n 8.5u
let vout = v(out)
let vemf = v(emf)
let v_hl = v(hl)
let v_ready = v(ready)
let v_rst = v(rst_n)
let v_request = v(hl_req)
let v_vdd = v(vdd)
let v_vdig = v(vdig)
let v_gmd = v(xdut.gmd)
let i_m1 = i(vls)
let i_core = i(vcore)
let i_vdig = -i(vdig)
wrdata mode.txt vout vemf v_hl v_ready v_rst v_request v_vdd v_vdig v_gmd i_m1 i_core i_vdig
.endc
.end
