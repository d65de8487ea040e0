# ilmatch

ilmatch is a 2.44 GHz low-noise amplifier for the receiver of a SKY130 wireless microcontroller.
It is an inductively degenerated common-source cascode. Its input device M1 is biased by a
constant-gm beta multiplier referenced to the PDK's res_high_po, so gm1, and with it the input
resistance wT·Ls, is held as the transistors move with process, supply and temperature. The
core runs at the gm/Id of M1's replica, so the constant gm·RS that the loop sets passes to M1.
The tank resistor RQ is built of the same res_high_po unit as the bias resistor RS, so gm1·Rp
tracks RQ/RS. The gate, source and load coils are lumped models with Q = 10 outside the core,
and a source follower drives the mixer's 150 fF input. The supply is 1.71 to 1.89 V, from -40
to 85 C, on 1.8 V devices only. The amplifier is on while its pin `en` is high, and draws
only leakage while it is low.

It has two modes, chosen by the pin `hl`, driven at the levels of the digital rail. High gain (HG, hl = 0)
is the mode in which every row of the specification is judged. High linearity (HL, hl = 1) is
for strong blockers up to its input 1 dB compression point: a dump cascode MD takes about half
of M1's signal current to vdd, so the gain steps down by 6 dB after M1 while the match and gm1
stay put, and a second sink boosts the follower's current. The step is a ratio of device
widths, so it holds over the corners.

An integrator places `ilmatch_core` with its three coils and the control block `lna_ctrl`
(`rtl/lna_ctrl.sv`) on the radio's 16 MHz clock and digital rail. The radio raises `hl_req`
for HL and lowers it for HG at any time, and `lna_ctrl` drives `hl` through its output
buffer. It holds HG through the bias start-up after reset, keeps HL until the request has been
low for 1 us, and raises `ready` once the gain has settled. The radio lowers `rx_en` between
receive slots, and `lna_ctrl` then lowers `en`, `hl` and `ready` together. After each rise of
`en`, `hl` and `ready` wait 2 us for the amplifier to wake.

## Block diagram

```
 50 ohm    Lg 8.0 nH   RG 1.72  +--------------------------- ilmatch_core ----------------------------+
 source ---- coil ---------------| rfin --Cdc--+--------> M1 --+--> M2 (vcas) ----------+---- drn --|-- Ld 3.4 nH -- vdd
                                |             |         |     +--> MD (gmd) --> vdd    |           |
                                |   RB from vbn          +----------------------- src --|-- Ls 0.7 nH -- vss
                                |   vcasd filter from vcas                       Ct, RQ             |
                                |   lna_bias: beta multiplier, start-up, MR, vcas leg, MKR          |
                                |   lna_mode: hl_n, vbst, gmd = vcasd in HL, vss in HG  <---- hl ---|-- hl <--+
                                |   en_n: bias, start-up and sinks held off while en is 0 <-- en ---|-- en <--+-- lna_ctrl <-- clk, rst_n, rx_en, hl_req (radio)
                                |   lna_follower: MSF gate on drn, MSK, boost MSK2/MNW ------ out --|--> mixer, 150 fF
                                +-------------------------------------------------------------------+
```

