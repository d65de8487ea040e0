# ilmatch design notes

## First-cut sizing at tt

This section and the next describe the first build, before the bias was reworked and the core
was drawn. We sized from the three expressions of the specification with f0 = 2.44 GHz
(w0 = 1.533e10 rad/s) and Rs = 50 ohm, then set the coils by simulation of the ac bench at tt.
Every figure in these notes is from the schematic, except under "Drawn core". Bench figures
are from `signoff run signoff/ilmatch.toml` unless a `signoff sim` run is named beside them.

- **Input network.** An AC run of M1 alone (46 x 5 um at 1.5 mA, drain at 1.0 V), scaled to
  48 fingers, gives Cgs = 182 fF and Cgd = 102 fF. With Cex of 167 fF (9 x 9 um MIM) and 15 fF of gate wire,
  Ctot = Cgs + Cex + 1.86·Cgd + Cwire = 554 fF, so Qin = 1/(2·Rs·w0·Ctot) = 1.18.
- **Match.** Re(Zin) = wT·Ls + R_Lg + R_Ls = 50 ohm. With gm1 = 28 mS, wT = gm1/Ctot =
  5.0e10 rad/s. Lg of 9.3 nH loses w0·Lg/Q = 14.3 ohm, Ls loses 1.1 ohm, so wT·Ls = 35 ohm and
  Ls = 0.70 nH. Lg + Ls resonates Ctot in series with Cdc (3.25 pF) near f0. The ac bench
  gives Re(Zin) = 52.4 ohm and X = 1.2 ohm at 2.44 GHz.
- **Noise.** F = 1 + (RG + Rl)/RS + gamma·gd0·RS·(w0/wT)². RG is 4.4 ohm (R10 in the review
  table) and Rl = R_Lg + R_Ls = 15.4 ohm, so the first term alone is 0.40 of excess noise
  factor. The noise bench gives NF = 2.88 dB at tt.
- **Gain.** G = 2·gm1·Qin·Rp·Asf·k. RQ is 7 units of res_high_po (W 1.41 um, L 5 um) in
  parallel, 204 ohm. Ld of 3.7 nH has a parallel loss of Q·w0·Ld = 567 ohm, so Rp = 150 ohm
  and RQ carries 73 % of the tank conductance. Ct (20 x 21 um) tunes Ld with the follower's
  100 fF and the drain wire. With Asf = 0.84 the ac bench gives 18.7 dB at tt.
- **Bias.** RS is two resistor units in series (2.86 kohm). The core carries 51 uA per branch
  with 147 mV across RS, MR carries 154 uA, and M1 carries 1.97 mA at tt. The follower sink
  carries 0.99 mA, and the whole amplifier takes 6.0 mW.

## Noise at ss_hot

In the first build `signoff sim signoff/ilmatch.toml noise --corner ss_hot` gave NF = 3.82 dB against the
4.5 dB row. The same run with RG shorted gave 3.47 dB, and with RG = 12 ohm (fingers
contacted at one end) 4.38 dB.

## Constant-gm bias, second design

The beta multiplier holds gm(MB1)·RS. That constant passes to M1 only if MB1 and M1's replica
MR run at the same gm/Id, and only if MR sees M1's drain voltage. The first build broke both
rules, so gm1 followed the core current and the bias widened the gain spread.

- **Core.** MB1 and the four MB2 units are W 35 L 2 (7 fingers of 5 um, 70 um² each), K = 4,
  and RS is one unit of the RQ resistor (1.43 kohm at tt, 69 mV across it). At tt MB1 carries
  48.3 uA and runs near MR's gm/Id. The size was chosen from five-corner runs of gm1 times RS
  in scratch decks that load signoff's header and `.spiceinit` (not kept). Core widths from
  20 to 60 um at L 0.5, 1 and 2 um, and K of 2, 4 and 8, all left about ±5 % of spread. L 2
  with W 35 to 40 had the narrowest span once the drain voltages below were fixed.
- **Replica.** MR is three of M1's fingers, so M1 runs at 16 times MR. It sits under MRC,
  three of M2's fingers whose gate is vcas, and MR's gate is on MRC's drain (vbn). MR's drain
  then sits where M1's does, because both hang below a cascode finger at the same current
  density. MR's leg needs only MR's Vgs below the PMOS mirror.
- **Cascode bias.** vcas comes from its own leg: one M2 finger (MCAS) as a diode over RCAS, ten
  units of the RS resistor in series, fed by one PMOS unit. M1's drain therefore sits near
  10 I·RS (0.52 to 0.72 V over the corners), with the body effect of M2 matched by MCAS. At
  1.71 V the PMOS unit of this leg has 0.19 to 0.32 V across it and gives some of its current
  away, which moves M1's drain by up to 90 mV between 1.71 and 1.89 V.
- **PMOS mirror.** Seven units of W 40 L 2 (8 fingers of 5 um). L 4 at twice the width moved
  gm1 times RS by under 0.3 % at every corner, so L 2 was kept for its area. An lvt mirror was
  worse (+6.8 % at ff_cold), because it left MB2's drain far above MB1's.
- **Start-up.** MSD is W 20 L 1 (R14). Once the core runs MSU passes under 3 pA at every
  corner and crossing (`make operating`, `make crossings`, schematic).
- **gm1_rs.** The ac bench prints gm1 times RS. gm1 is taken as the stage uses it: the
  small-signal source current of M1 over its gate-source voltage at 1 MHz. It reads about
  7 % below the model's gm (44.1 against 47.5 at tt, schematic, in the build before the noise
  work), because M1's output conductance acts through the cascode node, and that is the
  transconductance that sets Re(Zin) and the gain. RS comes from a copy of RS on the bench,
  built as RS is. A row of our own holds it within 0.95 to 1.05 times its figure at tt on the
  extracted core (44.56 before the noise work, 33.48 after it with RS at two thirds of a unit;
  see Closing the budget).

Three recorded attempts led to this bias, each judged on gm1 times RS (model gm, schematic,
scratch decks) over the five corners:

| Attempt | gm1·RS against tt | Cause of the spread |
|---|---|---|
| Core W 40 L 2 at MR's gm/Id, MR a plain diode, vcas from an MR finger under an M2 finger (the plan's leg) | 0.950 to 1.051 | the vcas leg starves at ss_cold (vcas 1.647 V on a 1.71 V supply), which puts M1's drain 49 mV under MR's |
| The same vcas leg at half the current density (two fingers each) | 0.943 to 1.053 | M1's drain sits 60 to 75 mV under MR's at every corner |
| MR under MRC, vcas from MCAS over 8 resistor units | 0.965 to 1.037 (1 MHz figure 0.965 to 1.057) | kept, with 10 units and W 35 for the 1 MHz figure |

The chosen bias read 0.968 to 1.047 on the schematic and 0.957 to 1.037 on the extracted
core (`signoff run signoff/ilmatch.toml`, gm1_rs row), before the noise work moved MB to L 0.5
and RS to two thirds of a unit; after it the extracted core reads 0.954 to 1.008.

### Against an ideal fixed current

`make fixed-current` runs the ac bench on the schematic twice at each corner: once as built,
and once with the PMOS mirror replaced by ideal sources that give MR, the vcas leg and MKR
their tt currents (`benches/records/fixed_current.sp`). The ideal sources are a measuring
instrument and no part of the IP. Both columns are from the schematic without wire loads and
with the coils set for the extracted core, which is why S11 reads high at ff_cold here.

| Corner | Gain, constant gm | Gain, fixed current | gm1·RS, constant gm | gm1·RS, fixed current |
|---|---|---|---|---|
| tt | 19.49 dB | 19.57 dB | 33.05 | 33.57 |
| ss_cold | 19.53 dB | 20.84 dB | 31.88 | 40.41 |
| ss_hot | 19.77 dB | 20.14 dB | 33.48 | 35.69 |
| ff_cold | 19.13 dB | 19.06 dB | 32.94 | 32.48 |
| ff_hot | 18.77 dB | 17.75 dB | 32.79 | 27.34 |
| Span | 1.01 dB | 3.09 dB | 0.965 to 1.013 | 0.814 to 1.204 |

