ilmatch power bench: supply power after start-up
.include $ROOT/spice/ilmatch_core.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/board.spice

vsup vdd 0 pwl(0 0 1u {vdd})
vsrc emf 0 dc 0
rsrc emf rf 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) vsup#branch vld#branch @m.xdut.xfollower.xmsf.msky130_fd_pr__nfet_01v8[id]

* MEAN FROM 3 TO 5 US
tran 10n 5u 3u
let power = -i(vsup) * v(vdd)
let i_m1 = i(vld)
let i_msf = @m.xdut.xfollower.xmsf.msky130_fd_pr__nfet_01v8[id]
wrdata power.txt power i_m1 i_msf
.endc
.end
