xdut vcore 0 rfin src drn out hl en ilmatch_core
vcore vdd vcore 0
xlg rf lg_end coil_lg
xls src ls coil_ls
vls ls 0 0
vld vdd ld 0
xld ld drn coil_ld
cmixer out 0 150f

* M1's gate resistance, which neither the models (rgatemod 0) nor the extraction give, is put
* in series at rfin. M1 is drawn as two rows of 48 fingers. Each finger is 2.5 um of poly at
* 48.2 ohm/sq and L 0.15 um, 803 ohm, contacted at both ends, so Rf/12 = 67 ohm. Each end adds
* its licon (152 ohm), its mcon (9.3 ohm) and 0.11 um of 0.15 um poly before the pad (35 ohm),
* 197 ohm, and the two ends in parallel give 98 ohm. The 96 fingers in parallel give
* (67 + 98)/96 = 1.72 ohm.
rgate lg_end rfin 1.72
