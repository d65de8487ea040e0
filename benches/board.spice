xdut vcore 0 rfin src drn out ilmatch_core
vcore vdd vcore 0
xlg rf rfin coil_lg
xls src ls coil_ls
vls ls 0 0
vld vdd ld 0
xld ld drn coil_ld
cmixer out 0 150f
