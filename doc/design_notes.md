# ilmatch design notes

## First-cut sizing at tt

We sized from the three expressions of the specification with f0 = 2.44 GHz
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

`signoff sim signoff/ilmatch.toml noise --corner ss_hot` gives NF = 3.82 dB against the
4.5 dB row. The same run with RG shorted gives 3.47 dB, and with RG = 12 ohm (fingers
contacted at one end) 4.38 dB.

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

## Open after the first cut

- **Gain spread.** The corners span 16.56 dB (ss_cold) to 19.86 dB (ff_cold) and the mismatch
  samples add 0.77 dB of range, so gain_spread_db reads 3.30 dB against 3 dB. The core is in
  strong inversion and holds its own gm (gm·RS is 0.78 at tt), but its current moves from
  29.7 uA at ss_cold to 85 uA at ff_hot, and M1 in moderate inversion has gm about
  proportional to I^0.8, so gm1 spans 21.4 mS (ss_cold) to 45.5 mS (ff_cold). M1's current
  also runs 13.3 times MR's at tt rather than 12, because its drain sits at 0.94 V against
  MR's 0.73 V. M1 runs from 0.59 (ss_cold) to 1.86 (ff_hot) times its design current, close
  to both edges of the benches' guard. Two changes are to be tried with the corners: a core at M1's
  inversion level (same gm/Id, long channel for matching), and MR run at M1's drain voltage.
- **Follower sink.** MSK's gm is 1.9 to 3.2 mS over the corners against the plan's 2.5 mS,
  MSF's gm is under 15 mS at ss_cold and ss_hot (12.8 and 14.4 mS), MSF carries 0.59 mA at
  ss_cold against the 0.7 mA
  that the linearity budget asks, and the MKR leg falls out of saturation at ff_hot (0.90 of
  its share). A degeneration of MSK by 12 parallel resistor units, with three strings of five
  under MKR, holds the sink under 2.4 mS in a block run but leaves 0.14 V for the MKR leg at
  ss_hot. These wait for the linearity budget of the model.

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
- **Input match.** The drawn core loses up to 1.7 dB of gain (at ss_cold) and most of its
  match margin. At tt Zin at 2.44 GHz is 47.9 + j21.8 ohm, so the input now resonates below
  the band, and S11 rises to -10.1 dB at ss_cold. A copy of the tt deck without g's wiring
  capacitance gives -18.1 dB, and one without the 34 fF from rfin to vss (Cdc's bottom plates
  over the substrate) gives -15.0 dB. The coils or Cex have to be set again on the extracted
  core.

  | Corner | Gain, drawn | Gain, schematic | S11, drawn | S11, schematic |
  |---|---|---|---|---|
  | tt | 18.27 dB | 19.18 dB | -11.8 dB | -20.9 dB |
  | ss_cold | 16.87 dB | 18.61 dB | -10.1 dB | -19.6 dB |
  | ss_hot | 17.37 dB | 19.10 dB | -10.5 dB | -20.3 dB |
  | ff_cold | 18.99 dB | 19.23 dB | -15.3 dB | -14.0 dB |
  | ff_hot | 18.33 dB | 18.73 dB | -14.0 dB | -15.5 dB |

  S11 is the worst from 2.40 to 2.48 GHz. The schematic figures are from
  `signoff sim signoff/ilmatch.toml ac` at each corner.
