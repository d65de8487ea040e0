Design review
=============

The plan was worked through by hand before design work, with concrete cases at the worst
corner, real loads and parasitics. Each fault below was shown by its failing case. The plan
carries every fix, and no limit of the specification was eased. The last column names the
test or run that covers the finding now, and what is still to come. Rows R12 to R17 come from
a second review of the bias after the first build had been measured at every corner, rows
R18 to R21 from a third review of the two modes and their control block, and rows R22 to R25
from a fourth review of the noise at the hot corners, the power-down and the macro, and row
R26 from the largest RF input.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tank and the follower behind M1 were budgeted 5 to 8 times too low, and the coil
       losses take 10 to 17 ohm of the 50 ohm match. NF came out 4.4 to 5.3 dB at ss_hot,
       over the 4.5 dB row.
     - serious
     - Every noise term is budgeted by its expression. MSF has gm of at least 15 mS, MSK is
       long, RB is at least 10 kohm, Rp is 150 ohm, and the noise deck refers the figure to a
       290 K source.
     - The nf row at every corner. The ss_hot noise run of the first build gave 3.82 dB.
   * - R2
     - Miller Cgd1 through the cascode node (110 to 150 fF) was left out of Ctot and the
       cascode node was left out of the gain, which gave 10.8 dB at ss_hot.
     - serious
     - Ctot counts 1.86 Cgd1 and the gate wire, the gain carries a loss factor near 0.8, Rp
       rises to 150 ohm, and M1 and M2 share diffusion.
     - The gain and function rows at every corner, and the model_gain row, whose model
       carries the measured gate shunt and cascode ratio (0.974 to 0.989) and reads within
       0.09 dB of the transistors.
   * - R3
     - A core device of 1 um² at L 0.15 um gives sigma(gm1) of 7 to 13 %, a 20-sample gain
       range of 1.5 to 2.6 dB, and fails the 3 dB spread.
     - serious
     - The constant-gm core uses L of at least 0.5 um and at least 15 um² per device, and a
       PMOS mirror feeds the replica MR, a 1/16 slice of M1 (1/12 in the first build).
     - gain_mismatch (20 samples, 19.10 to 19.67 dB on the extracted core) and the
       gain_spread_db goal (0.99 dB over corners and mismatch), from ``signoff run
       signoff/ilmatch.toml``.
   * - R4
     - A model current of g1 v + g3 v³ alone misses second-order mixing through Ls and the
       follower's clipping, so the model IIP3 reads 2 to 9 dB optimistic.
     - serious
     - g1, g2 and g3 from M1's sweep with M1's model current through Ls, and the follower's
       own cubic term and current limit.
     - The iip3 and model_gain rows at every corner, and ``make linearity``, whose
       transistor two-tone runs read within 0.5 dB of the model at tt, ss_cold and ff_cold.
       The follower sets the IIP3, and its MSF Cgs between drn and out had to be modelled as
       such (design notes, failures).
   * - R5
     - A 50 ohm S-parameter port on out asks the follower for 17 mA, and a dead bias makes a
       passive two-port that passes mu of at least 1.
     - serious
     - Bench-side DC blocks on both ports. Every amplifier bench checks I(M1) and I(MSF) and
       prints a failing figure outside 0.5 to 2 times their design values.
     - The stability row, the guard tests in ``tests/test_measure.py``, and the planted
       start-up fault, which fails function_tt.
   * - R6
     - A start-up that never fires reads 0 % (the bias at 12 us equals the bias at 40 us),
       and so does a start-up branch left on.
     - moderate
     - The figure is the worst of the settling error, the reference current against its
       design window, and the start-up current against 1 % of the reference. A dead bias
       prints 100.
     - The startup row, the start-up tests in ``tests/test_measure.py``, and the planted
       start-up fault.
   * - R7
     - At Qin 1.5 the gate sees 0.30 V at -10 dBm, while M1's IP3 falls to 0.27 V at -40 C,
       and a follower at 0.5 mA clips near 0.18 V.
     - moderate
     - Qin is capped at 1.2, M1's IP3 is budgeted at -40 C, and MSF carries at least 0.7 mA at
       ss_cold.
     - The iip3 and iip3_margin rows at every corner: -8.06 dBm on the model at ss_cold and
       -8.43 dBm at ss_hot, the worst corner (``signoff run signoff/ilmatch.toml``), and
       -8.17 dBm from the transistors' two-tone at ss_cold (``make linearity``, extracted).
       MSF carries 0.94 mA at ss_cold (``make operating``, schematic), above the 0.7 mA of
       the fix.
   * - R8
     - RS and the MIM move together, so wT falls to 0.77 times at ss_hot and rises to 1.34
       times at ff_cold, and the old detuning rule allowed -7 dB of S11.
     - moderate
     - Qin is 1.2, Re(Zin) is budgeted at 41 to 63 ohm and the detuning rule is 1/(6 Qin).
     - The s11 row at every corner (-16.8 dB worst, ss_cold, on the extracted core, from
       ``signoff run signoff/ilmatch.toml``), and ``make crossings`` (-16.6 dB worst at the
       four crossings, extracted core, on this build).
   * - R9
     - A function bench that runs a 12 us ramp at a picosecond step takes 5 to 10 minutes per
       corner.
     - moderate
     - A 1 us ramp, a coarse step until the tone starts at 3 us, and a 25 ns tone.
     - CI's printed wall time. The function bench takes about a second per corner.
   * - R10
     - M1's gate resistance is in no budget. The models have rgatemod 0 and extraction adds no
       resistance inside a gate. 12 ohm from 5 um fingers contacted at one end would raise NF at
       ss_hot from the plan's 4.1 dB to about 4.7 dB, and every row would still pass.
     - serious
     - 5 um fingers contacted at both ends, and their resistance (4.4 ohm) in the core
       netlist, in both the noise and the match. The extracted simulation must keep it.
     - The nf and s11 rows. In the first build NF at ss_hot read 3.47 dB without RG,
       3.82 dB with 4.4 ohm and 4.38 dB with 12 ohm (design notes). The fingers are now 96 of
       2.5 um contacted at both ends, 1.72 ohm, which sits on the board in series at rfin, and
       the extracted core reads 3.42 dB at ss_hot (``signoff run signoff/ilmatch.toml``).
   * - R11
     - A model with noise from the coils and M1's drain alone reads about 1 dB optimistic
       (F 1.74 against 2.25 at tt), and no row compares its noise figure.
     - moderate
     - The model carries noise sources for RB, M2, RQ, MSF and MSK with coefficients from the
       block runs, and its bench compares its noise figure with the transistors' against a
       stated difference.
     - The model_nf row of our own (at most 0.5 dB) at every corner, 0.28 dB at worst
       (ss_hot). Each group's density comes from a .noise run of the core with its nodes
       held.
   * - R12
     - With the first bias the five corners spanned 16.56 to 19.86 dB, wider than the same
       circuit with an ideal fixed current into MR (17.40 to 19.96 dB). gm1 ran from 21.4 to
       45.5 mS because the long, strongly inverted core set a current that M1, short and in
       moderate inversion, turned into gm as about I^0.8.
     - serious
     - The core runs at MR's gm/Id (MB1 and MB2 W 35 L 2, K 4, RS one resistor unit), chosen
       from five-corner runs of gm1 times RS.
     - The gm1_rs row at every corner, the gain_spread_db goal, and ``make fixed-current``,
       whose table is kept in the design notes.
   * - R13
     - A vcas stack of MR and an M2 slice needs two Vgs with body bias plus the PMOS leg, and
       lost 27 % of its current at ss_cold (41 % at ss with low passives).
     - serious
     - MR is not in a stack. It sits under one cascode finger MRC whose gate is vcas, so MR's
       drain follows M1's, and vcas comes from its own leg, one M2 finger over ten resistor
       units. That leg needs one Vgs and 10 I RS (about 0.6 V) below vcas.
     - The ac and function rows at ss_cold, ``make crossings`` and ``make operating`` (MPC's
       Vsd and the drains of M1 and MR at every corner).
   * - R14
     - With a moderate-inversion core (vgn 0.62 to 0.72 V) the first detector, MSD of W/L 1,
       could not hold su low, and MSU drew 9 to 23 uA from vgp.
     - serious
     - MSD is W 20 L 1.
     - The startup row, whose figure fails when su stays above 0.2 V at 40 us, at every
       corner and at the crossings, and the planted start-up fault.
   * - R15
     - Matching a long core to a short replica by gm/Id drifts at ff_cold (+8 % in a stand-in
       core), about 2 % of it with the supply.
     - moderate
     - The core's size was chosen from five-corner runs, the PMOS mirror is L 2, and MR's
       drain follows M1's through MRC.
     - The gm1_rs row at every corner, ``make crossings``.
   * - R16
     - 48 gate pairs over uncontacted shared islands extract as 96 single-finger devices with
       48 inner nets, which netgen does not merge in series, so LVS fails.
     - serious
     - M1 and M2 are two devices, and the cascode node between them is contacted and strapped
       in metal.
     - LVS of the drawn core in ``signoff/ilmatch_core.toml``, and the planted layout fault
       that leaves the strap out.
   * - R17
     - The plan wrote the passive residue as RS^(1-a)/Ctot and 1.4 dB. The gain goes as
       RS^-(1-a)/Ctot, and the match compresses it to about omega_T^0.65.
     - minor
     - The plan's text and the spread split are corrected.
     - The gain_spread_db goal.
   * - R18
     - vcasd from a second diode leg differs from vcas by about 5.5 mV (sigma), which moves
       MD's share by about 6 % and the step by 0.27 dB per sigma, so the 5.5 to 6.5 dB step
       fails on most of 20 mismatch samples. MD in HL also halves M2's output resistance at
       drn, which adds 0.5 to 0.8 dB to the step.
     - serious
     - vcasd is vcas through a res_high_po filter that carries no DC current, with a MIM on
       vcasd, and MD's width is trimmed so that the step is centred at 6.0 dB.
     - The gain_step row at every corner and gain_step_mismatch over the 20 samples, and the
       planted fault that draws MD at half its fingers.
   * - R19
     - A switch stage supplied from vcasd and driven by hl puts vcasd on gmd when hl is 0, so
       HG runs as HL (gain near 12.5 dB, NF 7 to 7.5 dB at ss_hot) with a step of 0 dB.
     - serious
     - An inverter on vdd makes hl_n, which drives the stage supplied from vcasd, and vbst is
       hl through two inverters. gmd has its own MIM to vss.
     - Every row of the specification in HG, and the HG benches, whose figures fail when gmd
       is above 0.1 V.
   * - R20
     - The operating-point guard holds the core's supply pin to 0.5 to 2 times its HG design
       current, and in HL MD's current and the boost flow in the same pin (about 2.6 times at
       tt, 3.7 times at ff_hot), so every HL figure would fail, or HL would go unguarded.
     - serious
     - Each mode is held to its own design currents, taken from the HL run.
     - The guard's tests, with good, dead and half-started cases in each mode, and the HL rows.
   * - R21
     - A dwell that holds HL for 16 cycles and then leaves it on the next low request lets a
       request toggling every cycle step the gain by 6 dB for 62.5 ns every 1.06 us, and each
       re-entry dips vcasd.
     - serious
     - HL is entered at once and left only after the request has been low for 16 consecutive
       cycles, and HG is then held for at least 8 cycles.
     - The logic bench (`benches/logic.py`), whose self-checking testbench drives requests
       toggling every cycle and every 17 cycles and one-cycle pulses, and checks every cycle
       against a reference of the rules (row logic_bench). The planted fault
       `tests/faults/dwell_one_sided.patch` leaves HL on the first low request once HL has
       lasted 16 cycles, and logic_bench catches it (19713 failed checks).
   * - R22
     - lna_ctrl clocks at 16 MHz while the amplifier receives, and its harmonics 150 to 155 fall
       at 2.400 to 2.480 GHz. About 20 uA a harmonic through a shared ground pin of about 1 nH
       puts about 0.3 mV on the core's vss, about -75 dBm referred to the input, 30 dB over a
       2 MHz channel's noise floor. Every bench has an ideal ground, so none would show it.
     - serious
     - lna_ctrl sits in a deep n-well with a ground of its own (vssd), on the far side of the
       core from rfin, with its clock nets away from drn and out. A spur record of the
       extracted macro puts 1 nH and 0.5 ohm in each supply and ground pin, against a budget
       of -110 dBm referred to the input.
     - Not covered yet. It comes with the macro, whose LVS keeps vssd apart from vss and whose
       spur record measures the spurs. Today lna_ctrl and the core are separate blocks, and no
       run here has a ground with inductance.
   * - R23
     - From the schematic's F - 1 of 1.254 at ss_hot, RG at 2 ohm and an extraction share of
       0.08 still give 3.55 dB. Raising M1's current alone moves gm1·RS out of its window at
       four corners and takes 0.6 to 1.1 dB off the follower-limited HG IIP3 at ss_cold.
     - serious
     - The target is 3.5 dB at every corner. RG falls to 1.72 ohm with 96 fingers of 2.5 um,
       gm1 rises 12.7 % through RS (two thirds of a unit) with the core's devices at L 0.5, so
       the whole bias scales and gm1·RS holds, the follower's sink is trimmed with it, and HG power is held to 8.5 mW at tt.
     - The nf_margin row of our own (at most 3.5 dB, every corner: 3.42 dB at ss_hot), the
       gm1_rs window centred on the new tt figure (0.954 to 1.008 of it over the corners),
       iip3_margin (-8.43 dBm at ss_hot, the worst corner) and power (8.17 mW), all from
       ``signoff run signoff/ilmatch.toml``. ``make noise-budget`` gives each device's share
       before and after, and the design notes give each net's share of the extraction.
   * - R24
     - With the 64-cycle start-up hold rerun after each rise of en, hl stays 0 for about 4.2 us
       of every receive slot although the bias settles in 2 us. A -15 dBm blocker then
       compresses the start of every slot, and ready also waits 4.2 us.
     - serious
     - After each rise of en, hl and ready wait 32 cycles (2 us, the wake budget). The 64
       cycles after the release of reset stay, and the later of the two holds.
     - The logic bench's wake cases, where hl rises exactly 32 cycles after en, and the planted
       fault ``tests/faults/wake_hold_once.patch`` (the hold run only once after reset), which
       logic_bench catches. The wake bench shows the gain within 0.009 dB of settled 2 us
       after en rises at every corner (wake_settle), after 50 us and after 1 us off.
   * - R25
     - With en low and the clock running, the 28 flops and the clock tree of lna_ctrl take about
       1.1 pJ a cycle, about 18 uW or 10 uA on vdig, against the 1 uA of the core's off state.
     - moderate
     - The counters and mode flops run on a clock gated by the kit's dlclkp, open only while a
       count runs or an input differs from the state. A row of our own holds vdig's current
       with en low and the clock running to 2 uA at tt.
     - Not covered yet. It comes with the macro, whose extracted netlist that row will judge.
       Today lna_ctrl's clock is not gated, and the core's own off current (off_current, at
       most 0.06 uA over the corners) leaves vdig out.
   * - R26
     - Above a mode's input P1dB the swing at drn can take M2's drain-source voltage past
       1.95 V, and the documents bounded no input.
     - moderate
     - The operating conditions bound the input at that point.
     - Not covered, no bench reads the device voltages.
