# ilmatch datasheet

ilmatch is a 2.44 GHz low-noise amplifier for the receiver of a SKY130 wireless
microcontroller. It is an inductively degenerated common-source cascode whose input device is
biased by a constant-gm beta multiplier referenced to res_high_po, so gm1 and the input
resistance hold as the transistors move with process, supply and temperature. A source follower
drives the mixer's 150 fF input. The gate, source and load coils are off the core, with a Q of
10. The amplifier is on while its pin `en` is high. With en low its bias is held off and it
draws leakage only, and it wakes within 2 us of en rising.

The pin `hl` selects one of two modes. High gain (HG, hl = 0) is the mode of the
specification's rows. High linearity (HL, hl = 1) is for strong blockers up to its input 1 dB
compression point: a dump cascode MD shares the cascode node with M2 and takes about half of
M1's signal current to vdd, so the gain steps down by about 6 dB after M1, and a second sink
raises the follower's current. The input match and gm1 stay where they are.

## Block diagram

```
 50 ohm    Lg 8.0 nH   RG 1.72  +--------------------------- ilmatch_core ----------------------------+
 source ---- coil ---------------| rfin --Cdc--+--------> M1 --+--> M2 (vcas) ----------+---- drn --|-- Ld 3.4 nH -- vdd
                                |             |         |     +--> MD (gmd) --> vdd    |           |
                                |   RB from vbn          +----------------------- src --|-- Ls 0.7 nH -- vss
                                |   vcasd filter from vcas                       Ct, RQ             |
                                |   lna_bias: beta multiplier, start-up, MR, vcas leg, MKR          |
                                |   lna_mode: hl_n, vbst, gmd = vcasd in HL, vss in HG  <---- hl ---|-- hl
                                |   en_n: bias, start-up and sinks held off while en is 0 <-- en ---|-- en
                                |   lna_follower: MSF gate on drn, MSK, boost MSK2/MNW ------ out --|--> mixer, 150 fF
                                +-------------------------------------------------------------------+
```

RG stands for M1's gate fingers (1.72 ohm), which neither the device models nor the extraction
give. It is placed on the board netlist in series at rfin.

## Pins

| Pin | Direction | Connects to |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V, and the top of Ld |
| vss | ground | substrate and the bottom of Ls |
| rfin | input | Lg from the 50 ohm source (through RG) |
| src | analog | M1's source, Ls to vss |
| drn | analog | the cascode's drain, Ld to vdd |
| out | output | the mixer input, 150 fF |
| hl | input | mode: 0 for HG, 1 for HL, from lna_ctrl's buf_2 at vdig |
| en | input | enable: 1 on, 0 off, from lna_ctrl's buf_2 at vdig |

## Operating conditions

| Quantity | Min | Typ | Max |
|---|---|---|---|
| Supply | 1.71 V | 1.80 V | 1.89 V |
| Temperature | -40 C | 27 C | 85 C |
| Source impedance | | 50 ohm | |
| Load | | 150 fF | |
| Lg, Ls, Ld (Q 10 at 2.44 GHz) | | 8.0, 0.7, 3.4 nH | |
| hl, low (HG) | 0 | | 0.1·vdig |
| hl, high (HL) | 0.9·vdig | | vdig (1.71 to 1.89 V) |
| en, low (off) | 0 | | 0.1·vdig |
| en, high (on) | 0.9·vdig | | vdig (1.71 to 1.89 V) |
| RF input power | | | the mode's input 1 dB compression point (Electrical characteristics) |

Above that level the swing at drn can take M2's drain-source voltage past 1.95 V, the operating
limit of the 1.8 V devices, so a stronger input is outside the operating conditions.

The five corners are tt (1.80 V, 27 C), ss_cold and ss_hot (slow transistors, high resistors
and MIM, 1.71 V, -40 and 85 C), ff_cold (fast, low passives, 1.89 V, -40 C) and ff_hot (fast,
low passives, 1.71 V, 85 C).

The small-signal benches drive hl to 0 V or to vdd through 2 kohm with 100 ps edges and hold
en at vdd through 2 kohm, and the mode bench drives both from lna_ctrl through the PDK's buf_2
on vdig. Levels between the rails are not characterised. The gain settles within 0.1 dB of its new
value 0.5 us after hl changes.

## Power-down

