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
save v(vdd) vsup#branch vls#branch vcore#branch

* MEAN FROM 3 TO 5 US
tran 10n 5u 3u
let power = -i(vsup) * v(vdd)
let i_m1 = i(vls)
let i_core = i(vcore)
wrdata power.txt power i_m1 i_core
.endc
.end