| Cell | Contents | Ports |
|---|---|---|
| `lna_input` | M1 (96 x 2.5 um, L 0.15 um), cascode M2 (48 x 5 um), dump cascode MD (46 x 5 um) from the cascode node to vdd, Cex from gate to source | g src drn vcas gmd vdd vss |
| `lna_gbias` | Cdc in series with the gate, RB (10 resistor units) from vbn, Cbn on vbn, Ccas on vcas, the vcasd filter (5 resistor units from vcas, Ccd on vcasd) | rfin g vbn vcas vcasd vss |
| `lna_bias` | constant-gm core MB1 and 4 x MB2 (W 35 L 0.5) with RS (one resistor unit beside two in series), PMOS mirror, replica MR (1/16 of M1) under its cascode finger MRC, vcas leg (one M2 finger over 9 resistor units), sink reference MKR, start-up branch, the power-down switches MEGP, MEGN, MEBN and MESU | vbn vcas vbsk vdd vss en en_n |
| `lna_tank` | Ct MIM, RQ of 7 res_high_po units in parallel | drn vdd vss |
| `lna_follower` | MSF (36 x 5 um), the long-channel sink MSK (22 x 1 um), the boost sink MSK2 (13 x 1 um) under its switch MNW, Cbsk on vbsk, the power-down switch MEBK on vbsk | drn out vbsk vbst vdd vss en_n |
| `lna_mode` | inverters on vdd for hl_n and vbst, MD's gate switch supplied from vcasd and driven by hl_n, Cgmd on gmd, en's inverter (en_n) | hl gmd vbst vcasd vdd vss en en_n |
| `ilmatch_core` | the six cells, kit devices only | vdd vss rfin src drn out hl en |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V, and the top of Ld |
| vss | ground | substrate and the bottom of Ls |
| rfin | input | from Lg and the 50 ohm source |
| src | analog | M1's source, Ls to vss |
| drn | analog | the cascode's drain, Ld to vdd |
| out | output | the mixer's input, 150 fF |
| hl | input | mode, 1 for HL, driven by `lna_ctrl`'s output buffer at the digital rail (1.71 to 1.89 V) |
| en | input | enable, 1 on and 0 off, at the digital rail like hl |

`lna_ctrl`, the control block between the radio and `hl`:

| Port | Direction | Function |
|---|---|---|
| clk | in | the radio's 16 MHz clock |
| rst_n | in | reset, asserted low asynchronously, released through two flops |
| rx_en | in | receive enable from the radio, asynchronous |
| hl_req | in | HL request from the radio, asynchronous |
| hl | out | to the core's hl pin |
| en | out | to the core's en pin, 1 with the amplifier on |
| ready | out | 1 once the gain has settled after reset, a wake or a change of hl |

The datasheet, with the electrical table over the corners and the main curves, is
[doc/datasheet.md](doc/datasheet.md).

The leaf cells are xschem schematics in `cells/`. The core (`spice/ilmatch_core.spice`) and the
coils (`spice/coils.spice`) are hand-written SPICE, and the benches are plain ngspice decks in
`benches/`, whose figures are computed from their tables by `benches/measure.py`. The bias
loop's bench (`benches/loop.py`) cuts the loop at the gates of MB2 in the netlist that signoff
supplies and reduces two injection runs to the loop gain. The Verilog-A model
(`model/ilmatch.va`) is fitted at each corner by its own bench (`benches/model.py`) from block
runs of the same netlist, and compared with the transistors' gain and noise figure.

## Results

All figures are from the run `signoff run signoff/ilmatch.toml` made by `.ci/run` on a clean
clone. They are from the extracted core (capacitance only, with M1's gate resistance on the
board), except the rows marked model, which come from the Verilog-A model fitted to block runs
of the extracted core at each corner. Worst means the worst of the five corners. Mismatch is
20 fixed-seed samples at tt on the ac bench. The rows of the specification are judged in HG.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| function_tt, transient gain from power-up | at least 11 dB | 19.34 dB | | met |
| function, every corner | at least 11 dB | 19.34 dB | 18.62 dB (ss_cold) | met |
| gain at 2.44 GHz | at least 11 dB | 19.36 dB | 18.68 dB (ss_cold) | met |
| gain over mismatch | at least 11 dB | | 19.10 dB (sample 20) | met |
| gain spread over corners and mismatch | at most 3 dB | | 0.99 dB | met |
| S11, 2.40 to 2.48 GHz | at most -10 dB | -21.3 dB | -16.8 dB (ss_cold) | met |
| noise figure at 2.44 GHz | at most 4.5 dB | 2.60 dB | 3.42 dB (ss_hot) | met |
| bias settling 2 us after a 10 us ramp | at most 5 % | under 0.001 % | under 0.001 % | met |
| stability, least mu from 0.1 to 20 GHz | at least 1 | 1.32 | 1.23 (ss_hot) | met |
| power at typical | at most 10 mW | 8.17 mW | | met |
| IIP3, two tones (model) | at least -10 dBm | -6.00 dBm | -8.43 dBm (ss_hot) | met |
| model gain against transistors (model and extracted) | at most 1 dB | 0.08 dB | 0.08 dB (tt) | met |