While en is low the bias is held off: vgp is pulled to vdd, vgn, vbn and vbsk to vss, the
start-up branch is disabled, and M1, the follower and the bias mirror carry leakage only, in
either mode. When en rises the switches open together and the start-up branch kicks the bias
once, as it does after a supply ramp. hl may sit at either level while en is low (lna_ctrl holds
it at 0).

The wake bench ramps vdd with en low, keeps the amplifier off for 50 us (hl high for part of
it), raises en, lowers it after 9 us and raises it again after 1 us off, when the bias is only
partly discharged. en and hl come from the PDK's buf_2 on vdig with 1 ns edges. The gain of a
2.44 GHz tone is taken over ten cycles from 2 us after each rise of en and against the settled
gain before en falls and at the end of the run. The off current is the mean supply current
(the core's pin and Ld) over 10 us with en low.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Supply current with en low, hl 0 | 1.3 nA | 0.7 nA | 2.7 nA | 0.8 nA | 58.9 nA |
| Supply current with en low, hl 1 | 1.1 nA | 0.6 nA | 1.5 nA | 2.5 nA | 9.1 nA |
| Gain 2 us after en rises, 50 us off, against settled | 0.004 dB | 0.003 dB | 0.003 dB | 0.008 dB | 0.001 dB |
| Gain 2 us after en rises, 1 us off, against settled | 0.003 dB | 0.001 dB | 0.002 dB | 0.008 dB | 0.005 dB |
| M1's current 2 us after en rises, 50 us off, against settled | 0.10 % | 0.05 % | 0.06 % | 0.15 % | 0.00 % |
| M1's current 2 us after en rises, 1 us off, against settled | 0.04 % | 0.11 % | 0.06 % | 0.10 % | 0.10 % |

These are from `signoff sim signoff/ilmatch.toml wake --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`
on the extracted core. The rows wake_settle (at most 0.5 dB), wake_bias (at most 5 %) and
off_current (at most 1 uA) of our own judge the worse wake and the larger off current at
every corner in `signoff run signoff/ilmatch.toml`. lna_ctrl's own current on vdig is not in
these figures.

## Control block

`lna_ctrl` (`rtl/lna_ctrl.sv`) drives hl and en from the radio. It runs on the radio's 16 MHz
clock and the digital rail vdig (1.71 to 1.89 V, independent of vdd), and an output cell
(`sky130_fd_sc_hd__buf_2`) drives each of the core's pins. The radio turns the amplifier on
with `rx_en`, asks for HL by raising `hl_req` at any time, and reads `ready` before it trusts
the gain.

| Port | Direction | Function |
|---|---|---|
| clk | in | 16 MHz |
| rst_n | in | reset, asserted low asynchronously, released through two flops |
| rx_en | in | receive enable, asynchronous, synchronised by two flops |
| hl_req | in | HL request, asynchronous, synchronised by two flops |
| hl | out | to the core's hl pin, 1 in HL |
| en | out | to the core's en pin, 1 with the amplifier on |
| ready | out | 1 once the gain has settled after reset, a wake or the last change of hl |

After reset hl and ready are 0, and hl stays 0 through the bias start-up. HL is entered on
the synchronised request. It is left only after the request has been low for 16 consecutive
cycles, and HG is then held for at least 8 cycles, so a request that toggles faster than every
16 cycles keeps HL steady. A request shorter than a clock cycle may be lost. ready falls when
hl changes and rises 12 cycles later, above the 0.5 us settling of the gain.

en follows rx_en through two flops and is 0 in reset. When it falls, hl and ready fall with
it at the same clock edge, and they stay 0 while en is 0. After each rise of en, hl and ready
wait 32 cycles (2 us) for the amplifier to wake. After reset they also wait the 64 cycles of
the start-up, and the later of the two holds.

| Timing (inputs changed at mid-cycle) | Cycles | Time |
|---|---|---|
| rst_n released to the first possible rise of hl (hold) | 65.5 | 4.09 us |
| rst_n released to ready, request low | 65.5 | 4.09 us |
| hl_req rising to hl rising (entry) | 2 to 3 | 0.16 us |
| hl_req falling to hl falling (exit) | 17 to 18 | 1.09 us |
| least time in HG after an exit (dwell) | 8 | 0.50 us |
| a change of hl to ready rising | 12 | 0.75 us |
| rx_en rising to en rising | 1 to 2 | 0.09 us |
| en rising to the first possible rise of hl, or to ready (wake) | 32 | 2.00 us |
| en falling to hl and ready falling | 0 | 0 |

The timing is from the logic bench (`signoff sim signoff/ilmatch.toml logic --corner tt`,
Icarus, RTL), which also makes 102,291 checks against a reference of these rules with no
failure, and whose reset test finds no unknown output.

### Power-up and reset

vdd and vdig may come up in either order, and the core starts from a ramp of vdd with en high
or low. lna_ctrl cannot see vdd, so rst_n must be released only once vdd is within its range.
The 64 cycles of hold after the release then cover the bias, which settles within 2 us of a
10 us ramp (startup row). If rst_n is released earlier, the hold can run out while vdd is
still down, and ready then rises before the amplifier is biased and stays high, because only
a change of hl or a fall of en lowers it. In that case the radio must lower rx_en and raise it
again once vdd is good. The core's start-up then kicks the bias once more, and ready rises
after the 2 us wake.

The block was taken through the stock OpenROAD flow on sky130hd and timed in OpenSTA on the
routed netlist with its parasitics and a 5 % derate (`signoff sim signoff/ilmatch.toml flow
--corner tt`):

| Figure | Slow (ss_n40C_1v60) | Fast (ff_n40C_1v95) |
|---|---|---|
| Setup slack at 16 MHz | 42.34 ns | 43.25 ns |
| Hold slack | 0.624 ns | 0.118 ns |

It holds 106 cells in 1316 um² on a 50 x 50 um die, with no violation after detailed routing.

![Routed lna_ctrl](lna_ctrl.png)

The mode bench runs the whole circuit with lna_ctrl in Icarus (d_cosim) and the PDK's buf_2
on vdig driving the extracted core, at every corner. With vdig at 1.89 V and vdd at 1.71 V hl
sits 0.2 V above the core's supply, and with vdig at 1.71 V and vdd at 1.89 V it sits 0.14 V
under it. Both are safe, because hl reaches only gates.

| Corner | vdd / vdig | HG gain | HL gain | Settling | Core current HG / HL | ready | en |
|---|---|---|---|---|---|---|---|
| tt | 1.80 / 1.80 V | 19.34 dB | 13.25 dB | 0.007 dB | 1.75 / 3.88 mA | settled | followed rx_en |
| ss_cold | 1.71 / 1.89 V | 18.62 dB | 12.83 dB | 0.027 dB | 1.27 / 2.83 mA | settled | followed rx_en |
| ss_hot | 1.71 / 1.89 V | 18.87 dB | 13.11 dB | 0.001 dB | 1.60 / 3.60 mA | settled | followed rx_en |
| ff_cold | 1.89 / 1.71 V | 19.50 dB | 13.05 dB | 0.005 dB | 1.84 / 4.08 mA | settled | followed rx_en |
| ff_hot | 1.71 / 1.89 V | 19.01 dB | 12.67 dB | 0.001 dB | 2.11 / 4.83 mA | settled | followed rx_en |

These are from `signoff run signoff/ilmatch.toml`, on the extracted core. rx_en is high from
the start. The settling is the gain 0.5 us after hl changes against its settled value, the
larger of the two changes, "settled" means ready was high only with the gain settled
(mode_ready), and "followed rx_en" means en stayed low until the release of reset, rose before
hl and stayed over 0.9·vdig (mode_en). The core current is the core's supply pin without Ld.

![Output and hl through a mode change at tt and ss_cold](mode_change.png)

## Electrical characteristics

Every figure is from `signoff run signoff/ilmatch.toml` on the extracted core (capacitance
only), except where the source says model or records. Min and max are over the five corners,
and the mismatch rows over 20 fixed-seed samples at tt. The model's figures come from its
bench, which fits the model to block runs of the extracted core at the same corner. The
transistors' two-tone and compression figures are from `make linearity` on the extracted core.

### High gain (hl = 0)

| Parameter | Limit | Min | Typ (tt) | Max | Source |
|---|---|---|---|---|---|
| Gain 2·Vout/Vemf at 2.44 GHz | at least 11 dB | 18.68 dB (ss_cold) | 19.36 dB | 19.50 dB (ff_cold) | extracted, ac |
| Gain, transient from power-up | at least 11 dB | 18.62 dB (ss_cold) | 19.34 dB | 19.50 dB (ff_cold) | extracted, function |
| Gain over mismatch | at least 11 dB | 19.10 dB | | 19.67 dB | extracted, ac, 20 samples |
| Gain spread, corners and mismatch | at most 3 dB | | | 0.99 dB | extracted |
| S11, 2.40 to 2.48 GHz | at most -10 dB (stretch -15 dB) | -21.8 dB (ff_hot) | -21.3 dB | -16.8 dB (ss_cold) | extracted, ac |
| Noise figure at 2.44 GHz | at most 4.5 dB (stretch 3.5 dB) | 1.85 dB (ff_cold) | 2.60 dB | 3.42 dB (ss_hot) | extracted, noise |
| IIP3, two tones | at least -10 dBm (own margin row -8.5 dBm) | -8.43 dBm (ss_hot) | -6.00 dBm | -4.82 dBm (ff_cold) | model |
| IIP3, two tones | | -8.17 dBm (ss_cold) | -5.81 dBm | -4.65 dBm (ff_cold) | extracted, records at tt, ss_cold, ff_cold |
| Input 1 dB compression | | -18.1 dBm (ss_cold) | -15.7 dBm | -15.7 dBm (tt) | extracted, records at tt and ss_cold |
| Power at tt | at most 10 mW (own budget 8.5 mW) | | 8.17 mW | | extracted, power |
| Bias settling, 2 us after a 10 us ramp | at most 5 % | 0.0000001 % (ff_cold) | 0.000001 % | 0.00003 % (ss_hot) | extracted, startup |
| Stability, least mu from 0.1 to 20 GHz | at least 1 | 1.23 (ss_hot) | 1.32 | 1.44 (ff_cold) | extracted, stability |
| Model gain against transistors | at most 1 dB | 0.02 dB (ff_cold) | 0.08 dB | 0.08 dB (tt, ff_hot) | model and extracted |
| Model NF against transistors | at most 0.5 dB | 0.10 dB (ff_cold) | 0.18 dB | 0.24 dB (ss_hot) | model and extracted |
| gm1 times RS | 31.80 to 35.15 | 31.94 (ss_cold) | 33.48 | 33.74 (ff_cold) | extracted, ac |
| Bias loop return ratio, largest | at most 0.9 | 0.478 (ss_hot) | 0.484 | 0.488 (ff_hot) | extracted, loop |

At each corner:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| S12 at 2.44 GHz | -56.6 dB | -57.6 dB | -57.6 dB | -58.3 dB | -55.5 dB | extracted, stability |
| NF at 2.40 GHz | 2.57 dB | 2.36 dB | 3.35 dB | 1.84 dB | 2.76 dB | extracted, noise |
| NF at 2.44 GHz | 2.60 dB | 2.41 dB | 3.42 dB | 1.85 dB | 2.78 dB | extracted, noise |
| NF at 2.48 GHz | 2.64 dB | 2.47 dB | 3.50 dB | 1.86 dB | 2.80 dB | extracted, noise |
| IIP3, two tones | -6.00 dBm | -8.06 dBm | -8.43 dBm | -4.82 dBm | -4.96 dBm | model |
| Input 1 dB compression | -17.5 dBm | -18.5 dBm | -17.7 dBm | -17.5 dBm | -16.8 dBm | model |
| Output impedance at 2.44 GHz | 43.9 + j3.8 ohm | 52.2 + j3.3 ohm | 55.9 + j1.1 ohm | 32.1 + j3.4 ohm | 41.2 + j2.0 ohm | extracted, stability |
| out, DC level | 0.943 V | 0.803 V | 0.838 V | 1.066 V | 0.921 V | extracted, stability |
| Supply current, core and Ld | 4.54 mA | 3.29 mA | 4.28 mA | 4.75 mA | 5.83 mA | extracted, power |
| Power | 8.17 mW | 5.62 mW | 7.32 mW | 8.98 mW | 9.97 mW | extracted, power |

### High linearity (hl = 1)

| Parameter | Limit | Min | Typ (tt) | Max | Source |
|---|---|---|---|---|---|
| Gain 2·Vout/Vemf at 2.44 GHz | at least 11 dB | 12.67 dB (ff_hot) | 13.26 dB | 13.26 dB (tt) | extracted, ac |
| Gain step, HG minus HL | 5.5 to 6.5 dB | 5.78 dB (ss_hot) | 6.10 dB | 6.45 dB (ff_cold) | extracted, ac |
| Gain step over mismatch | 5.5 to 6.5 dB | 6.00 dB | | 6.24 dB | extracted, ac, 20 samples |
| Gain, transient after lna_ctrl raises hl | at least 11 dB | 12.67 dB (ff_hot) | 13.25 dB | 13.25 dB (tt) | extracted, mode |
| Gain 0.5 us after hl changes, against settled | at most 0.5 dB | 0.001 dB (ss_hot, ff_hot) | 0.007 dB | 0.027 dB (ss_cold) | extracted, mode |
| S11, 2.40 to 2.48 GHz | at most -10 dB | -20.9 dB (tt) | -20.9 dB | -16.4 dB (ff_cold) | extracted, ac |
| Noise figure at 2.44 GHz | at most 8 dB | 3.62 dB (ff_cold) | 4.70 dB | 5.91 dB (ss_hot) | extracted, noise |
| IIP3, two tones | at least -5 dBm (goal -3 dBm) | -3.59 dBm (ff_cold) | -2.40 dBm | -1.97 dBm (ss_cold) | model |
| IIP3, two tones | | -2.16 dBm (tt) | -2.16 dBm | -0.85 dBm (ss_cold) | extracted, records at tt and ss_cold |
| Input 1 dB compression | | -8.6 dBm (ss_cold) | -8.4 dBm | -8.4 dBm (tt) | extracted, records at tt and ss_cold |
| Power at tt | at most 10 mW | | 9.57 mW | | extracted, power |
| Stability, least mu from 0.1 to 20 GHz | at least 1 | 1.35 (ss_hot) | 1.42 | 1.52 (ff_cold) | extracted, stability |
| Model gain against transistors | at most 1 dB | 0.19 dB (tt) | 0.19 dB | 0.20 dB (ss_cold) | model and extracted |
| Model NF against transistors | at most 0.5 dB | 0.15 dB (ff_cold) | 0.20 dB | 0.24 dB (ss_hot) | model and extracted |

At each corner:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| S12 at 2.44 GHz | -63.0 dB | -63.3 dB | -63.1 dB | -65.5 dB | -62.7 dB | extracted, stability |
| NF at 2.40 GHz | 4.64 dB | 4.35 dB | 5.81 dB | 3.59 dB | 4.94 dB | extracted, noise |
| NF at 2.44 GHz | 4.70 dB | 4.44 dB | 5.91 dB | 3.62 dB | 4.98 dB | extracted, noise |
| NF at 2.48 GHz | 4.77 dB | 4.55 dB | 6.03 dB | 3.66 dB | 5.02 dB | extracted, noise |
| IIP3, two tones | -2.40 dBm | -1.97 dBm | -2.00 dBm | -3.59 dBm | -2.37 dBm | model |
| Input 1 dB compression | -10.9 dBm | -11.5 dBm | -11.3 dBm | -11.9 dBm | -11.2 dBm | model |
| Output impedance at 2.44 GHz | 31.0 + j3.9 ohm | 36.8 + j4.2 ohm | 39.1 + j4.1 ohm | 23.0 + j2.8 ohm | 29.5 + j2.7 ohm | extracted, stability |
| out, DC level | 0.923 V | 0.786 V | 0.817 V | 1.052 V | 0.900 V | extracted, stability |
| Supply current, core and Ld | 5.32 mA | 3.85 mA | 4.98 mA | 5.57 mA | 6.75 mA | extracted, power |
| Power | 9.57 mW | 6.59 mW | 8.52 mW | 10.53 mW | 11.55 mW | extracted, power |

Every limit in HL, the HG IIP3 margin of -8.5 dBm, the model's NF agreement, gm1 times RS and
the bias loop are rows of the project's own. The power rows judge tt only, as the
specification's row does. A supply must be sized for the worst corner: 5.83 mA in HG and
6.75 mA in HL at ff_hot, where HL draws 11.55 mW, and HL also draws more than 10 mW at
ff_cold. Both stretch rows of the specification are met at every corner: S11 at -16.8 dB
at worst (ss_cold) and the noise figure at 3.42 dB at worst (ss_hot, 3.50 dB at 2.48 GHz). The
HL IIP3 goal of -3 dBm is missed at ff_cold, by the model (-3.59 dBm) and by the
transistors' own two-tone (-3.76 dBm, extracted, one `signoff sim benches/records.toml
two_tone_hl --corner ff_cold` run beside `make linearity`); it is met at the other four
corners. A stretch row is printed and gates nothing. The gain stays
above the 14 dB top of the spread goal at every corner, which the spread row allows.

S12 is the reverse transmission from out to the 50 ohm source through the board, with the
mixer's 150 fF at out and each port coupled through 1 nF, referred to 50 ohm at both ports.
The output impedance is out's own, with the input terminated in the 50 ohm source, the
mixer's capacitance and the port's coupling taken out. out's DC level is the follower's
output at the operating point, for a mixer coupled to it directly.

The model's compression points come from M1's and the follower's cubics, each held where it
turns over, and the follower's cut-off at its sink current. Where the transistors were run
(`make linearity`) the model reads under them: in HG by 1.8 dB at tt and 0.4 dB at ss_cold, in
HL by 2.5 dB at tt and 2.9 dB at ss_cold. Its IIP3 is within 0.25 dB of the transistors' in HG
at tt, ss_cold and ff_cold. In HL it reads under them by 0.2 dB at tt and 1.1 dB at ss_cold,
and 0.17 dB above them at ff_cold, the one HL corner where the model errs on the unsafe side.

### Noise

Each group's share of F - 1 at 2.44 GHz in HG, referred to the 50 ohm source at 290 K
(`make noise-budget`, on the extracted core, at tt and ss_hot):

| Group | tt | ss_hot |
|---|---|---|
| M1, the input device | 0.260 | 0.417 |
| Lg, the gate coil | 0.254 | 0.303 |
| M2, the cascode | 0.066 | 0.127 |
| RQ, the tank's damping resistor | 0.070 | 0.094 |
| MSF, the follower | 0.052 | 0.101 |
| RG, M1's gate fingers | 0.036 | 0.043 |
| RB, the gate bias resistor | 0.029 | 0.035 |
| Ld, the load coil | 0.027 | 0.042 |
| MSK, the follower's sink | 0.013 | 0.021 |
| Ls, the source coil | 0.013 | 0.015 |
| MD and the rest | 0.001 | 0.001 |
| F - 1 | 0.819 | 1.197 |
| NF | 2.60 dB | 3.42 dB |

## Curves

![Gain and S11 of both modes at the five corners, HG solid and HL dashed](ac_corners.png)

![Noise figure at the five corners](nf_corners.png)

![Two-tone products against input power, HG](linearity.png)

![Gain over the mismatch samples](gain_mismatch.png)

![Bias start-up](startup.png)

The plots are drawn by `doc/plot_ac.py` and `doc/plot_datasheet.py` (`make plots`) from the
tables of the run named above, and the transistors' two-tone points from `make linearity`.

## Model

`model/ilmatch.va` is a Verilog-A model of the amplifier with its board, for system runs. It
has three terminals (rf, out, gnd), takes the 50 ohm source at rf and drives the mixer's
capacitance at out. It holds the input network with the coils' losses, M1's drain current as a
cubic in its gate-source swing with its body effect, the cascode node, the tank, and the
follower's own cubic with its sink current as a limit, all as swings about the bias, with the
noise of the coils, RG, RB, M1, M2, RQ, MSF and MSK. One parameter set describes one mode. In
HL the set adds MD as a transconductance from the cascode node to AC ground with its channel
noise, and M2's and MD's currents as polynomials in the cascode node and drn, so that drn's
swing moves the split as it does in the circuit. OpenVAF compiles it (`make all` writes
`build/model/ilmatch.osdi`), and ngspice loads it with `osdi` and instantiates it as an N
device:

    .model lna ilmatch g1=35.4m g2=0.151 g3=0.0767 ...
    nlna rf out 0 lna

Its parameters at a corner are written by the model bench (`benches/model.py`) into
`parameters.txt` (HG) and `parameters_hl.txt` (HL) in its run folder. The fit and its
agreement with the transistors are in the design notes, under "Verilog-A model" and "The model
in HL". The parameters of the example line are those of tt in HG from the run named under
Electrical characteristics.

## Layout

![Layout of ilmatch_core](layout.png)

The core measures 158 x 139.4 um. `signoff run signoff/ilmatch_core.toml` finds no DRC error
in KLayout or Magic and matches its 81 kit devices (56 once netgen merges parallel devices) and
its 8 ports in LVS. M1 is two rows of 48 gate fingers of 2.5 um that share a middle gate bar,
so every finger is contacted at both ends (RG 1.72 ohm), and the power-down switches and en's
inverter sit in one row under the bias mirror.