These are from `make fixed-current` on the build with RS at two thirds of a unit and MB at
L 0.5; gm1·RS is gm1 times RS as drawn (the ac bench's replica). The table before the noise
work read 1.18 dB against 3.81 dB, and 0.965 to 1.047 against 0.767 to 1.264.

The constant-gm bias now narrows the corner spread to a third of the fixed current's. The first
build's bias had widened it (3.30 dB against 2.56 dB).

### Bias loop

`benches/loop.py` cuts the beta multiplier at the gates of MB2 in the netlist that signoff
supplies (schematic or extracted) and reduces a voltage and a current injection at the cut to
the return ratio T. The loop is positive feedback: T is -0.56 at DC, its magnitude falls
from there and never reaches 1 from 1 Hz to 10 GHz, so no phase margin point exists and the
bench prints 180 degrees. On the extracted core |T| at DC is 0.543 (ss_cold) to 0.574
(ff_hot) and 0.533 to 0.570 at the crossings.

### Crossings

`make crossings` runs every bench once on the extracted core at the four crossings of the
specification's ranges, from 0 V for the start-up, and the device operating points on the
schematic. Every row of the specification holds at each of them.

| Crossing | Gain | S11 | NF | mu | Start-up | Power | gm1·RS against tt |
|---|---|---|---|---|---|---|---|
| ss, low passives, 1.71 V, -40 C | 18.03 dB | -19.5 dB | 2.38 dB | 1.31 | under 0.001 % | 6.05 mW | 0.943 |
| ff, high passives, 1.89 V, -40 C | 18.74 dB | -17.5 dB | 2.44 dB | 1.31 | under 0.001 % | 4.91 mW | 1.035 |
| ss, 1.89 V, 85 C | 18.63 dB | -18.2 dB | 3.75 dB | 1.25 | under 0.001 % | 6.68 mW | 1.062 |
| ff, 1.71 V, -40 C | 18.47 dB | -18.4 dB | 2.14 dB | 1.38 | under 0.001 % | 6.22 mW | 0.992 |

gm1 times RS leaves its ±5 % window at two crossings. At ss with low passives RS is low while
the slow devices need more overdrive, and at ss, 1.89 V and 85 C MRC falls out of saturation
(Vds 84 mV against a Vdsat of 136 mV, because vcas rises to 1.62 V), so MR's drain no longer
follows M1's. Every binding row still holds there, and the item stays in `signoff/pending`.

### Follower

MSF's current and gm at every corner (`make operating`, schematic):

| Corner | I(MSF) | gm(MSF) | gm(MSK) |
|---|---|---|---|
| tt | 0.93 mA | 16.3 mS | 2.42 mS |
| ss_cold | 0.65 mA | 13.9 mS | 2.49 mS |
| ss_hot | 0.89 mA | 13.8 mS | 1.90 mS |
| ff_cold | 0.95 mA | 21.0 mS | 3.14 mS |
| ff_hot | 1.22 mA | 18.0 mS | 2.29 mS |

MSF carries 0.65 mA at ss_cold against the 0.7 mA of the linearity budget, and MSK's gm is up
to 3.1 mS against 2.5 mS. The noise row holds with this follower (3.83 dB at ss_hot,
extracted), and the linearity records under "Verilog-A model" show that the IIP3 row holds too.

## Verilog-A model

The model (`model/ilmatch.va`) is the amplifier with its board: Lg, RG and Ls with their
losses, Cdc, the gate network, M1, the cascode node, the tank with Ld, and the follower into the
mixer's 150 fF. Every voltage in it is a swing about the operating point. The bench
(`benches/model.py`) takes its parameters at each corner from the netlist that signoff
supplies, and never from the whole circuit's gain:

- **Operating point and reference.** The board with the core gives the bias of g, src, drn and
  out, and the transistors' AC gain and noise figure at 2.44 GHz.
- **Block runs.** The core alone, with g brought out as a port and rfin, g, src, drn and out
  each held at its bias through a 10 mohm noiseless probe. M1's current against its gate
  (1 mV steps) gives g1, g2 and g3 from a sixth-order fit over ±0.1 V. MSF's current against
  drn with out held gives its gm and its own square and cubic terms, and the sweep of out gives
  the body effect with MSK's output conductance, and MSK's current where MSF cuts off. A small
  drive at 2.44 GHz on each node in turn gives Cdc, the pad, Cgs, the source-to-gate
  transcapacitance, the gate shunt, the source capacitance, gmb, the cascode ratio, MSF's gate
  capacitance and out's own. The tank (Rp and C) is read with out loaded by the mixer alone.
- **Noise.** Three .noise runs give the short-circuit noise current at g, drn and out, split by
  device: M1 (referred back through the cascode ratio to its own drain), M2, RQ and the rest at
  drn, MSF and MSK with its gate bias at out, and RB with the bias behind it at g. The coils and
  RG are thermal at the corner's temperature in the model itself.

M2 is taken with M1's transconductance (same fingers, same current), and the cascode node's
capacitance is set so that the model gives the measured cascode ratio at 2.44 GHz. Both cubics
are held flat past their turning points, and the total currents of M1 and MSF cut off smoothly at
zero, so a large swing can neither turn a current back nor take it below zero. The model's
compression point comes from these limits, outside the range of the fits, and is printed
without a transistor comparison.

The two-tone run on the model puts tones at 2.43 and 2.45 GHz from -46 to -34 dBm per tone in
3 dB steps and reads the products over two periods of the spacing, after 95 ns. The intercept is
taken with the slopes held at 1 and 3 once the fitted slopes are within 0.15 and 0.3 of them.
The compression sweep is one tone at 2.44 GHz from -36 to 0 dBm.

The model against the transistors at each corner, both on the extracted core (`make
linearity`; the model's figures are those of the model bench, which signoff runs in CI, and the
transistors' two-tone is the bench `two_tone` of `benches/records.toml`, the same tones and
levels on the board with the extracted core, 2 ps steps):

| Corner | Gain error | NF error | IIP3, model | IIP3, transistors | Model minus transistors | P1dB, model |
|---|---|---|---|---|---|---|
| tt | 0.04 dB | 0.21 dB | -6.01 dBm | -6.03 dBm | +0.03 dB | -12.4 dBm |
| ss_cold | 0.05 dB | 0.23 dB | -9.39 dBm | -9.86 dBm | +0.47 dB | -15.5 dBm |
| ss_hot | 0.06 dB | 0.28 dB | -7.62 dBm | not run | | -13.4 dBm |
| ff_cold | 0.09 dB | 0.12 dB | -6.03 dBm | -6.22 dBm | +0.19 dB | -12.8 dBm |
| ff_hot | 0.04 dB | 0.17 dB | -4.11 dBm | not run | | -15.4 dBm |

The model is within 0.5 dB of the transistors' IIP3 where both ran, so it was not mended
further (the bar for mending is 1 dB). It reads high at every one of them, most at ss_cold, and
its noise figure reads 0.1 to 0.3 dB above the transistors'. At -46 dBm per tone the
transistors' IM3 at tt is -107.5 dBm against the model's -107.6 dBm, so the transient's error
is well under the products. The parameters behind these figures, at every corner, are written
by the bench into `parameters.txt` in its run folder and copied to `build/records/linearity`.

| Corner | I(M1) | g1 | g2 | g3 | Sink current | gm(MSF) | MSF square | MSF cube | Cascode ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.32 mA | 31.4 mS | 0.157 A/V² | 0.182 A/V³ | 0.96 mA | 16.1 mS | 0.111 A/V² | 0.301 A/V³ | 0.982 |
| ss_cold | 1.56 mA | 27.3 mS | 0.178 A/V² | 0.291 A/V³ | 0.66 mA | 13.6 mS | 0.117 A/V² | 0.421 A/V³ | 0.974 |
| ss_hot | 2.20 mA | 28.1 mS | 0.137 A/V² | 0.170 A/V³ | 0.92 mA | 13.6 mS | 0.088 A/V² | 0.249 A/V³ | 0.976 |
| ff_cold | 2.48 mA | 38.5 mS | 0.195 A/V² | 0.045 A/V³ | 0.99 mA | 21.1 mS | 0.180 A/V² | 0.541 A/V³ | 0.989 |
| ff_hot | 3.45 mA | 35.4 mS | 0.117 A/V² | -0.001 A/V³ | 1.29 mA | 18.0 mS | 0.101 A/V² | 0.188 A/V³ | 0.986 |

I(M1) here is read in the block run with src held at its bias. With MSF's square and cube set
to zero in a copy of the tt model, the IIP3 rose from -6.0 to +0.5 dBm, and with M1's set to
zero it fell to -6.8 dBm, so the follower sets the IIP3 and M1's own products partly cancel
it.

### Follower sink, settled

MSF carries 0.66 mA at ss_cold (sink current of the block run) against the 0.7 mA of the
budget, and its gm is 13.6 mS against 15 mS. The rows hold with it: IIP3 is -9.39 dBm on the
model and -9.86 dBm on the transistors at ss_cold, the worst corner, and NF is 3.83 dB at
ss_hot against 4.5 dB. The transistors' margin at ss_cold is 0.14 dB. A sink of 24 fingers
(about 0.8 mA at ss_cold, 0.4 mW more) is the first lever if the margin must grow. The sink
was later raised to 26 fingers, before the modes were added (see "Modes").

## Modes

The amplifier has a high-gain mode (HG, hl = 0), in which every row of the specification is
judged, and a high-linearity mode (HL, hl = 1) for strong blockers. HL steps the gain down by
about 6 dB after M1 and raises the follower's current, while the input match and gm1 stay
where they are. Figures in this section are from the schematic and the `signoff sim` run
named beside them, unless they are marked extracted.

### Follower sink first

The follower set the HG IIP3, and at ss_cold MSF carried only 0.65 mA, so the sink was raised
before the modes were added.

- **MSK, 26 fingers of W 1 L 1** (was 20). 25 fingers give 0.808 mA at ff_high_passives, half
  a sigma of the single-finger MKR diode's mismatch (about 2 % of the current per sigma) over
  0.8 mA. 26 fingers give about 2.5 sigma.
- **Cbsk, 2.5 pF on vbsk.** About seven times the gates on vbsk. Stepping vbst at ss_cold
  moved vbsk by -11.5 and +8.8 mV with it, against -124 and +99 mV without it, and it
  recovers within 0.2 mV in 100 ns.

| Figure (schematic) | Corner | MSK 20 fingers | MSK 26 fingers |
|---|---|---|---|
| I(MSF), `make operating` | tt | 0.934 mA | 1.218 mA |
| | ss_cold | 0.651 mA | 0.848 mA |
| | ff_cold | 0.946 mA | 1.228 mA |
| | ss_low_passives | 0.946 mA | 1.224 mA |
| | ff_high_passives | 0.647 mA | 0.842 mA |
| | ss_high_supply_hot | 0.935 mA | 1.215 mA |
| | ff_low_supply_cold | 0.906 mA | 1.182 mA |
| gm(MSK) | tt, ss_cold, ff_cold | 2.42, 2.49, 3.14 mS | 3.15, 3.24, 4.08 mS |
| NF, noise bench | tt, ss_hot | 2.81, 3.48 dB | 2.77, 3.43 dB |
| IIP3, model bench | ss_cold | -6.86 dBm | -4.63 dBm |
| IIP3, transistor two-tone | ss_cold | -7.16 dBm | -4.51 dBm |
| Power, power bench | tt | 6.47 mW | 6.97 mW |

MSK's gm reaches 4.1 mS at ff_cold, over the plan's 3.8 mS, but the NF fell slightly at every
corner, because MSF's gm rose with its current. MSK keeps 0.44 V of Vds over Vdsat at ss_cold.

### Gain step by current steering

- **MD, 44 fingers of M2's kind** (5 um, L 0.15 um), from the cascode node to vdd. The width
  ratio alone gives 20·log10(92/48) = 5.65 dB, and MD's loading of drn in HL (it halves
  M2's output resistance, net of its gate network) adds about 0.35 dB, so the step is 5.97 dB
  at tt. The plan expected 0.5 to 0.8 dB from the loading, so MD needed more fingers than the
  plan's estimate.
- **vcasd filter, RD of 5 resistor units (7.1 kohm) and Ccd of 0.8 pF.** No DC current flows
  in RD, so vcasd carries no offset against vcas (16 nV at tt, 22 uV at ff_hot in HG), and the
  split stays 1:1 over mismatch. RD and the MIMs spread MD's gate charge over about 13 ns.
  Three units dip vcas more, and seven settle more slowly.
- **Cgmd, 1.0 pF (22.36 x 22.36 um).** It grounds MD's gate at RF in HL whatever the switch's
  resistance. Its size also sets MD's share, because MD's gate is only partly grounded at RF,
  so the fingers and Cgmd were trimmed together.
- **lna_mode.** MPA/MNA (2 and 1 um) make hl_n, and MPB/MNB make vbst from hl_n, both on
  vdd. The switch MPS/MNS (4 and 1 um) is supplied from vcasd and driven by hl_n, so gmd is
  vcasd exactly when hl is 1. MPS's n-well is on vcasd, so it has no body effect: |Vt| is
  0.98 V at ss_cold against a Vsg of 1.39 V, about 0.4 V of overdrive and 1.4 kohm.
- **Boost, MSK2 of 13 fingers of MSK's kind and MNW of 30 um (L 0.15 um).** MNW drops 12 mV
  at tt and 8 mV at ss_cold in HL, so MSK2 stays saturated. MSK2 adds 0.57 mA to MSF at tt and
  0.40 mA at ss_cold. In HG it is off and adds about 8 fF to out.

Schematic figures of both modes (`signoff sim signoff/ilmatch.toml BENCH --corner C
--schematic`, with the coils set on the extracted core, which is why S11 misses at the fast
corners here):

| Corner | Gain HG | Gain HL | Step | S11 HG | S11 HL | NF HG | NF HL | mu HG | mu HL |
|---|---|---|---|---|---|---|---|---|---|
| tt | 18.51 | 12.54 | 5.97 | -11.8 | -10.5 | 2.83 | 4.81 | 1.48 | 1.58 |
| ss_cold | 18.45 | 12.72 | 5.73 | -14.7 | -13.2 | 2.58 | 4.41 | 1.41 | 1.51 |
| ss_hot | 18.92 | 13.13 | 5.79 | -14.2 | -12.8 | 3.52 | 5.77 | 1.36 | 1.51 |
| ff_cold | 18.32 | 12.24 | 6.08 | -9.1 | -8.2 | 2.06 | 3.74 | 1.60 | 1.68 |
| ff_hot | 17.83 | 11.68 | 6.15 | -9.6 | -8.4 | 3.06 | 5.25 | 1.46 | 1.62 |

Gains, step, S11 and NF are in dB. Over the 20 mismatch samples at tt the step runs from 5.85
to 6.09 dB. In HL each cascode device carries half of M1's current, M1's drain rises by about
35 mV, and gm1·RS rises by 2.5 to 4 %, which costs 0.9 to 1.3 dB of S11 against HG. MD costs
HG 0.21 dB of gain at ss_cold and 0.09 dB of NF at ss_hot against the same circuit without it.

### Mode change

The mode bench (`benches/mode.sp`) powers up in HG, raises hl at 3 us and lowers it at 6 us.
The tone runs only in five bursts of 75 periods around the windows, each a sine and the same
sine of opposite sign started 75 periods later, so the step stays coarse between them and a
run takes about 35 s. A burst's gain matches the function bench to 0.001 dB. On the schematic
(`signoff sim signoff/ilmatch.toml mode --corner C --schematic`) the HL gain is 12.53 dB at tt
and 12.70 dB at ss_cold, and settle_db is 0.006 and 0.051 dB. Entering HL is the slow way:
all the charge for Cgmd and MD's gate comes from the vcas leg, one finger at about 48 uA with
about 20 kohm of output resistance. vcas dips to 1.16 V at ss_cold (from 1.39 V) and vcasd to
about 1.06 V. Leaving HL settles within 50 ns.

### The model in HL

The model bench runs the board and the block deck a second time with hl at vdd, held at HL's
own operating point, and fits HL's parameters from those block runs. Each mode is guarded on
its own, and a mode outside its guard prints failing figures while the other goes on.

- **The split at the cascode node.** MD is a transconductance gmd from the cascode node to AC
  ground beside gm2, so a share gm2/(gm2 + gmd) of M1's current reaches drn. In HL the complex
  ratio r of the drive from g to drn over g1 gives Re(1/r) = 1 + gmd/gm2 and
  Im(1/r) = w0·cx/gm2, so both the magnitude and the phase are matched. gm2 stays the scale,
  because only the ratios reach drn. HG keeps gmd = 0 and the magnitude fit.
- **drn's swing moves the split.** drn swings about 63 mV per tone at -28 dBm, and M2's
  current follows its drain. In HG M1 blocks that current, but in HL MD gives it a path, so the
  swing moves the split nonlinearly. In a transistor two-tone in HL at tt (-28 dBm per tone),
  M2's and MD's currents each carried about 15 dB more IM3 than M1's (-56.3 and -54.4 dBc
  against -71.5 dBc), and the products largely cancelled in their sum (-53.8 dBc at drn). With
  M2's drain on a fixed source and its current copied into drn, the IM3 at drn fell to
  -63.2 dBc. An HL block run therefore sweeps M1's gate (±0.1 V) against drn (±0.2 V) with the
  cascode node free, and the model takes M2's current as a polynomial in the cascode node and
  drn, and MD's as a polynomial in the cascode node. HG keeps the linear cascode, because these
  terms act there only through cx, which is fitted to the magnitude alone.
