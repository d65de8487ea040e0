xdut vdd 0 rfin src drn out ilmatch_core
xlg rf rfin coil_lg
xls src 0 coil_ls
vld vdd ld 0
xld ld drn coil_ld
cmixer out 0 150f
