ilmatch startup bench: bias after a 10 us supply ramp
.include $ROOT/spice/ilmatch_core.spice
.include $ROOT/spice/coils.spice
.include $ROOT/benches/board.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vsrc emf 0 dc 0
rsrc emf rf 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.g) @m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]

* The run starts from every node at 0 V, so the start-up branch must act.
tran 20n 40u uic
let vgate = v(xdut.g)
let iref = @m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8[id]
let isu = @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
wrdata startup.txt vgate iref isu
.endc
.end