- **Noise and the follower.** MD's channel noise sits on its own branch at the cascode node.
  The tank is read at drn in HL, so it carries MD's loading, and the sink current (the
  follower's limit) includes MSK2.

| Parameter, HG to HL (schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| share gm2/(gm2 + gmd) | 1 to 0.535 | 1 to 0.540 | 1 to 0.532 |
| gmd | 0 to 27.7 mS | 0 to 23.7 mS | 0 to 32.0 mS |
| gp | 5.14 to 5.75 mS | 4.65 to 5.05 mS | 5.94 to 6.88 mS |
| sink current | 1.25 to 1.84 mA | 0.88 to 1.29 mA | 1.65 to 2.42 mA |
| gm(MSF) | 19.7 to 26.2 mS | 16.9 to 22.6 mS | 21.6 to 28.3 mS |

Linearity of the model against the transistors on the schematic (`signoff sim
signoff/ilmatch.toml model` and `signoff sim benches/records.toml two_tone, two_tone_hl,
compression, compression_hl`, each with `--schematic`), in dBm:

| Figure | tt, transistors | tt, model | ss_cold, transistors | ss_cold, model |
|---|---|---|---|---|
| IIP3, HG | -1.17 | -0.30 | -4.08 | -4.47 |
| IIP3, HL, linear split | -1.40 | +2.60 | -3.05 | -0.58 |
| IIP3, HL, split with drn | -1.40 | -1.92 | -3.05 | -5.00 |
| P1dB, HG | -12.77 | -14.02 | -16.14 | -9.56 |
| P1dB, HL | -5.39 | -6.10 | -7.08 | -6.36 |

- With the split fitted against drn, the HL model agrees at tt and reads 1.95 dB low at
  ss_cold, on the safe side. Holding M1's drain in a transistor run moved the HL IM3 at drn
  from -50.5 to -53.7 dBc, so M1's own drain dependence, which the model lacks, is the next
  term to fit. It needs the cascode node brought out and held in a block run.
- That term was fitted and tried, and not kept. A 2-D sweep of M1's gate against the held
  cascode node (±0.1 V each, src held) gave go1 = 1.74 mS and the cross terms at tt, and the
  model took them in both modes. The HL IIP3 moved only from -1.98 to -1.92 dBm at tt and from
  -5.05 to -4.91 dBm at ss_cold, while the HG IIP3 fell from -0.30 to -2.41 dBm at tt and from
  -4.46 to -5.63 dBm at ss_cold, away from the transistors (-1.17 and -4.08 dBm). Fitting M2's
  own curve in HG as well (a second try) gave -2.24 and -5.67 dBm and cost about 115 s of CPU
  per corner. Setting the HL model's cross terms of M2 in drn to zero moves ss_cold to
  -3.55 dBm, so the remaining error lies in the cascode node's waveform at 2·f0 and at the
  tones' spacing, where the gates of M2 and MD are only partly grounded. Fitting those needs
  drives at both frequencies in the block runs.
- At tt the transistors' HG IM3 does not follow a slope of 3. Over -40 to -28 dBm per tone it
  reads 3.36, and the intercept of each level drifts from +0.82 to -1.42 dBm, because M1's and
  the follower's products nearly cancel at the low levels. The record then takes the intercept
  from the highest three levels (slope 3.17), which is the lower figure, and fails if those
  bend too.
- The model has no hard limit at its output. The transistors saturate at about +7.2 dBm out
  in HG at tt and +5.5 dBm at ss_cold, and past that point their gain falls about 1 dB per dB.
  The model's P1dB comes from its cubics and their flat extensions alone, so it is not a
  design figure. HG at ss_cold is 6.6 dB off. Extending the cubics along their tangents past
  the fitted range brought that point within 1.4 dB but moved the other three away, and was
  not kept. M1's wide-range curve, the follower's sink and high-side limits and drn's headroom
  before M2 enters triode would each need a block sweep of their own.

### Crossings in both modes

`make crossings` ran every bench on the extracted core with MD of 46 fingers at the four
crossings, and the operating points on the schematic. Every bench runs HG and then HL. Every
row of the specification holds in HG and every HL row of our own holds.

| Crossing | Gain HG / HL | Step | S11 HG / HL | NF HG / HL | mu HG / HL | Power HG / HL | Settle | gm1·RS against tt |
|---|---|---|---|---|---|---|---|---|
| ss, low passives, 1.71 V, -40 C | 17.95 / 11.98 dB | 5.98 dB | -19.6 / -16.6 dB | 2.41 / 4.26 dB | 1.33 / 1.40 | 6.53 / 7.58 mW | 0.001 dB | 0.943 |
| ff, high passives, 1.89 V, -40 C | 18.63 / 12.80 dB | 5.83 dB | -18.3 / -20.9 dB | 2.45 / 4.37 dB | 1.33 / 1.42 | 5.28 / 6.18 mW | 0.087 dB | 1.035 |
| ss, 1.89 V, 85 C | 18.43 / 12.62 dB | 5.81 dB | -19.3 / -21.3 dB | 3.81 / 6.23 dB | 1.27 / 1.35 | 7.20 / 8.35 mW | 0.026 dB | 1.062 |
| ff, 1.71 V, -40 C | 18.45 / 12.33 dB | 6.12 dB | -18.7 / -15.7 dB | 2.14 / 3.90 dB | 1.40 / 1.48 | 6.69 / 7.81 mW | 0.003 dB | 0.992 |

The start-up error is under 0.0001 % at every crossing, and the bias loop's return ratio is
0.53 to 0.57. MSF carries 1.23, 0.84, 1.21 and 1.18 mA in HG at the four crossings in the
order of the table, and 1.80, 1.24, 1.78 and 1.73 mA in HL (schematic, `make operating`'s
bench at each crossing). gm1·RS leaves its window at the same two crossings as before, for the
same reasons (MRC's Vds is 84 mV against a Vdsat of 136 mV at ss, 1.89 V and 85 C), and the
item stays in `signoff/pending`.

### Linearity records in both modes

`make linearity` on the extracted core with MD of 46 fingers. The model's figures are those of
the model bench (the same as CI's run), and the transistors' come from the record benches of
`benches/records.toml` on the board with the extracted core, 2 ps steps. The transistors' HG
two-tone runs 6 dB above the model's tones (-40 to -28 dBm per tone), because at the model's
lowest tones the transistors' IM3 at tt sat on the transient's floor (about -112 dBm at out)
on the schematic. Figures in dBm.

| Corner | IIP3 HG, model | IIP3 HG, transistors | IIP3 HL, model | IIP3 HL, transistors | P1dB HG, transistors | P1dB HL, transistors |
|---|---|---|---|---|---|---|
| tt | -4.35 | -4.33 | -1.35 | -0.85 | -14.91 | -6.47 |
| ss_cold | -7.50 | -7.49 | -3.93 | -0.75 | -17.89 | -8.23 |
| ss_hot | -6.85 | not run | -1.09 | not run | not run | not run |
| ff_cold | -4.89 | -5.37 | -4.41 | not run | not run | not run |
| ff_hot | -3.66 | not run | -2.52 | not run | not run | not run |

- The raised sink holds the HG IIP3 at -7.50 dBm on the model and -7.49 dBm on the
  transistors at ss_cold, 2.5 dB over the specification's -10 dBm and 1.0 dB over our own
  margin row of -8.5 dBm. Before the change the transistors read -9.86 dBm there.
- In HG the model is within 0.5 dB of the transistors at the three corners run. In HL it
  reads 0.5 dB low at tt and 3.2 dB low at ss_cold, on the safe side, for the reasons under
  "The model in HL". The HL goal of -3 dBm, judged on the model, is missed at ss_cold and
  ff_cold, while the transistors read -0.75 dBm at ss_cold.
- The model's compression points (HG -10.7 dBm at tt and -13.7 dBm at ss_cold, HL -8.5 dBm
  at both) are not design figures, because the model has no hard limit at its output. The
  datasheet quotes the transistors' P1dB.

### Operating-point guard in two modes

In HL the core's supply pin also carries MD's current and the boost. The guard holds each
mode to its own design currents, taken from the ac bench's runs at tt on the schematic: M1
2.2 mA in both modes, and the core's pin 1.6 mA in HG and 3.2 mA in HL, each within 0.5 to 2
times. The HG figures also fail when gmd is above 0.1 V or hl is above a tenth of vdd, and
the HL figures fail when hl is under nine tenths of vdd. The ac, noise and stability decks
switch to HL with `alter vhl dc`, which keeps the run's mismatch draw (M1's threshold in one
sample read 0.709483 V before and 0.709492 V after).

## Failures met

The notes on the start-up pull-up, the core current, the PMOS mirror and the follower sink
come from block runs in plain ngspice, without the sign-off mode of the first note below.

- **Characterisation outside the sign-off mode.** The first device runs used plain ngspice,
  while signoff runs with `ngbehavior=hsa`. M1 at Vgs = 0.72 V read 1.91 mA without it and
  1.47 mA with it. Every figure since then comes from `signoff sim`, or from scratch decks
  with the same `.spiceinit`.
- **Function gain 0.8 dB low.** With the default step control the transient took about seven
  points per cycle in the tone and read 15.95 dB against 16.76 dB from AC. A limit of 2 ps on
  the step fixed it but took 42 s per corner. A pulse source that drives nothing now puts
  breakpoints every 5 ps from 3 us on, which gives 16.77 dB in about 1.5 s.
- **Source resistor at 290 K.** An instance `temp=16.85` on the source resistor gave the noise
  of 317 K at 85 C, so ngspice did not honour it. The source resistor is now `noisy=0`, and
  `measure.py` adds the 290 K source noise to the input-referred density.
- **Start-up pull-up at L 20 um.** ngspice stopped at the ss corners with a BSIM4 error
  (Pclm not positive) in that model bin. MSP is now L 10 um, which gives 0.8 to 1.6 uA.
- **Core current low.** MB1 at W 8 um, L 2 um gave 40 uA. It is now W 10 um, L 3 um (51 uA).
- **PMOS mirror headroom.** pfet_01v8 needs 1.36 V of Vsg at tt. At W 40 um MB2 went into
  triode at ff_hot (Vds 0.22 V against Vdsat 0.24 V). The mirror units are now W 80 um,
  L 2 um.
- **A wrdata column dropped.** wrdata silently dropped a column given as an expression
  (`-i(vsup)`) and shifted the table. The decks now write only named vectors, and
  `measure.py` checks the header of each table.
- **Start-up left on in a trial core.** A trial core in moderate inversion (MB1 W 44 um,
  L 1 um) lowered vgn to 0.66 V, the detector MSD no longer pulled its node down, and MSU kept
  19 uA flowing into the core. The trial was not kept. The detector must be sized again with
  any change of the core.
- **Tank tuned low.** The follower's input adds about 100 fF at drn, which put the gain peak at
  2.39 GHz. Ct went from 20 x 23 um to 20 x 21 um.
- **Match resistance high.** With Ls of 0.8 nH Re(Zin) was 56.5 ohm at tt and 68 ohm at
  ff_cold. Ls is now 0.7 nH and Lg 9.3 nH, which centres tt at 52 ohm.

- **Loop cut on the extracted core.** The first loop bench cut only the MB2 fingers listed with
  their drain on vgp. The extraction lists 12 of the 28 fingers the other way round,
  so they stayed on vgn and the loop gain read 0.42 instead of 0.56. The cut now takes every
  finger whose channel ends on vgp, and a test case holds a finger listed each way.
- **False operating point of the fixed-current stand-in.** With an ideal current source into
  MR's diode, the operating-point search under signoff's ngspice mode settled at ff_hot on vbn
  = 3.2 kV. A `.nodeset` near the expected levels fixed it. A source that gives way near vdd
  (a B source with an exponential) found a false point at four corners and was dropped.
- **Start-up fault unseen on the extracted core.** The first planted start-up fault changed
  only the schematic (MSU's gate on vss). Once the rows ran on the extracted core the schematic
  was no longer simulated, and the fault went uncaught. It is now a slip made in the schematic
  and the layout alike (MSU's drain strap to vgp left out), which keeps LVS matching and fails
  function_tt.
- **gm1_rs moved on extraction.** The tt figure is 44.08 on the schematic and 44.56 on the
  extracted core, 1.1 % apart, because the drawn fingers carry their own diffusion areas and
  spacings. The row's window is taken around the extracted figure, on which it is judged.
- **Model gain 0.8 to 2.6 dB high.** The model read 19.32 dB at tt, and 21.18 dB once the
  source capacitance was added, against 18.55 dB from the transistors, while the same elements
  solved from the block runs' admittances in numpy gave 18.59 dB. The
  source node barely moved: with a white_noise contribution on the same node pair as other
  contributions, ngspice solved the model's AC analysis wrongly (two such sources were enough).
  Each noise source now sits on a branch of its own, and the model reads 18.59 dB.
- **Follower IM3 14 dB high.** MSF's gate capacitance was counted from out to ground and from
  drn to ground, so the follower had to drive about 140 fF more than it does, with its full
  swing. The model's IM3 at -27 dBm per tone was -34.5 dBm against -48.1 dBm from a transistor
  two-tone run. MSF's gate capacitance now joins drn and out in the model, and the tank's C is
  read with it taken out.
- **Follower cubic in the wrong variable.** A cubic in out's lag behind af·V(drn), from a sweep
  of out alone, put the IM3 at -27 dBm 5.8 dB under the transistors' (IIP3 2.9 dB optimistic).
  MSF's square and cubic terms are now read from its gate with out held, and the sweep of out
  gives only the linear body effect and MSK's output conductance. The IM3 then read -48.6 dBm
  against -48.1 dBm.
- **IM3 null in the sweep.** With the tones from -36 to -21 dBm the model's M1 and follower
  products cancelled near -21 dBm at tt and the IM3 slope read 2.6. The sweep now runs from
  -46 to -34 dBm, where the slope is 3.0 to 3.1 at every corner.
- **Model stopped at ff_hot.** At -2 dBm in the compression sweep ngspice stopped with a time
  step too small, because M1's cubic turned back below its minimum and gave a second solution.
  The cubics are now held flat past their turning points.
- **Two-tone record one step short.** The first transistor two-tone run wrote from 25 to
  125 ns, and the reduction refused it as shorter than two periods of the spacing, because the
  last time point fell a rounding error short. The run now stops 1 ns after the window.
- **Model noise runs not written.** The block deck first chose its noise plots by name
  (noise1, noise3, noise5), but a one-point noise run with a summary makes one plot each, so the
  names were wrong and nothing was written. Each noise run is now written from the current plot
  right after it.
- **Sink fault split vbsk.** Drawn with 10 fingers, MSK's vbsk landing moved left of MKR's, and
  the metal4 track that ran from MKR to MSK missed MKR, so LVS found two vbsk nets. The fault's
  patch stretches the track over all three landings.
- **Mode settling missed at ss_cold.** The first vcasd filter had Cgmd of 1.4 pF (scaled from
  Ccas by width), Ccd of 3.2 pF and RD of seven units. M2's share of the current was still
  0.75 dB off 0.5 us after hl rose, and took 809 ns to come within 0.1 dB. All of the charge
  comes from the vcas leg, whose recovery goes as its output resistance times the whole
  capacitance on vcas and vcasd, so a larger Ccd only made it slower. Ccd is now 0.8 pF, Cgmd
  1.0 pF and RD five units.
- **Cgmd moved the step.** With 42 fingers the step at tt read 5.93, 5.73 and 5.40 dB for Cgmd
  of 1.4, 0.8 and 0.4 pF, because MD's gate is only partly grounded at RF. The fingers and
  Cgmd were trimmed together.
- **Boost short.** MSK2 of 12 fingers over an MNW of 10 um gave 0.48 mA at tt and 0.34 mA at
  ss_cold, because MNW dropped 32 mV and degenerated MSK2 with its body effect. MNW is now
  30 um (8 to 12 mV) and MSK2 13 fingers.
- **No gmd vector.** While lna_mode was still empty, every amplifier bench stopped with `no
  such vector v_gmd`, because ngspice drops a subcircuit port that no device touches. The
  benches keep the strict check, so that a missing gmd can never pass as HG.
- **hl check too tight in a transient.** The HG check of hl at exactly 0 V refused -6e-11 V in
  a transient. It now takes -0.1 to 0.1 of vdd.
- **A mode window without the tone.** A window placed outside its burst divided by zero. The
  EMF of every window is now checked before any gain is computed.
- **Mismatch samples move with the circuit.** Adding one MIM changed every sample's gain
  (18.307 to 18.939 dB became 18.302 to 18.926 dB), so sample numbers are not compared across
  circuit edits.
- **An HL supply level lost after a noise run.** The model bench read the supply for the HL
  switch as `$&v_vdd` after `setplot noise1`, where v_vdd is no longer in the current plot.
  The supply is now set right after each operating point.
- **HL model 4 dB optimistic.** With the split at the cascode node taken as linear, the HL
  IIP3 read +2.60 dBm at tt against the transistors' -1.40 dBm. A check of the split with drn
  held had hidden the cause, drn's swing moving M2's share. The split is now fitted against
  drn (above).
- **A model run overwritten.** signoff reuses one run folder for each bench, so the tt model's
  folder was overwritten by the next corner's run. Each corner's folder is copied aside before
  the next run when the tables are needed.
- **MD's metal on mid.** With the kit's full-length metal1 on MD's drain strips, the extracted
  cascode node carried 153 fF of wiring. MD is drawn with `viasrc 0` and its drain strips get
  contacts and metal1 under the drain bar only (138.7 fF).
- **pfet source straps short.** The layout's device procedure took a 0.13 um edge on a side
  without gate contacts, but a pfet's well adds 0.18 um, so the straps of MPA, MPB and MPS
  missed their sources by 0.185 um and LVS found them open. The edge now adds the well's
  inset.
- **MIM cells taller than their plates.** A 20 x 20 um unit is drawn 20.4 um tall, and Ccd's
  top plate and two vss bridges missed. LVS found Ccd and Cbsk off vss. The overlaps are
  longer now.
- **MD fault moved the follower.** MSF is placed from the end of the cascode row, so the first
  patch that halved MD pulled the follower into the mode block and shorted gmd to hl_n. The
  patch keeps MSF in place.
- **Wider cascode row against the vss riser.** With MD at 46 fingers the row grew, and MSK's
  gate riser came 0.22 um from the right-hand vss riser (KLayout m3.2 and Magic met3.2). The
  vss riser moved from x = 147.1 to 147.4 um.
- **Sink fault left MSK2's gate open.** Drawn with 13 fingers, MSK no longer reached MSK2's
  gate riser along the vbsk track, and LVS found MSK2's gate floating. The fault's patch
  carries the metal4 track on to MSK2's gate strap.
- **A fault patch broke on a moved note.** Moving the notes of the input sheet clear of its
  devices changed the context lines of the MD fault's patch, which then no longer applied, and
  the faults check of a clean-clone run failed. The patch was taken again from the new sheet.
  The netlists of the sheets were unchanged.
- **Device parameters with spaces.** The noise split read every device of the schematic netlist
  as "other", because xschem's quoted expressions (ad='int((nf+1)/2) * W/nf * 0.29') split into
  extra nets. Quoted and braced expressions are replaced before the line is split.

## Open after the first cut

- **Gain spread.** The first build's corners spanned 16.56 dB (ss_cold) to 19.86 dB (ff_cold)
  and gain_spread_db read 3.30 dB, because gm1 followed the core current as about I^0.8. The
  second design of the bias above closes it.
- **Follower sink.** In the first build MSK's gm was 1.9 to 3.2 mS against the plan's 2.5 mS
  and MSF carried 0.59 mA at ss_cold. A degeneration of MSK by 12 parallel resistor units,
  with three strings of five under MKR, held the sink under 2.4 mS in a block run but left
  0.14 V for the MKR leg at ss_hot. The second design's figures are in the Follower table
  above, and the item waits for the linearity records of the model.

## Drawn core

Figures in this section come from `signoff run signoff/ilmatch_core.toml`, which simulates the
ac bench on the extracted core (capacitance only), unless a copy of one of its decks is named.

- **Gate resistance.** From the drawn fingers M1's gate resistance is 4.8 ohm, against the
  4.4 ohm of the first cut, because each finger end also has its mcon and 0.11 um of narrow
  poly before the contact pad. It sits on the board in series at rfin, and the arithmetic is
  beside it in `benches/board.spice`.
- **Cascode node.** The node carries 104 fF of wiring capacitance, inside its 150 fF budget.
  Almost all of it lies between neighbouring source and drain strips of M1 and M2. Halving the
  height of the metal2 bars over the fingers took off only 4 fF.

  | Neighbour | Capacitance |
  |---|---|
  | src | 43.6 fF |
  | drn | 43.5 fF |
  | g | 7.9 fF |
  | vcas | 7.7 fF |
  | vss | 1.0 fF |

- **Gate node.** g carries 204 fF of wiring capacitance. 145 fF of it lies across Cdc's plates
  to rfin, where it only adds to Cdc. The rest, 59 fF, is 28 fF to vss, 19 fF to src, 8 fF to
  the cascode node and 5 fF to other nets. Cutting the extracted net in two puts 38 fF on
  M1's side (gate bars, straps and poly) and 166 fF on the passives' side, where the metal4
  run up the left edge adds 5 fF to vss.
- **Input match.** The first drawn core lost up to 1.7 dB of gain (at ss_cold) and most of its
  match margin with the first-cut coils (Lg 9.3 nH, Ld 3.7 nH). At tt Zin at 2.44 GHz was
  47.9 + j21.8 ohm, so the input resonated below the band, and S11 rose to -10.1 dB at
  ss_cold. A copy of the tt deck without g's wiring capacitance gave -18.1 dB, and one without
  the 34 fF from rfin to vss (Cdc's bottom plates over the substrate) gave -15.0 dB. Lg was
  set again on the extracted core to 8.0 nH, which centres tt at -22.2 dB and leaves -17.1 dB
  at ss_cold, and Ld to 3.4 nH, which puts the tank's peak slightly under 2.44 GHz at tt and
  trades 0.1 dB there for a narrower spread (Ld 3.7, 3.55, 3.4 and 3.3 nH gave corner spans of
  1.86, 1.40, 0.95 and 0.68 dB).

  | Corner | Gain, first coils | Gain, Lg 8.0 and Ld 3.4 nH | S11, first coils | S11, Lg 8.0 and Ld 3.4 nH |
  |---|---|---|---|---|
  | tt | 18.27 dB | 18.55 dB | -11.8 dB | -22.2 dB |
  | ss_cold | 16.87 dB | 17.81 dB | -10.1 dB | -17.1 dB |
  | ss_hot | 17.37 dB | 18.34 dB | -10.5 dB | -18.0 dB |
  | ff_cold | 18.99 dB | 18.77 dB | -15.3 dB | -18.1 dB |
  | ff_hot | 18.33 dB | 18.19 dB | -14.0 dB | -19.2 dB |

  S11 is the worst from 2.40 to 2.48 GHz. Both columns are from the extracted core, the first
  from `signoff run signoff/ilmatch_core.toml`, the second from `signoff sim
  signoff/ilmatch.toml ac` at each corner.
- **MIM capacitance in the extraction.** Magic's extraction adds a capacitor between the two
  plates of each MIM, from its metal4-over-metal3 coupling under the top plate: 35.8 fF on one
  20 x 20 um unit against the model's 815 fF, about 4.4 % more. The top plate lies between
  that metal4 and the metal3 on the same net, so we take it as counted twice. It is in the
  signed-off netlist, so the coils were set with it (it lowers the tank by about 2 %).

### Drawn core with the modes

The core now measures 158 x 139.4 um, inside the 160 x 160 um allowed. `signoff run
signoff/ilmatch_core.toml` finds no DRC error in KLayout or Magic and matches 73 devices and
7 ports. The coils were not set again: Lg 8.0 nH and Ld 3.4 nH still centre the match.

- **Cascode row.** M2 and MD are five devices along one row, M2 12, MD 23, M2 24, MD 23 and
  M2 12 fingers, so both centroids fall in the middle. One metal2 strap joins M1's drains and
  the sources of all five. MD's drains go up to the vdd track and its gates down to a metal4
  gmd track that runs to Cgmd.
- **Metal on the cascode node.** The strips on mid carry metal1 only under their bars. The
  local interconnect left in series is about 35 ohm per strip, or about 1.4 ohm in M1's drain,
  1.4 ohm in M2's source and 1.5 ohm in MD's source, which the extraction (capacitance only)
  does not give. MD's and M2's sources are trimmed alike, so the split is unchanged. M2's
  drain strips keep their metal1, because trimming them as well took only 7.4 fF more and cost
  0.025 dB of HG gain.
- **vcasd filter.** RD1 to RD5 are slots 21 to 25 of the string row, beside RCAS, in the same
  unit and orientation. Cbn moved 9.45 um to the right to make room.
- **lna_mode** sits at the right-hand edge in three inverter columns. MPA and MPB share a well
  on vdd, and MPS has a well of its own on vcasd. Cgmd is placed beside the switches. Ccd and
  Cbsk are in a new row of MIMs under the bias.
- **Boost.** MSK2 and MNW have their own ring just below MSK, tied to the follower's ring.
- **Labels.** hl is a port on metal4 at the right-hand edge, and gmd, vcasd and vbst are
  labelled in the top cell, so the benches can probe gmd.

The cascode node in HG, from the extracted netlist (wiring) and from MD's extracted device
lines at the HG operating point at tt (junction and overlap on mid), against the 260 fF budget:

| Part | Capacitance |
|---|---|
| Wiring on mid, 46 fingers, full metal1 on every strip | 140.3 fF |
| Wiring on mid, metal1 under the bars only | 93.8 fF |
| MD's source junctions (39.4 um², 255.8 um of edge) | 76.4 fF |
| MD's gate overlap on its source side | 56.7 fF |
| Node in HG | 226.9 fF |

MD's junction is higher than the schematic's estimate (69 fF for 44 fingers), because the drawn
strips are 0.31 and 0.33 um wide against the 0.29 um of the symbol's formulas. With full metal1
on every strip the node would have come to 273 fF.

Wiring capacitance of the other new nets, from the extracted netlist:

| Net | Wiring |
|---|---|
| gmd | 91.7 fF |
| vcasd | 71.0 fF |
| vbsk | 162.4 fF (30.9 fF before, most of it Cbsk's plates to vss) |
| vbst | 12.7 fF |
| boost (MSK2's source) | 12.2 fF |
| hl_n | 7.8 fF |
| hl | 4.5 fF |
| out | 63.8 fF (56.2 fF before) |

The step fell on extraction, from 5.97 to 5.81 dB at tt with 44 fingers of MD, and read
5.57 dB at ss_cold. MD was then trimmed to 46 fingers, which gives 5.97 dB at tt and 5.70 to
6.16 dB over the corners on the extracted core (`signoff sim signoff/ilmatch.toml ac` at each
corner).

## Control block

`lna_ctrl` (`rtl/lna_ctrl.sv`) is 28 flops on the radio's 16 MHz clock. `rst_n` clears every
flop at once and is released through two flops, `hl_req` and `rx_en` pass two flops each, and
counters hold the start-up, the wake, the exit and the settling. `en` is the synchronised
`rx_en`. HL is entered on the synchronised request and left on the 16th consecutive low
sample, and HG is then held for 8 cycles before a new entry.

### Power-down

The radio turns the amplifier off between receive slots with `rx_en`.

| Port | Direction | Function |
|---|---|---|
| rx_en | in | receive enable, asynchronous, synchronised by two flops |
| en | out | to the core, 1 with the amplifier on, 0 in reset |

- While `en` is 0, `hl` and `ready` are 0. They are cleared at the edge that clears `en`,
  whatever the exit count and the dwell, so the core never sees HL while it is off.
- After each rise of `en`, `hl` and `ready` wait 32 cycles (2 us, the wake budget of the core).
  After reset they also wait 64 cycles from its release, and the later of the two holds. With
  `rx_en` high through reset the 64 cycles end last, so the timing after reset is as before.
- The wake counter is cleared while `en` is 0, so every wake waits the whole 32 cycles, even
  after an off time of one cycle.
- While `en` is 1 the HL rules are unchanged.

### Logic bench

The self-checking testbench (`benches/logic/lna_ctrl_tb.sv`) holds a gain model of the
amplifier at tt (18.43 dB in HG and 12.46 dB in HL, the extracted ac figures) that moves to the
new mode's gain with a time constant of 201 ns, so it is within 0.5 dB 0.5 us after a change.
With `en` low the model sits at a nominal -20 dB. It wakes with a time constant of 461 ns,
which leaves it exactly 0.5 dB short of HG 2 us after `en` rises, the edge of the wake budget,
so a `ready` raised one cycle early fails the gain check. The reference of the rules is
written from edge time stamps, not from counters. It checks `en`, `hl` and `ready` every
cycle, and the gain whenever `ready` is high. Inputs change in the clock's low phase, at least
6 ns from a rising edge, so the two-flop latency is exact.

The directed cases are:

- `rx_en` and the request high through reset and the hold, and the request low through it
- toggling every cycle and every 17 cycles, one-cycle and sub-cycle pulses
- reset while on and in HL, with the request high
- wakes with the request high and low, where `hl` and `ready` rise exactly 32 cycles after `en`
- power-down in settled HL and during the exit count, where `hl` falls at the edge of `en`
- power-down at nine points of the wake hold
- off pulses of 1 to 11 cycles from HL, each followed by an entry 32 cycles after `en`
- `rx_en` falling while the request toggles every cycle, at four phases
- `rx_en` low through the reset release, raised before and after the reset hold would end

They are followed by 24,000 random cycles with a fixed seed, in which the request changes
every 1 to 78 cycles and `rx_en` stays high for 20 to 1,500 cycles and low for 1 to 102. The
bench counts the events it must reach (entries, exits, the dwell, short lows, resets in HL,
power-downs in HL, in the exit count and in the wake hold, entries exactly at the end of each
hold), and fails if any count is zero. The reset test (`benches/logic/lna_ctrl_reset_tb.sv`)
samples `en`, `hl` and `ready` every 62.5 ns from 1 ns, with the clock stopped and running,
through a reset in the middle of HL, and with `rx_en` undriven in reset and low through the
release.

`signoff sim signoff/ilmatch.toml logic --corner tt` gives 102,291 checks, no failure and no
unknown output. With the patches applied to a copy, the same command gives 17,416 failed
checks for the one-sided dwell of R21 (`tests/faults/dwell_one_sided.patch`) and 3,332 for a
wake hold that runs only once after reset (`tests/faults/wake_hold_once.patch`).

Measured latencies, with inputs changed at mid-cycle (62.5 ns a cycle):

| Latency | Cycles | Time |
|---|---|---|
| `rst_n` released to the first possible rise of `hl` | 65.5 (65 to 66 by phase) | 4.09 us |
| `rst_n` released to `ready`, request low | 65.5 | 4.09 us |
| `hl_req` rising to `hl` rising | 2.5 (2 to 3) | 0.16 us |
| `hl_req` falling to `hl` falling | 17.5 (17 to 18) | 1.09 us |
| least time in HG after an exit | 8 | 0.50 us |
| a change of `hl` to `ready` rising | 12 | 0.75 us |
| `rst_n` released to `en` rising, `rx_en` high | 3.5 | 0.22 us |
| `rx_en` rising to `en` rising | 1.5 (1 to 2) | 0.09 us |
| `en` rising to the first possible rise of `hl`, or to `ready` | 32 | 2.00 us |
| `en` falling to `hl` and `ready` falling | 0 | 0 |

### Flow

`flow/run.sh` runs the stock OpenROAD flow on sky130hd with the slow (`ss_n40C_1v60`) and
fast (`ff_n40C_1v95`) Liberty, a hold margin of 0.1 ns, a fixed seed (`OR_SEED` 1) and two
cores. The SDC puts a 62.5 ns clock on `clk`, bounds `rst_n`, `rx_en` and `hl_req` by one
period into their first flops with no hold check, and loads `hl` and `en` with 10 fF each
(lna_mode's input inverter, 3.8 fF of gate charge at tt, and a short wire). The flow puts
`sky130_fd_sc_hd__buf_2` on every port, and the `flow` bench (`benches/flow_figures.py`)
fails unless that cell drives both `hl` and `en`. It times the routed netlist with its
parasitics in OpenSTA, one Liberty corner at a time, with a 5 % derate.

`signoff sim signoff/ilmatch.toml flow --corner tt` (66 s):

| Figure | Slow | Fast |
|---|---|---|
| setup slack | 42.34 ns | 43.25 ns |
| hold slack | 0.624 ns | 0.118 ns |

Detailed routing leaves no violation. The block holds 106 cells (27 `dfrtp_1` and one
`dfrtp_2`, without taps and fill) in 1316 um² on a 50 x 50 um die. No KLayout DRC or LVS was
run on the flow's GDS, and its one `conb_1` has no placement padding.

The flow gives the same result from run to run. Two runs of `flow/run.sh` from clean into two
folders, `make flow` and the run of the `flow` bench above, in another folder, wrote identical
`6_final.def` and `6_final.v`, and parasitics that differ only in their date line. The synthesised netlists differ only in the source paths of
their attributes. The slack of 42.41 / 0.605 ns quoted before for the first flow and the
42.42 / 0.598 ns of the clean-clone run came from two different RTL files, not from the flow.
The flow had been run on the RTL whose hold and dwell lasted one cycle too long, and the
clean clone had the corrected RTL. Run again on two cores, the first RTL gives 42.405 /
0.605 ns and the corrected one 42.424 / 0.598 ns, the figures of the earlier runs on four
cores, so the number of cores did not move them either.

### Failures met in the control block

- **Hold and dwell one cycle long.** The first RTL compared the start-up and dwell counters
  with the full count and then registered the decision, so the hold lasted 65 cycles and HG
  at least 9. The logic bench read 335 failures. Both now compare with the count less one, as
  the exit and settling counters did.
- **Reset at time 0 in simulation.** An edge-triggered asynchronous reset acts only on an
  edge, so a reset held low from time 0 with no clock depends on the testbench making that
  edge. Both testbenches drive `rst_n` low with a nonblocking assignment at time 0, so the
  flops are already waiting when the X-to-0 edge comes.
- **Flow bench stopped without the model.** signoff checks the configuration's compiled
  model before any bench, command benches too, so `make all` must run first, as CI does.
- **The slow corner is the cold one.** At 1.60 V the cells are slower at -40 C than at 100 C
  (`dfrtp_1` 0.863 against 0.827 ns at one table point), so the slow corner is
  `ss_n40C_1v60`.
- **Hold on the reset path.** After the clock tree, 19 removal endpoints were under the
  0.1 ns margin at the fast corner. The flow put one `dlygate4sd3_1` after `reset_sync[1]`.

### Whole circuit with its logic

The mode bench (`benches/mode.sp`) now runs `lna_ctrl` in Icarus through d_cosim, with the
transistor core on the extracted netlist. A thin wrapper (`benches/lna_ctrl_cosim.sv`) gives
d_cosim one input vector (clk, rst_n, hl_req) and one output vector (hl, ready). The clock,
reset and request come from sources with 1 ns edges at vdig through adc_bridges at vdig/2.
hl leaves through a dac_bridge into the PDK's `sky130_fd_sc_hd__buf_2` on vdig, simulated
from its extracted layout, which drives the core's pin. Reset is released at 1 us and the
request rises at 3 us, before the hold ends, so hl rises at 5.10 us. The request falls at
5.75 us and hl falls at 6.85 us. The run ends at 8.5 us.

`signoff run signoff/ilmatch.toml` from `.ci/run` on a clean clone (extracted core), with
the CPU time of each corner from `signoff sim signoff/ilmatch.toml mode --corner C`:

| Corner | vdd / vdig | Gain HG / HL | settle_db | Core current HG / HL | vdig current | ready_ok | CPU |
|---|---|---|---|---|---|---|---|
| tt | 1.80 / 1.80 V | 18.41 / 12.46 dB | 0.007 dB | 1.61 / 3.34 mA | 3.8 nA | 1 | 75 s |
| ss_cold | 1.71 / 1.89 V | 17.57 / 11.89 dB | 0.086 dB | 1.10 / 2.28 mA | 3.8 nA | 1 | 75 s |
| ss_hot | 1.71 / 1.89 V | 18.06 / 12.34 dB | 0.007 dB | 1.51 / 3.15 mA | 4.1 nA | 1 | 73 s |
| ff_cold | 1.89 / 1.71 V | 18.74 / 12.59 dB | 0.004 dB | 1.66 / 3.51 mA | 3.5 nA | 1 | 75 s |
| ff_hot | 1.71 / 1.89 V | 18.13 / 11.97 dB | 0.001 dB | 2.17 / 4.66 mA | 4.9 nA | 1 | 75 s |

The CPU times are from runs of the first placement of the bursts, before the hold was made
exact, except tt (75 s after it).

The four crossings (`signoff sim benches/records.toml mode --corner C`, run before the hold
was made exact) give 17.95 / 11.97,
18.58 / 12.75, 18.38 / 12.60 and 18.44 / 12.32 dB, settle_db at most 0.088 dB and ready_ok 1,
in 78 to 94 s each, within 0.03 dB of the bench that drove hl from a source.

- **Cross-domain levels.** hl peaks at 1.914 V with vdig at 1.89 V and vdd at 1.71 V, and at
  1.746 V with vdig at 1.71 V and vdd at 1.89 V. The ratio of the core's HL current to its HG
  current is 2.07 to 2.11 at tt, the ss corners and ff_cold (where hl sits under vdd), and
  2.15 at ff_hot. gmd stays at 1.0 to 1.4 mV in HG at every corner, and vdig draws 3.5 to
  4.9 nA. We read no sign of a half-on inverter in lna_mode from these figures. The
  source-driven bench's currents were not compared run for run.
- **Timing seen on the transistors.** Entry comes 4.097 us (65.5 cycles) after reset is
  released and exit 1.097 us (17.5 cycles) after the request falls, as in the logic bench.
  ready rises 0.75 us after each change of hl.
- **ready_ok.** It is 1 only when ready stayed under 0.1·vdig until hl rose, fell within 5 ns
  of each change of hl and stayed low to the end of the window 0.5 us later, was over 0.9·vdig
  in the settled HL window and the end window, and settle_db was at most 0.5 dB.

### Mode bench with power-down

The wrapper now packs clk, rst_n, rx_en and hl_req into the input vector and hl, en and ready
into the output vector. `rx_en` is held at vdig from the start and passes the same input
bridge as the other inputs. `en` leaves through a second buf_2 on vdig onto the top-level node
`en`, which the core's `en` pin joins by name once it has one. The edges of the run are
computed in the deck from the clock period, the reset release, the request's times and the
hold, wake and exit counts, and the bursts end at fixed offsets from the computed edges of
hl. The row `mode_en` (`en_ok`) holds `en` low up to the release, to one rise before hl's, and
over 0.9·vdig from then to the end of the run.

`signoff sim signoff/ilmatch.toml mode --corner tt` (55 s, extracted core): HG 18.415 dB, HL
12.453 dB, settle_db 0.006 dB, `en` 0.222 us after the release, hold 4.097 us, exit 1.097 us,
ready_ok 1 and en_ok 1. With the reset hold set to 48 cycles in the RTL and in the deck alike
(a copy, not committed), hl rose 1 us earlier, the bursts moved with it and every mode row
was met (settle_db 0.017 dB).

### Failures met in the co-simulation

- **Mode bench took five minutes a corner.** The old bench's step-marking pulses had 1 ps
  edges, which put breakpoints 1 ps apart. ngspice restarts the step at a tenth of that after
  each one, so the bursts took 160k of 168k time points, and the run took 295 to 335 s on the
  extracted core at every corner, tt too (the 35 s figure was the schematic's). Spacing the
  breakpoints out does not help, because each one falls back to a backward-Euler step whose
  damping cost up to 0.14 dB. A 7.32 GHz sine on an unloaded 1 pF capacitor, gated with the
  bursts, now holds the trapezoidal step near 9 ps with no breakpoints. The gain at tt is
  18.414 dB (function bench 18.419 dB) in 62 to 94 s a run.
- **PDK cell taken from its schematic.** signoff replaces a deck's include of the standard
  cell library with the cell itself, and the rows then read as met on the schematic. A
  `[[cell]]` entry that names the PDK's GDS and SPICE with `parasitics = "c"` makes it use the
  extracted buf_2.
- **hl above vdd rejected by the guard.** With vdig at 1.89 V and vdd at 1.71 V, hl is
  1.105·vdd, outside the guard's 0.9 to 1.1. hl is now judged against vdig, the rail that
  drives it.
- **The board's hl source loaded the buffer.** `rhl` (2 kohm to a source at 0 V) would load
  buf_2. The core and its board moved to `benches/core_board.spice`, which the mode bench
  includes alone and `board.spice` includes before its hl source.
- **XSPICE lowers trtol.** With A devices in the deck, ngspice reduces trtol to 1 and the step
  control tightens everywhere. Every step figure above was taken under that setting.
- **Bursts placed for the first RTL.** The bursts were first placed around the edges of an
  image built from the RTL whose hold lasted one cycle too long. With the exact 64-cycle hold
  hl rose 62.5 ns earlier, the first two windows lost their tone, and `signoff run` stopped the
  mode bench with "the tone is not at full amplitude in every window" at every corner. The
  first two bursts now end 62.5 ns earlier. The bench finds hl's edges from the run and fails
  whenever a window has no full tone, so a change of the logic's timing cannot pass unseen.
- **Function bench.** It used the 1 ps tick pulses until the power-down work (see below).

### Function bench paced by a sine

The function bench now paces its tone with the mode bench's 7.32 GHz sine on a capacitor,
started with the tone, in place of the 1 ps tick pulses. `signoff sim signoff/ilmatch.toml
function --corner tt` reads 18.416 dB in 16 s, against 18.419 dB in 46 s with the ticks, one
after the other on the same machine.

### Failures met in the power-down of the control block

- **Unknown en in the reset test.** With `rx_en` undriven through the release of reset, `en`
  read X in 18 samples. The synchroniser passes an unknown input by design once reset is
  released, so the test now drives `rx_en` low before the release and keeps it undriven only
  in reset.
- **Stale time stamp in a report.** The logic bench first printed "rx_en rise to en rise" as
  1956.5 cycles, timed from a request's time stamp. It now takes the time of the `rx_en` edge.
- **Fault patch off its context.** `dwell_one_sided.patch` no longer applied to the new RTL,
  because its context lines had moved. It was made again from the same change, with its first
  lines kept.
- **Function bench high with the mode bench's pace.** The sine alone read 18.430 dB, 0.011 dB
  above the ticks, because ngspice keeps trtol at 7 in a deck without XSPICE devices and the
  step grows. At the mode bench's trtol of 1 it reads 18.416 dB. A pace of 6 and 12 times
  2.44 GHz at trtol 1 gives 18.426 and 18.425 dB, so the mode bench's pace reads about 0.01 dB
  under the converged gain, and the ticks 0.006 dB under it.
- **Flow figures from two RTL files.** See the flow section above. The docs now quote the run
  of the power-down RTL.

## Power-down of the core

The core has a pin `en` (1 on) at the digital rail's levels. While en is low the bias is held
off and every branch of the amplifier carries leakage only, in HG and in HL. en's inverter
(MPE, MNE, sized as hl's) sits in lna_mode on vdd and makes en_n. The switches sit in the
cells they switch.

| Device | Cell | Switch | Size | Reason |
|---|---|---|---|---|
| MEGP | lna_bias | vgp to vdd, gate en | W 1, L 0.15 | pulls vgp up against the four MB2 units as en falls |
| MEGN | lna_bias | vgn to vss, gate en_n | W 1, L 0.15 | sinks MP1's output as en falls |
| MEBN | lna_bias | vbn to vss, gate en_n | W 1, L 0.15 | sinks the three replica outputs as en falls |
| MESU | lna_bias | su to vss, gate en_n | W 0.42, L 0.15 | holds su against MSP's leakage only |
| MEBK | lna_follower | vbsk to vss, gate en_n | W 1, L 0.15 | MSK and MSK2 off whatever hl is |

MSP's gate moved from vss to en_n, so the start-up's pull-up is off with the bias. Without
MESU, su would rise while vgn is held low and MSU would pull vgp against MEGP. When en rises,
every switch opens at once and MSP charges su, so MSU kicks the core once, as it does after a
supply ramp, and MSD then pulls su down again. On the extracted core M1's current is within
1 % of its settled value 0.39 us after en rises from 50 us off and 0.48 us after 1 us off at
tt, and 0.47 and 0.62 us at ss_cold.

The switches are drawn in one row under the bias mirror, MEGP and MPE in a well of their own
joined to the mirror's, and en enters at the right edge in metal4 beside hl. Against the
extraction before them (`signoff extract signoff/ilmatch_core.toml ilmatch_core`, the sum of
the extracted wiring capacitance on each net), vbn gained 3.8 fF, vgp 3.3 fF and vbsk 5.5 fF,
with a drain of a 1 um device each on top, while g, drn and the cascode node are unchanged
(202.8, 142.9 and 93.8 fF). The HG figures at tt are unchanged on the extracted core: gain
18.43 dB, S11 -24.0 dB, NF 3.01 dB, mu 1.32, power 6.96 mW, settling 3.0e-5 %, function
18.42 dB, loop gain 0.556 (`signoff sim signoff/ilmatch.toml BENCH --corner tt`).

In the benches that use `benches/board.spice`, en follows vdd through 2 kohm from a
voltage-controlled source, so the amplifier is on through every supply ramp and en never sits
above vdd.

### Wake bench

`benches/wake.sp` ramps vdd in 1 us with en low, raises hl at 26 us and lowers it at 50 us,
raises en at 51 us, lowers it at 60 us and raises it again at 61 us, and ends at 70 us. en and
hl come from sources with 1 ns edges through the kit's buf_2 on vdig. Tone bursts of 75
periods cover the ten cycles from 2 us after each rise of en, the last ten before en falls,
and the last ten of the run. The off current is the time-weighted mean of the supply current
(the core's pin and Ld) over 10 us that end 1 us before each change of hl.

`signoff sim signoff/ilmatch.toml wake --corner C` (extracted core, 26 to 36 s a corner):

| Corner | gain_err_db | bias_pct | Off current, hl 0 / 1 |
|---|---|---|---|
| tt | 0.009 dB | 0.14 % | 1.3 / 1.1 nA |
| ss_cold | 0.003 dB | 0.09 % | 0.7 / 0.6 nA |
| ss_hot | 0.024 dB | 0.08 % | 2.7 / 1.5 nA |
| ff_cold | 0.004 dB | 0.12 % | 0.8 / 2.5 nA |
| ff_hot | 0.006 dB | 0.10 % | 58.4 / 8.5 nA |

With `--schematic` the figures are at most 0.006 dB, 0.30 % and 58.1 nA. The planted fault
`tests/faults/wake_startup_disabled.patch` (MSP's gate on vdd) leaves the core at zero current
after both wakes, so the guard fails the settled windows and gain_err_db reads 100 at tt and
ff_hot, on the schematic and on the extracted core.

### Failures met in power-down

- **Bursts at a 4 ns step.** The gated 7.32 GHz pacing sine of the mode bench did not hold
  the step here: entering a burst from the coarse step of the off state, the truncation error
  aliased and the step stayed at 2 to 4 ns, so the 200 ns around the first burst held 73 points. The
  mode bench has XSPICE devices, which lower trtol, and this deck has none. A ramp that drives
  nothing now puts a breakpoint at each burst's start, and the step then stays near 23 ps in
  the bursts (gain 18.41 dB at tt, function bench 18.42 dB).
- **Model bench refused the new core.** `benches/model.py` looked for the core's old port
  list. It now requires `en` and ties it to vdd in its block runs, and the test netlists carry
  the new port list.
- **Off window across hl's edge.** The first off windows ended at hl's change and took in the
  charge of the edge, which moved a known answer of the tests by 0.2 %. They now end 1 us
  before it.
- **Supply current rings.** Point by point the supply current alternates by about ±150 nA in
  the off state at ff_hot, the trapezoidal rule's ringing on capacitive current. Only its
  time-weighted mean is used.

## Noise figure to 3.5 dB

### Noise budget

`make noise-budget` runs the noise bench's circuit once more with the summary of `.noise` at
2.44 GHz in HG (`benches/records/noise_budget.sp`), and `benches/records/noise_budget.py`
groups each generator's output noise by device. On the extracted core, devices are found by
their nets, since the extraction numbers them afresh and splits M1 into its fingers. Each
group's share is its output noise power over the total, times F - 1, and F - 1 is referred to
the 50 ohm source at 290 K as in the noise bench. The shares add up to F - 1.

Before any change (`make noise-budget`, extracted and schematic):

| Group | tt, schematic | tt, extracted | ss_hot, schematic | ss_hot, extracted |
|---|---|---|---|---|
| M1 | 0.274 | 0.316 | 0.405 | 0.502 |
| M2 | 0.066 | 0.082 | 0.124 | 0.157 |
| MD | 0.001 | 0.000 | 0.001 | 0.000 |
| MSF | 0.057 | 0.065 | 0.089 | 0.123 |
| MSK | 0.015 | 0.018 | 0.021 | 0.029 |
| RG | 0.099 | 0.099 | 0.119 | 0.119 |
| Lg | 0.254 | 0.254 | 0.303 | 0.303 |
| Ls | 0.018 | 0.013 | 0.022 | 0.015 |
| Ld | 0.031 | 0.034 | 0.045 | 0.052 |
| RQ | 0.079 | 0.088 | 0.099 | 0.115 |
| RB | 0.024 | 0.030 | 0.028 | 0.036 |
| the rest | 0.001 | 0.001 | 0.001 | 0.001 |
| F - 1 | 0.919 | 1.000 | 1.254 | 1.450 |
| NF | 2.83 dB | 3.01 dB | 3.53 dB | 3.89 dB |

NF at 3.5 dB is F - 1 = 1.239, so ss_hot must lose 0.211 on the extracted core. The
extraction adds 0.196 at ss_hot. In the budget it shows on M1, M2 and the follower, whose
output noise grows as the wiring loads the input, and the next table finds the nets.

### Where the extraction adds noise

To find where the extraction's 0.196 sits, we reran the noise budget at ss_hot on copies of the
extracted netlist, each with the wiring capacitors of one net removed (or of one pair of nets,
for a coupling). A net's share is F - 1 with all the wiring minus F - 1 without that net's
capacitors. Each copy replaced `cells.spice` in the run folder of `signoff sim
benches/records.toml noise_budget --corner ss_hot`, its `run.sp` was rerun by ngspice with the
folder's `.spiceinit`, and `benches/records/noise_budget.py` read the result. The copies were not
kept. The drawing before the noise work is commit 53c7388, run with today's noise budget deck and
script. For the devices, the extracted AD, AS, PD and PS of every finger of M1, M2, MD and MSF
were set to the schematic's values per finger, with the wiring kept.

| Capacitance removed (extracted core, ss_hot) | 53c7388 | Today |
|---|---|---|
| g to vss and vdd | 0.052 | 0.049 |
| g to src | 0.048 | 0.049 |
| g to mid | 0.030 | 0.034 |
| g, all | 0.124 | 0.121 |
| rfin to vss and vdd (the bottom plate of Cdc) | 0.069 | 0.057 |
| rfin, all | 0.071 | 0.059 |
| src, all (nearly all of it to g) | 0.057 | 0.056 |
| mid to vss and vdd | 0.009 | 0.007 |
| mid to src | 0.006 | 0.005 |
| mid, all | 0.050 | 0.049 |
| drn to vss and vdd | 0.020 | 0.016 |
| drn to vcas | 0.005 | 0.004 |
| drn, all | 0.026 | 0.021 |
| out, all (nearly all of it to drn) | 0.003 | 0.002 |
| vcas, all | 0.009 | 0.007 |
| vbn, all | 0.006 | 0.005 |
| gmd, all | 0.003 | 0.002 |
| vbsk, all | 0.000 | 0.000 |
| All wiring capacitance | 0.210 | 0.185 |
| Extracted AD, AS, PD and PS of M1, M2, MD and MSF | 0.011 | 0.008 |
| F - 1, extracted | 1.450 | 1.197 |
| F - 1, schematic | 1.254 | 1.028 |

Today's drawing (b59ddf3) adds 0.169 on extraction. On both drawings nearly all of the share
is on M1's input. The wiring from g to ground, to src and to mid adds to M1's own gate
capacitance, and the bottom plate of Cdc puts 34 fF from rfin to vss in the match. The cascode
node (mid, `xinput_mid` in the extraction), drn and the bias nets carry far less. Each share is
taken with the rest of the wiring in place, so the shares add up to more than the total.
Removing every wiring capacitor at once takes off 0.210 before the noise work and 0.185 today.
The noise work took that 0.025 mostly from rfin and drn, while the gate's couplings to src and
mid grew (19 to 24 fF and 6 to 9 fF).

The extracted fingers of M1 carry 39.6 and 41.1 um² of drain and source area against the
schematic's 34.8 and 36.3 um² (35.5 um² of source today), and M2, MD and MSF are drawn alike.
That geometry adds 0.011 (0.008 today), M2 the most. Fingers also behave differently from the
schematic's single instances (nf, nrd and nrs), which put in their place raise F - 1 by 0.011
(0.002 today). In steps, the 0.196 is 0.214 of wiring (taken with the schematic's instances in
place), less 0.011 from the four devices drawn as fingers and 0.006 left over. Today the 0.169
is 0.187, less 0.002 and 0.016. What is left over is in the other extracted devices. With the
schematic's instances for the four and no wiring, M1 runs at 2.87 mA today against 2.77 mA on
the schematic, so it is likely in the bias, which we did not break down further.

### Closing the budget

We took the noise factor down in two steps, and with it the bias scaled as a whole.

- **Gate resistance.** M1 is drawn as two rows of 48 fingers of 2.5 um, one over the other,
  which share a middle gate bar, so every finger is contacted at both ends. A finger is
  803 ohm of poly over 12 (67 ohm) and 98 ohm for its two contacted ends in parallel, and the
  96 fingers give (67 + 98)/96 = 1.72 ohm, against 4.8 ohm for 48 fingers of 5 um. RG's share
  at ss_hot falls from 0.119 to 0.043 (`make noise-budget`, table below). MR follows M1 as six of its fingers.
- **gm1 through RS.** RS is now one resistor unit beside two in series, two thirds of a unit,
  and the core's MB1 and MB2 are L 0.5 at W 35 in place of L 2. M1 runs at 2.87 mA and
  37.5 mS at tt on the schematic (`make operating`). gm1 times one resistor unit rose from
  44.56 to 50.22 at tt on the extracted core, 12.7 % (`signoff run signoff/ilmatch.toml`,
  before and after). The ac bench's RS replica is now built like RS, so gm1_rs reads 33.48 at
  tt, and the row's window is 0.95 to 1.05 times that (31.80 to 35.15).
- **The legs that follow the bias.** The mirror's unit current rose from 48.3 to 60.1 uA at
  tt. The vcas leg lost one of its ten resistor units, so its resistors drop 0.77 V against
  0.69 V before, and M1's drain sits at 0.72 V at tt. MSK went from 26 to 22 fingers against
  the larger reference, and the follower runs at 1.26 mA at tt and 0.94 mA at ss_cold, above
  the 0.7 mA of the linearity budget (`make operating`, schematic).

The noise budget after the changes (`make noise-budget`, on the build of the table below):

| Group | tt, schematic | tt, extracted | ss_hot, schematic | ss_hot, extracted |
|---|---|---|---|---|
| M1 | 0.223 | 0.260 | 0.331 | 0.417 |
| M2 | 0.052 | 0.066 | 0.097 | 0.127 |
| MD | 0.000 | 0.000 | 0.001 | 0.000 |
| MSF | 0.044 | 0.052 | 0.072 | 0.101 |
| MSK | 0.011 | 0.013 | 0.015 | 0.021 |
| RG | 0.036 | 0.036 | 0.043 | 0.043 |
| Lg | 0.254 | 0.254 | 0.303 | 0.303 |
| Ls | 0.018 | 0.013 | 0.022 | 0.015 |
| Ld | 0.025 | 0.027 | 0.036 | 0.042 |
| RQ | 0.063 | 0.070 | 0.081 | 0.094 |
| RB | 0.024 | 0.029 | 0.027 | 0.035 |
| the rest | 0.001 | 0.001 | 0.001 | 0.001 |
| F - 1 | 0.750 | 0.819 | 1.028 | 1.197 |
| NF | 2.43 dB | 2.60 dB | 3.07 dB | 3.42 dB |

Against the table before any change, ss_hot on the extracted core lost 0.253: 0.076 from RG,
0.085 from M1, 0.030 from M2, 0.022 from MSF and 0.021 from RQ, the rest from the smaller
groups. Lg's share is unchanged, as its Q and the match are.

After the changes (`signoff run signoff/ilmatch.toml`, extracted core):

| Figure | Before | After | Limit |
|---|---|---|---|
| NF at ss_hot (nf_margin) | 3.89 dB | 3.42 dB | at most 3.5 dB |
| NF at tt | 3.01 dB | 2.60 dB | |
| gm1_rs over the corners, against tt | 0.957 to 1.037 | 0.954 to 1.008 | 0.95 to 1.05 |
| Model IIP3, worst corner (iip3_margin) | -7.50 dBm (ss_cold) | -8.43 dBm (ss_hot) | at least -8.5 dBm |
| HG power at tt | 6.96 mW | 8.17 mW | at most 8.5 mW (our own budget) |
| HG gain at tt | 18.43 dB | 19.36 dB | |
| Gain step, widest corner | 6.16 dB (ff_hot) | 6.45 dB (ff_cold) | 5.5 to 6.5 dB |

NF is met at every corner, 3.42 dB at ss_hot, 3.50 dB there at 2.48 GHz. The margins that the
work used up are on iip3_margin (0.07 dB at ss_hot) and on the gain step at ff_cold (0.05 dB
under its top), and both are our own rows or the HL rows. The gain rose with gm1, so the gain
spread's 14 dB top, a stretch row already missed, is missed by more (19.50 dB at ff_cold).

At the crossings of the ranges (`make crossings`), every row of the specification holds, but
gm1_rs reads 0.890 of tt at ss with low passives and 1.081 at ff with high passives, against
0.943 and 1.062 before. We have not found why the spread at the crossings widened, and the
item stays in `signoff/pending`.

### Linearity after the noise work

`make linearity` on the extracted core of this build (M1 in 2.5 um fingers, RS two thirds of a
unit). The runs were split over two clones, bench by bench, with the commands that
`make linearity` runs; the HL two-tone at ff_cold is one more run of the same bench
(`signoff sim benches/records.toml two_tone_hl --corner ff_cold`). Figures in dBm; the
table under "Linearity records in both modes" is of the build before the noise work.

| Corner | IIP3 HG, model | IIP3 HG, transistors | IIP3 HL, model | IIP3 HL, transistors | P1dB HG, model | P1dB HG, transistors | P1dB HL, model | P1dB HL, transistors |
|---|---|---|---|---|---|---|---|---|
| tt | -6.00 | -5.81 | -2.40 | -2.16 | -17.48 | -15.70 | -10.94 | -8.42 |
| ss_cold | -8.06 | -8.17 | -1.97 | -0.85 | -18.51 | -18.09 | -11.53 | -8.61 |
| ss_hot | -8.43 | not run | -2.00 | not run | -17.73 | not run | -11.25 | not run |
| ff_cold | -4.82 | -4.65 | -3.59 | -3.76 | -17.50 | not run | -11.86 | not run |
| ff_hot | -4.96 | not run | -2.37 | not run | -16.76 | not run | -11.17 | not run |

- The larger gm1 costs HG linearity: the transistors read -8.17 dBm at ss_cold against -7.49
  before, still 0.33 dB over our own margin of -8.5 dBm and 1.8 dB over the specification's
  -10 dBm. The model's worst corner is now ss_hot (-8.43 dBm), which no transistor run covers.
- In HG the model is within 0.2 dB of the transistors at the three corners run. In HL it reads
  under them at tt and ss_cold (0.24 and 1.12 dB) and 0.17 dB above them at ff_cold.
- The HL goal of -3 dBm (a stretch row) is missed at ff_cold by the model and by the
  transistors alike, -3.59 and -3.76 dBm, so the miss is the amplifier's. ff_cold was the
  model's worst HL corner before the noise work as well (-4.41 dBm); why it is has not been
  traced on the transistors.
- The datasheet quotes the model's P1dB at every corner beside the transistors' where they
  were run. The model's compression comes from M1's and the follower's cubics, each held where
  it turns over, and the follower's cut-off at its sink current. It reads under the
  transistors', on the safe side, by 1.8 and 0.4 dB in HG and 2.5 and 2.9 dB in HL at tt and
  ss_cold.

### Failures met in the noise work

- **gm1_rs out of its window at ss_cold.** The first step kept the core at L 2 and put a string
  of seven units in parallel with RS (RS 7/8 of a unit). NF at ss_hot fell to 3.44 dB and HG
  power at tt was 8.36 mW, but gm1 times one unit read 44.63 at ss_cold against 49.46 at tt,
  0.902 of it (`signoff sim signoff/ilmatch.toml noise ac power --corner tt,ss_hot,ss_cold`
  on that build). With MB at L 0.5 (W/L 70) and RS at two thirds of a unit the ratio is
  0.954.
- **A replica one unit wide.** The ac bench still took RS as one resistor unit after RS
  became two thirds of one, so gm1_rs read 50.22 and the row's comment named gm1 times RS.
  The replica in the ac bench and in the operating and fixed-current records is now built as
  RS is.
- **Record decks without en.** The fixed-current record's stand-in core still had the old
  ports of lna_mode and lna_follower, and ngspice stopped on "too few nodes". It now ties en
  to the core's supply, and its stand-in bias has the new MR, the nine-unit vcas leg and the
  mirror's tt current (60.05 uA a unit, `make operating`).