## Modes

The amplifier's benches drive hl from a source with the output resistance of a small logic
gate and 100 ps edges. `lna_ctrl` is judged on its own: its self-checking testbench around a
model of the amplifier's gain and its reset test in Icarus (`logic` bench: 102,291 checks, no
failure, no unknown output), and the stock OpenROAD flow on sky130hd (`flow` bench: setup
slack 42.34 ns slow and 43.25 ns fast, hold slack 0.624 and 0.118 ns, no routing violation,
106 cells, the same from run to run). These figures are from `signoff sim
signoff/ilmatch.toml logic` and `flow`. The mode bench runs the whole circuit with `lna_ctrl`
in Icarus (d_cosim), its hl and en through the PDK's buf_2 on the digital rail vdig, at every
corner: HL gain 12.67 dB at worst (ff_hot), settling 0.027 dB at worst (ss_cold), ready high
only with the gain settled (mode_ready), and en following rx_en (mode_en), from `signoff run
signoff/ilmatch.toml` on the extracted core. The datasheet gives the block's timing.

Rows of our own judge HL, and one holds HG's IIP3 with margin, in the same run:

| Figure | Row | Limit | HG, tt | HG, worst | HL, tt | HL, worst |
|---|---|---|---|---|---|---|
| gain at 2.44 GHz | gain_hl | at least 11 dB | 19.36 dB | 18.68 dB (ss_cold) | 13.26 dB | 12.67 dB (ff_hot) |
| gain step, HG minus HL | gain_step | 5.5 to 6.5 dB | | | 6.10 dB | 5.78 (ss_hot) to 6.45 dB (ff_cold) |
| gain step over mismatch | gain_step_mismatch | 5.5 to 6.5 dB | | | | 6.00 to 6.24 dB |
| S11, 2.40 to 2.48 GHz | s11_hl | at most -10 dB | -21.3 dB | -16.8 dB (ss_cold) | -20.9 dB | -16.4 dB (ff_cold) |
| noise figure | nf_hl | at most 8 dB | 2.60 dB | 3.42 dB (ss_hot) | 4.70 dB | 5.91 dB (ss_hot) |
| stability, least mu | mu_hl | at least 1 | 1.32 | 1.23 (ss_hot) | 1.42 | 1.35 (ss_hot) |
| power at tt | power_hl | at most 10 mW | 8.17 mW | | 9.57 mW | |
| transient gain, mode bench with lna_ctrl | function_hl | at least 11 dB | | | 13.25 dB | 12.67 dB (ff_hot) |
| gain 0.5 us after hl changes, against settled | mode_settle | at most 0.5 dB | | | 0.007 dB | 0.027 dB (ss_cold) |
| IIP3, two tones (model) | iip3_margin, iip3_hl | at least -8.5 dBm, at least -5 dBm | -6.00 dBm | -8.43 dBm (ss_hot) | -2.40 dBm | -3.59 dBm (ff_cold) |
| model gain against transistors | model_gain_hl | at most 1 dB | 0.08 dB | 0.08 dB (tt) | 0.19 dB | 0.20 dB (ss_cold) |
| model NF against transistors | model_nf, model_nf_hl | at most 0.5 dB | 0.18 dB | 0.24 dB (ss_hot) | 0.20 dB | 0.24 dB (ss_hot) |

