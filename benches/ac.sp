ilmatch ac bench: gain and input match
.include $ROOT/spice/ilmatch_core.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/board.spice

vsup vdd 0 {vdd}
vsrc emf 0 dc 0 ac 1
rsrc emf rf 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let i_m1 = i(vld)
let i_msf = @m.xdut.xfollower.xmsf.msky130_fd_pr__nfet_01v8[id]
wrdata op.txt i_m1 i_msf

* GAIN AND ZIN, 2.36 TO 2.52 GHZ IN 5 MHZ STEPS
ac lin 33 2.36e9 2.52e9
let vout = v(out)
let vemf = v(emf)
let zin = v(rf) / (-i(vsrc))
wrdata ac.txt vout vemf zin
.endc
.end
