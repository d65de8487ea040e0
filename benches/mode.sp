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

* TIMING
* Every edge of the run is computed here from the clock and the control block's counts, so
* that a change of a count moves the bursts with it. Clock edges cross vdig/2 at edge0 plus
* whole periods. rst_n is released at release, rx_en is high from the start, and hl_req rises
* at request_on and falls at request_off. A rise of rst_n is taken by the reset synchroniser
* at the next edge and reaches the logic one edge later. en rises two edges after that. hl
* rises after the later of the reset hold, the wake hold and the request's two flops, and
* falls exit cycles after the request's fall is first sampled, plus one.
.param tclk = 62.5n
.param edge0 = {tclk / 2 + 0.5n}
.param release = 1u
.param request_on = 3u
.param request_off = 5.75u
.param tstop = 8.5u
.param hold = 64
.param wake = 32
.param exit = 16
.param released_edge = {ceil((release - edge0) / tclk) + 1}
.param request_edge = {ceil((request_on - edge0) / tclk)}
.param rise_edge = {max(released_edge + hold, max(released_edge + 2 + wake, request_edge + 2))}
.param fall_edge = {ceil((request_off - edge0) / tclk) + exit + 1}
.param hl_rise = {edge0 + rise_edge * tclk}
.param hl_fall = {edge0 + fall_edge * tclk}
.csparam tstop = {tstop}

* CONTROL INPUTS
* 16 MHz clock, reset released before the start-up hold, request raised before the hold ends
* and dropped in HL, all with 1 ns edges at the digital rail
vclk clk 0 pulse(0 {vdig} {tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})
vrst rst_n 0 pwl(0 0 {release} 0 {release + 1n} {vdig})
ven rx_en 0 {vdig}
vreq hl_req 0 pwl(0 0 {request_on} 0 {request_on + 1n} {vdig} {request_off} {vdig} {request_off + 1n} 0)
ainputs [clk rst_n rx_en hl_req] [clk_d rst_d enable_d request_d] input_bridge
.model input_bridge adc_bridge in_low={vdig / 2} in_high={vdig / 2}

* CONTROL BLOCK
actrl [clk_d rst_d enable_d request_d] [hl_d en_d ready_d] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lna_ctrl_cosim.vvp"]

* OUTPUTS
* hl and en leave the logic through the kit's buf_2 on the digital rail, as the placed output
* cells would drive them. signoff drops the library included above and puts in the buf_2
* extracted from the kit's layout (its [[cell]] entry). An unknown output sits at half the
* rail, which fails the guard, en_ok and ready_ok. The node en carries only its buffer's
* output until the core has a pin of that name.
aoutputs [hl_d en_d ready_d] [hl_drive en_drive ready] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdig} out_undef={vdig / 2}
xbuffer hl_drive 0 0 vdig vdig hl sky130_fd_sc_hd__buf_2
xbuffer_en en_drive 0 0 vdig vdig en sky130_fd_sc_hd__buf_2

* TONE BURSTS
* The tone (20 mV of EMF, -30 dBm available) is on for 75 periods around each window only,
* so the step stays coarse between them. A burst is a sine and the same sine of opposite
* sign started a whole number of periods later, which cancel exactly from then on. Each burst
* ends at least 5 ns after its window (measure.py): the last ten cycles up to 10 ns before a
* change of hl, the ten cycles from 0.5 us after it, and the last ten cycles of the run.
* hl reaches its node about 2.75 ns after the clock edge (bridge and buf_2).
.param period = {1 / 2.44g}
.param burst = {75 * period}
.param lead = 2.25n
.param settled = {0.5u + 10 * period + 9n}
.param end1 = {hl_rise - lead}
.param end2 = {hl_rise + settled}
.param end3 = {hl_fall - lead}
.param end4 = {hl_fall + settled}
.param end5 = {tstop}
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
save v(out) v(emf) v(hl) v(en) v(ready) v(rst_n) v(rx_en) v(hl_req) v(vdd) v(vdig) v(xdut.gmd) vls#branch vcore#branch vdig#branch
tran 5n $&tstop
let vout = v(out)
let vemf = v(emf)
let v_hl = v(hl)
let v_en = v(en)
let v_ready = v(ready)
let v_rst = v(rst_n)
let v_enable = v(rx_en)
let v_request = v(hl_req)
let v_vdd = v(vdd)
let v_vdig = v(vdig)
let v_gmd = v(xdut.gmd)
let i_m1 = i(vls)
let i_core = i(vcore)
let i_vdig = -i(vdig)
wrdata mode.txt vout vemf v_hl v_en v_ready v_rst v_enable v_request v_vdd v_vdig v_gmd i_m1 i_core i_vdig
.endc
.end