The HL goal of -3 dBm on the model's IIP3 (a stretch row, printed, gating nothing) is missed
at ff_cold only (-3.59 dBm). The transistors' own two-tone in HL (extracted; `make linearity`
at tt and ss_cold, and one `signoff sim benches/records.toml two_tone_hl --corner ff_cold`
run) reads -2.16 dBm at tt, -0.85 dBm at ss_cold and -3.76 dBm at ff_cold, so the miss at
ff_cold is the amplifier's and not only the model's. In HG the transistors read -5.81, -8.17
and -4.65 dBm at tt, ss_cold and ff_cold, within 0.2 dB of the model.

Other rows of our own in the same run:

| Row | Limit | tt | Range over the corners |
|---|---|---|---|
| gm1 times RS | 0.95 to 1.05 times tt (31.80 to 35.15) | 33.48 | 31.94 (ss_cold) to 33.74 (ff_cold) |
| noise figure (nf_margin) | at most 3.5 dB | 2.60 dB | 1.85 (ff_cold) to 3.42 dB (ss_hot) |
| bias loop, return ratio at DC | at most 0.8 | 0.484 | 0.478 to 0.488 |
| bias loop, peak return ratio | at most 0.9 | 0.484 | 0.478 to 0.488 |
| bias loop, phase margin | at least 45 degrees | 180 (never reaches 1) | 180 |
| gain 2 us after en rises, against settled (wake_settle) | at most 0.5 dB | 0.004 dB | 0.003 to 0.008 dB (ff_cold) |
| M1's current 2 us after en rises (wake_bias) | at most 5 % | 0.10 % | 0.06 to 0.15 % (ff_cold) |
| supply current with en low (off_current) | at most 1 uA | 1.3 nA | 0.7 nA to 58.9 nA (ff_hot) |

`signoff run signoff/ilmatch_core.toml` holds the drawn core to zero DRC errors in KLayout and
Magic, an LVS match and the gain of the extracted core at every corner (gain_drawn, the same
figures as the gain row above). Both configurations end SIGNOFF PASS.

![Gain and S11 of both modes at the five corners](doc/ac_corners.png)

The plot is made by `doc/plot_ac.py` (`make plots`) from the ac tables of that run.

Stretch rows: S11 at most -15 dB is met at every corner (-16.8 dB worst, ss_cold), and NF at
most 3.5 dB is met at every corner (3.42 dB worst, ss_hot). The gain stays above the 14 dB top
of the spread goal at every corner, which the spread row allows. Every open item is listed in
`signoff/pending`, which CI prints.
The runs kept outside CI (the crossings, the operating points, the comparison with a fixed
bias current and the linearity sweeps, `make records`) are in `doc/design_notes.md`.

## Layout

The core is drawn by `layout/ilmatch_core.tcl`, which places the PDK's own Magic device
generators and wires them with plain boxes (`make layout` writes
`build/layout/ilmatch_core.gds`). `signoff/ilmatch_core.toml` checks it for DRC in KLayout and
Magic, for LVS against the leaves and the core netlist, and simulates the extracted core on the
ac bench.

![Layout of ilmatch_core](doc/layout.png)

- M1 is two rows of 48 fingers of 2.5 um, one over the other, and M2 is 48 fingers of 5 um
  beside it. Every gate finger is contacted at both ends, and the two rows of M1 share one
  gate bar between them, which carries no metal2. MD's 46 fingers are interleaved with M2's in one row, M2 12, MD 23, M2 24, MD 23
  and M2 12, so both centroids fall in the middle. The cascode node is one metal2 strap
  because netgen does not merge transistors in series, and its strips carry metal1 only under
  the strap, which keeps the node at 227 fF with MD against a budget of 260 fF.
- MR is six of M1's fingers, three in each row, at the edge of M1's array, inside M1's guard
  ring. MRC is
  stacked above it in a ring of its own, with MCAS, the finger that sets vcas, beside it. nrd
  between MR and MRC is one contacted net, for the same reason as the cascode node.
- MB1 sits between two MB2 units on each side, so the core is common-centroid along its row.
  The seven PMOS mirror units share one n-well and its n-tap ring, tied to vdd. MP1 and MP2 are
  neighbours in the middle of the upper row, between MPC and MPK, and MPR1 to MPR3 fill the
  lower row.
- vss is the one substrate net. Each group of NMOS devices has its own p-tap ring, and every
  ring is tied to vss.
- M1's gate resistance, which neither the models nor the extraction give, is computed from
  the drawn fingers (1.72 ohm) and sits on the board in series at rfin
  (`benches/board.spice`).
- The resistor array holds every res_high_po unit in one orientation: RS sits in the tank row
  with the seven RQ units placed so that their centroid falls on its single unit, and the two
  units in series beside it at the end of the row. RB and RCAS share a second row, with a
  dummy between them and at the row ends.
- lna_mode sits at the right-hand edge, with the gmd switch's pfet in an n-well of its own on
  vcasd, and Cgmd beside it. The vcasd filter's five units continue the resistor row beside
  RCAS. MSK2 and MNW sit under MSK in a ring of their own, and Ccd and Cbsk in a row of MIMs
  under the bias.
- The power-down switches and en's inverter sit in one row under the bias mirror, the PMOS
  switch and the inverter's pfet in an n-well joined to the mirror's, and en enters at the
  right-hand edge in metal4 beside hl.
- The MIM arrays and the resistor array form one subcell, `ilmatch_passives`, placed above the
  transistors. Each of its nets ends on a labelled stub, and a channel of metal4 tracks
  between the two bands takes the nets to their stubs. src reaches Cex between Cex and Ccas,
  so it crosses over in metal5.

The core measures 158 x 139.4 um. `signoff run signoff/ilmatch_core.toml` finds no DRC
violation in either tool, matches the core's 81 kit devices (56 once netgen merges parallel
devices) and its 8 ports in LVS, and catches the planted
fault (the cascode strap left out) in LVS. The ac bench on the extracted core meets gain_drawn
at every corner. The extracted capacitances, and the coils set on the extracted core, are in
the design notes, under "Drawn core" and "Drawn core with the modes".

The picture is drawn from the GDS by `doc/plot_layout.py` (`make layout-plot`).

## Commands

The main job, the whole circuit at the typical corner from power-up with a 2.44 GHz tone:

    make function

The tests, pytest on the measurement code and then `signoff run` on each configuration in
`signoff/`:

    make test

The layout, its picture and the datasheet's plots (these need the tables of a finished signoff
run, and the linearity plot the records of `make linearity`):

    make layout layout-plot plots

The runs kept outside CI, each writing what signoff printed into `build/records/`: the
crossings of the specification's ranges on the extracted core (every bench runs both modes),
the device operating points on the schematic, the ac bench against an ideal fixed bias
current, and the model's two-tone and compression sweeps in both modes at every corner beside
the transistors' two-tone in HG at tt, ss_cold and ff_cold and their compression in HG and
two-tone and compression in HL at tt and ss_cold. A record target runs all of its runs, then
fails if any of them failed:

    make crossings operating fixed-current linearity

CI runs `.ci/run`, which installs pytest and matplotlib in a virtual environment under
`build/`, runs `make function` on the clean tree first, then builds the netlists, the model
and the layout, and calls `make test`.

## Tools

- `signoff`, the sign-off command of this machine, which simulates every bench at the five
  corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45, xschem, Magic, KLayout, OpenVAF (for the Verilog-A model) and the sky130A PDK
  under `$PDK_ROOT`.
- Icarus Verilog (`iverilog -g2012`) for the logic bench, Yosys with `read_slang`, OpenROAD
  and OpenSTA, and the OpenROAD flow scripts under `$FLOW_HOME` (`make flow` runs the flow
  into `build/flow`, and `make flow-plot` draws `doc/lna_ctrl.png`).
- Python 3 with NumPy, pytest for the tests, and the klayout module of `$PYTHON_EXE` for the
  layout picture.
