import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
F0 = 2.44e9
BAND = (2.40e9, 2.48e9)

# Stability bench's output port: its DC block and the mixer load that the board puts on out.
# Both are taken off S22 to give the core's own output impedance.
PORT_BLOCK = 1e-9
MIXER_LOAD = 150e-15

# Operating-point guard: design currents of M1 and of the core's own supply pin in each
# mode at every corner, from the ac bench's runs at tt. In HL the pin also carries MD (about
# half of M1) and the follower boost.
DESIGN_CURRENT = {"hg": {"i_m1": 2.2e-3, "i_core": 1.6e-3},
                  "hl": {"i_m1": 2.2e-3, "i_core": 3.2e-3}}
GUARD_RANGE = (0.5, 2.0)
GMD_HG_MAX = 0.1  # V, MD's gate in HG
HL_LEVEL = {"hg": (-0.1, 0.1), "hl": (0.9, 1.1)}  # hl as a fraction of the rail that drives it

SU_OFF = 0.2  # start-up gate at most this far up once the bias runs

# Figures printed when the operating point is outside the guard
FAILED = {"gain_db": -100.0, "s11_db": 100.0, "gm1_rs": 0.0, "nf_db": 100.0, "mu_min": 0.0,
          "power_mw": 100.0, "gain_hl_db": -100.0, "s11_hl_db": 100.0, "step_db": 100.0,
          "nf_hl_db": 100.0, "mu_hl_min": 0.0, "power_hl_mw": 100.0, "settle_db": 100.0,
          "gain_err_db": 100.0, "bias_pct": 100.0, "gain_err_long_db": 100.0,
          "gain_err_short_db": 100.0, "bias_long_pct": 100.0, "bias_short_pct": 100.0}
# Datasheet figures that no row judges, printed where their mode's guard fails
for name in ("nf_2400_db", "nf_2480_db", "nf_hl_2400_db", "nf_hl_2480_db", "s12_db",
             "s12_hl_db"):
    FAILED[name] = 100.0
for name in ("zout_re", "zout_im", "zout_hl_re", "zout_hl_im"):
    FAILED[name] = 1e6
for name in ("out_dc_v", "out_dc_hl_v"):
    FAILED[name] = -1.0
for name in ("current_ma", "current_hl_ma"):
    FAILED[name] = 100.0

# Columns of an operating-point table and of a transient's guard
POINT_COLUMNS = ["i_m1", "i_core", "v_hl", "v_vdd", "v_gmd"]

# Mode bench windows (benches/mode.sp places its tone bursts around them): ten cycles that
# end MODE_LEAD before a change of hl, ten from MODE_SETTLE after it, and the run's last ten.
MODE_PERIODS = 10
MODE_LEAD = 10e-9
MODE_SETTLE = 0.5e-6
MODE_COLUMNS = ["time", "vout", "vemf", "v_en", "v_ready", "v_rst", "v_enable", "v_request", "v_vdig",
                "i_vdig"]

# ready, as a fraction of vdig, is low below READY_LOW and high above READY_HIGH. It leaves the
# logic on the same clock edge as hl, so after a change of hl it is judged from READY_GRACE on,
# which covers its bridge's 1 ns edge and is far less than one 62.5 ns clock cycle.
READY_LOW = 0.1
READY_HIGH = 0.9
READY_GRACE = 5e-9
SETTLE_MAX_DB = 0.5  # gain 0.5 us after a change against its settled value

# Wake bench windows (benches/wake.sp places its bursts around them): ten cycles from WAKE_DELAY
# after each rise of en, the last ten that end WAKE_LEAD before en falls, and the run's last ten.
# The off current is the mean over the OFF_WINDOW that ends OFF_LEAD before each change of hl
# while en is low.
WAKE_PERIODS = 10
WAKE_DELAY = 2e-6
WAKE_LEAD = 10e-9
OFF_WINDOW = 10e-6
OFF_LEAD = 1e-6
WAKE_COLUMNS = ["time", "vout", "vemf", "v_en", "v_vdig", "i_supply"]
EN_HIGH = 0.9  # en as a fraction of its rail while the amplifier is judged
EN_LOW = 0.1  # and while its off current is


class TableError(Exception):
    pass


# TABLES

def read_table(path, columns):
    """Read a wrdata table (wr_vecnames, wr_singlescale) and return its named columns.

    Complex vectors take two columns under the same name and come back complex.
    """
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise TableError(f"{path}: unparsed value ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise TableError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise TableError(f"{path}: value not finite")

    table = {}
    for name in columns:
        places = [index for index, header in enumerate(names) if header == name]
        if len(places) == 1:
            table[name] = rows[:, places[0]]
        elif len(places) == 2:
            table[name] = rows[:, places[0]] + 1j * rows[:, places[1]]
        else:
            raise TableError(f"{path}: column {name} not found once or as a complex pair")
    return table


# OPERATING POINT

def guard_failures(point, mode="hg"):
    """Reasons why an operating point is not the amplifier's in this mode.

    The currents must lie within 0.5 to 2 times the mode's design values. Where the table
    holds them, hl must sit at the mode's level and, in HG, MD's gate gmd below GMD_HG_MAX.
    Transient tables are averaged, except gmd, whose highest value counts. hl and en are taken
    against the digital rail vdig where the table holds it (the logic drives them), else
    against vdd, and en must be high.
    """
    failures = []
    for name, design in DESIGN_CURRENT[mode].items():
        ratio = float(np.mean(point[name])) / design
        if not GUARD_RANGE[0] <= ratio <= GUARD_RANGE[1]:
            failures.append(f"{mode.upper()}: {name} at {ratio:.2f} x design")
    rail = "v_vdig" if "v_vdig" in point else "v_vdd"
    if "v_hl" in point and rail in point:
        level = float(np.mean(point["v_hl"]) / np.mean(point[rail]))
        low, high = HL_LEVEL[mode]
        if not low <= level <= high:
            failures.append(f"{mode.upper()}: hl at {level:.2f} x {rail[2:]}")
    if "v_en" in point and rail in point:
        level = float(np.mean(point["v_en"]) / np.mean(point[rail]))
        if level < EN_HIGH:
            failures.append(f"{mode.upper()}: en at {level:.2f} x {rail[2:]}")
    if mode == "hg" and "v_gmd" in point:
        gmd = float(np.max(point["v_gmd"]))
        if gmd > GMD_HG_MAX:
            failures.append(f"HG: gmd at {gmd:.3f} V")
    return failures


# FIGURES

def at_frequency(frequency, values, point):
    """Value at one frequency, interpolated inside the swept range only."""
    if not frequency[0] <= point <= frequency[-1]:
        raise TableError(f"{point:g} Hz lies outside the sweep {frequency[0]:g} to "
                         f"{frequency[-1]:g} Hz")
    return float(np.interp(point, frequency, values))


def at_f0(frequency, values):
    return at_frequency(frequency, values, F0)


def tone_amplitude(time, signal, frequency, periods):
    """Amplitude at one frequency over the last whole periods of a sampled waveform.

    Each product is integrated by the trapezoid rule, so the simulator's uneven time steps
    need no resampling.
    """
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise ValueError("record shorter than the analysis window")
    inside = time >= start
    grid = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    phase = 2 * math.pi * frequency * grid
    length = grid[-1] - grid[0]
    in_phase = np.trapezoid(values * np.cos(phase), grid) * 2 / length
    quadrature = np.trapezoid(values * np.sin(phase), grid) * 2 / length
    return math.hypot(in_phase, quadrature)


def transducer_gain_db(out, emf):
    """Gain 2*Vout/Vemf in dB, from amplitudes or complex phasors."""
    return 20 * math.log10(2 * abs(out) / abs(emf))


def s11_db(zin):
    return 20 * np.log10(np.abs((zin - RS) / (zin + RS)))


def noise_figure_db(added_noise):
    """NF from the input-referred density (V/rtHz) of all noise but the source's own.

    The source resistor is noiseless in the deck, so its 290 K share is added here.
    """
    return 10 * math.log10(1 + added_noise ** 2 / (4 * BOLTZMANN * T0 * RS))


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu of the input port; above 1 means unconditionally stable."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def settle_percent(time, bias, current, su, design_current):
    """Worst of the three start-up errors in percent, capped at 100 (a bias that never started).

    bias holds the guarded waveforms (M1 gate voltage and current), taken at 12 us against
    40 us. M1's current at 40 us must lie within 0.5 to 2 times its design value, and the
    start-up gate su must be below SU_OFF, where MSU passes under 0.1 % of the reference.
    """
    early, final = 12e-6, 40e-6
    if time[0] > early or time[-1] < final:
        raise ValueError("record does not span 12 to 40 us")

    current_final = float(np.interp(final, time, current))
    low, high = GUARD_RANGE[0] * design_current, GUARD_RANGE[1] * design_current
    if current_final <= 0:
        return 100.0

    settle = max(abs(np.interp(early, time, wave) / np.interp(final, time, wave) - 1)
                 for wave in bias)
    window = max(0.0, 1 - current_final / low, current_final / high - 1)
    leak = max(0.0, float(np.interp(final, time, su)) / SU_OFF - 1)
    return min(100.0, 100 * max(settle, window, leak))


def gm_times_rs(source_current, gate_source, resistance):
    """gm1 times RS, from the small-signal source current over vgs at low frequency."""
    return float((source_current / gate_source).real) * resistance


def window_amplitude(time, signal, stop, periods):
    """Amplitude at 2.44 GHz over the whole periods that end at stop."""
    inside = time < stop
    grid = np.concatenate((time[inside], [stop]))
    values = np.concatenate((signal[inside], [np.interp(stop, time, signal)]))
    return tone_amplitude(grid, values, F0, periods)


def crossings(time, level):
    """Times at which a level (as a fraction of its rail) rises and falls through one half."""
    above = level > 0.5
    rises, falls = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        before, after = level[index], level[index + 1]
        share = (0.5 - before) / (after - before)
        moment = float(time[index] + share * (time[index + 1] - time[index]))
        (falls if above[index] else rises).append(moment)
    return rises, falls


def mode_edges(time, level):
    """Times at which hl (as a fraction of its rail) rises and then falls through one half."""
    rises, falls = crossings(time, level)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise ValueError("hl does not rise once and then fall once")
    return rises[0], falls[0]


def mean_over_time(time, values):
    """Mean of a waveform over its record, weighted by the simulator's uneven steps."""
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def ready_failures(time, ready, rise, fall, stops, length):
    """Reasons why ready (as a fraction of vdig) was high without the gain settled.

    ready must be low from the start of the record to hl's rise (the start-up hold), and from
    each change of hl to the end of the window 0.5 us later. It must be high throughout the
    settled windows before hl falls and at the end of the record.
    """
    def span(start, stop):
        return ready[(time >= start) & (time <= stop)]

    low = {"before HL is entered": (time[0], rise),
           "after HL is entered": (rise + READY_GRACE, stops["hl_early"]),
           "after HL is left": (fall + READY_GRACE, stops["hg_early"])}
    high = {"in settled HL": (stops["hl"] - length, stops["hl"]),
            "in settled HG at the end": (stops["hg_end"] - length, stops["hg_end"])}

    failures = []
    for name, (start, stop) in low.items():
        values = span(start, stop)
        if values.size == 0 or np.max(values) >= READY_LOW:
            failures.append(f"ready not low {name}")
    for name, (start, stop) in high.items():
        values = span(start, stop)
        if values.size == 0 or np.min(values) <= READY_HIGH:
            failures.append(f"ready not high {name}")
    return failures


def en_failures(time, en, released, rise):
    """Reasons why en (as a fraction of vdig) did not follow rx_en, held high, out of reset.

    en must be low up to reset's release, rise once between the release and hl's rise, and
    stay high from READY_GRACE after its rise to the end of the record.
    """
    rises, falls = crossings(time, en)
    if len(rises) != 1 or falls or not released < rises[0] < rise:
        return ["en does not rise once, between reset's release and hl's rise"]

    failures = []
    before = en[time <= released]
    after = en[time >= rises[0] + READY_GRACE]
    if before.size == 0 or np.max(before) >= READY_LOW:
        failures.append("en not low before reset's release")
    if after.size == 0 or np.min(after) <= READY_HIGH:
        failures.append("en not high from its rise to the end")
    return failures


# BENCHES

def read_point(folder, name, extra=()):
    return read_table(os.path.join(folder, name), POINT_COLUMNS + list(extra))


def failed(*names):
    return {name: FAILED[name] for name in names}


def bench_function(folder):
    table = read_table(os.path.join(folder, "tone.txt"), ["time", "vout", "vemf"] + POINT_COLUMNS)
    failures = guard_failures(table)
    if failures:
        return failed("gain_db"), failures
    out = tone_amplitude(table["time"], table["vout"], F0, 10)
    emf = tone_amplitude(table["time"], table["vemf"], F0, 10)
    return {"gain_db": transducer_gain_db(out, emf)}, []


def gain_and_match(path):
    """Gain at 2.44 GHz and the worst S11 from 2.40 to 2.48 GHz of an ac table."""
    table = read_table(path, ["frequency", "vout", "vemf", "zin"])
    frequency = table["frequency"].real
    out = at_f0(frequency, np.abs(table["vout"]))
    emf = at_f0(frequency, np.abs(table["vemf"]))
    band = (frequency >= 2.40e9 * (1 - 1e-9)) & (frequency <= 2.48e9 * (1 + 1e-9))
    if np.count_nonzero(band) < 2:
        raise TableError(f"{path}: fewer than two points from 2.40 to 2.48 GHz")
    return transducer_gain_db(out, emf), float(np.max(s11_db(table["zin"][band])))


def bench_ac(folder):
    point = read_point(folder, "op.txt", ["r_s"])
    hg_failures = guard_failures(point)
    hl_failures = guard_failures(read_point(folder, "op_hl.txt"), "hl")

    if hg_failures:
        figures = failed("gain_db", "s11_db", "gm1_rs")
    else:
        small_signal = read_table(os.path.join(folder, "gm.txt"), ["i_src", "v_gs"])
        gain, match = gain_and_match(os.path.join(folder, "ac.txt"))
        figures = {"gain_db": gain, "s11_db": match,
                   "gm1_rs": gm_times_rs(small_signal["i_src"][0], small_signal["v_gs"][0],
                                         float(point["r_s"][0]))}

    if hl_failures:
        figures.update(failed("gain_hl_db", "s11_hl_db"))
    else:
        gain, match = gain_and_match(os.path.join(folder, "ac_hl.txt"))
        figures.update({"gain_hl_db": gain, "s11_hl_db": match})

    if hg_failures or hl_failures:
        figures.update(failed("step_db"))
    else:
        figures["step_db"] = figures["gain_db"] - figures["gain_hl_db"]
    return figures, hg_failures + hl_failures


def noise_at(point):
    """Reader of the noise figure at one frequency from a mode's noise table."""
    def reduce(folder, suffix):
        table = read_table(os.path.join(folder, f"noise{suffix}.txt"),
                           ["frequency", "inoise_spectrum"])
        return noise_figure_db(at_frequency(table["frequency"].real,
                                            table["inoise_spectrum"].real, point))
    return reduce


def each_mode(folder, figures):
    """Small-signal figures in HG and in HL, each failed on its own mode's guard.

    figures holds (HG name, HL name, reduce), where reduce takes the run folder and the
    mode's table suffix ("" or "_hl").
    """
    values, failures = {}, []
    for index, (mode, suffix) in enumerate((("hg", ""), ("hl", "_hl"))):
        mode_failures = guard_failures(read_point(folder, f"op{suffix}.txt"), mode)
        failures += mode_failures
        for figure in figures:
            name, reduce = figure[index], figure[2]
            values[name] = FAILED[name] if mode_failures else reduce(folder, suffix)
    return values, failures


def bench_noise(folder):
    return each_mode(folder, [("nf_db", "nf_hl_db", noise_at(F0)),
                              ("nf_2400_db", "nf_hl_2400_db", noise_at(BAND[0])),
                              ("nf_2480_db", "nf_hl_2480_db", noise_at(BAND[1]))])


S_NAMES = ["S_1_1", "S_1_2", "S_2_1", "S_2_2"]


def two_port(folder, suffix):
    table = read_table(os.path.join(folder, f"sp{suffix}.txt"), ["frequency"] + S_NAMES)
    return table["frequency"].real, [table[name] for name in S_NAMES]


def least_mu(folder, suffix):
    return float(np.min(mu_factor(*two_port(folder, suffix)[1])))


def isolation_db(folder, suffix):
    """|S12| at 2.44 GHz in dB."""
    frequency, (_, s12, _, _) = two_port(folder, suffix)
    return 20 * math.log10(at_f0(frequency, np.abs(s12)))


def output_impedance(s22):
    """The core's impedance at out from S22 at 2.44 GHz, less the port's DC block and the
    mixer load in parallel with it."""
    omega = 2 * math.pi * F0
    port = RS * (1 + s22) / (1 - s22) - 1 / (1j * omega * PORT_BLOCK)
    return 1 / (1 / port - 1j * omega * MIXER_LOAD)


def output_impedance_at_f0(folder, suffix):
    frequency, (_, _, _, s22) = two_port(folder, suffix)
    return output_impedance(at_f0(frequency, s22.real) + 1j * at_f0(frequency, s22.imag))


def out_level(folder, suffix):
    return float(read_table(os.path.join(folder, f"op{suffix}.txt"), ["v_out"])["v_out"][0])


def bench_stability(folder):
    return each_mode(folder, [
        ("mu_min", "mu_hl_min", least_mu),
        ("s12_db", "s12_hl_db", isolation_db),
        ("zout_re", "zout_hl_re", lambda *run: output_impedance_at_f0(*run).real),
        ("zout_im", "zout_hl_im", lambda *run: output_impedance_at_f0(*run).imag),
        ("out_dc_v", "out_dc_hl_v", out_level)])


def bench_power(folder):
    """Supply power and current, the Ld branch included, in each mode."""
    figures, failures = {}, []
    for mode, name, power, current in (("hg", "power.txt", "power_mw", "current_ma"),
                                       ("hl", "power_hl.txt", "power_hl_mw", "current_hl_ma")):
        table = read_table(os.path.join(folder, name), ["time", "power"] + POINT_COLUMNS)
        mode_failures = guard_failures(table, mode)
        failures += mode_failures
        if mode_failures:
            figures.update(failed(power, current))
        else:
            mean_power = mean_over_time(table["time"], table["power"])
            figures[power] = 1e3 * mean_power
            figures[current] = 1e3 * mean_power / mean_over_time(table["time"], table["v_vdd"])
    return figures, failures


def digital_record(folder, name, columns):
    """A record whose pins come from lna_ctrl's buffers on vdig, with vdig up throughout."""
    table = read_table(os.path.join(folder, name), columns + POINT_COLUMNS)
    if not np.all(table["v_vdig"] > 0):
        raise ValueError(f"{name}: vdig is not up throughout the record")
    return table


def bench_mode(folder):
    table = digital_record(folder, "mode.txt", MODE_COLUMNS)
    time = table["time"]
    rail = {name: table[name] / table["v_vdig"]
            for name in ("v_hl", "v_en", "v_ready", "v_rst", "v_enable", "v_request")}
    if not np.all(rail["v_enable"] > READY_HIGH):
        raise ValueError("mode.txt: rx_en is not high throughout the record")
    rise, fall = mode_edges(time, rail["v_hl"])
    length = MODE_PERIODS / F0
    stops = {"hg": rise - MODE_LEAD, "hl_early": rise + MODE_SETTLE + length,
             "hl": fall - MODE_LEAD, "hg_early": fall + MODE_SETTLE + length,
             "hg_end": time[-1]}
    order = [time[0]] + list(stops.values())
    if min(np.diff(order)) < length:
        raise ValueError("mode.txt: windows overlap or fall outside the record")

    emfs = {window: window_amplitude(time, table["vemf"], stop, MODE_PERIODS)
            for window, stop in stops.items()}
    if not min(emfs.values()) >= 0.99 * max(emfs.values()) > 0:
        raise ValueError("mode.txt: the tone is not at full amplitude in every window")
    gains = {window: transducer_gain_db(window_amplitude(time, table["vout"], stop, MODE_PERIODS),
                                        emfs[window])
             for window, stop in stops.items()}

    def during(windows):
        inside = np.zeros_like(time, dtype=bool)
        for window in windows:
            inside |= (time >= stops[window] - length) & (time <= stops[window])
        return {name: table[name][inside] for name in POINT_COLUMNS + ["v_vdig"]}

    hg_point, hl_point = during(["hg", "hg_end"]), during(["hl"])
    hg_failures = guard_failures(hg_point)
    hl_failures = guard_failures(hl_point, "hl")
    figures = {"gain_db": gains["hg"], "gain_hl_db": gains["hl"],
               "settle_db": max(abs(gains["hl_early"] - gains["hl"]),
                                abs(gains["hg_early"] - gains["hg_end"]))}
    if hg_failures:
        figures.update(failed("gain_db", "settle_db"))
    if hl_failures:
        figures.update(failed("gain_hl_db", "settle_db"))
    figures.update({"i_core_hg_ma": 1e3 * float(np.mean(hg_point["i_core"])),
                    "i_core_hl_ma": 1e3 * float(np.mean(hl_point["i_core"])),
                    "gmd_hg_v": float(np.max(hg_point["v_gmd"])),
                    "i_vdig_na": 1e9 * mean_over_time(time, table["i_vdig"])})

    # Start-up hold and exit, from reset's release and the request's last fall
    released = crossings(time, rail["v_rst"])[0]
    dropped = [moment for moment in crossings(time, rail["v_request"])[1] if moment < fall]
    if not released or released[0] > rise or not dropped:
        raise ValueError("mode.txt: reset is not released before hl rises, "
                         "or the request never falls before hl does")
    figures["hold_us"] = 1e6 * (rise - released[0])
    figures["exit_us"] = 1e6 * (fall - dropped[-1])

    enable = en_failures(time, rail["v_en"], released[0], rise)
    for reason in enable:
        print(f"measure.py: en_ok is 0: {reason}", file=sys.stderr)
    figures["en_ok"] = 0.0 if enable else 1.0
    if not enable:
        figures["en_us"] = 1e6 * (crossings(time, rail["v_en"])[0][0] - released[0])

    ready = ready_failures(time, rail["v_ready"], rise, fall, stops, length)
    if figures["settle_db"] > SETTLE_MAX_DB:
        ready.append(f"gain 0.5 us after a change not within {SETTLE_MAX_DB} dB of settled")
    for reason in ready:
        print(f"measure.py: ready_ok is 0: {reason}", file=sys.stderr)
    figures["ready_ok"] = 0.0 if ready else 1.0
    return figures, hg_failures + hl_failures


def bench_startup(folder):
    table = read_table(os.path.join(folder, "startup.txt"),
                       ["time", "vgate", "i_m1", "v_su"])
    figure = settle_percent(table["time"], [table["vgate"], table["i_m1"]],
                            table["i_m1"], table["v_su"], DESIGN_CURRENT["hg"]["i_m1"])
    return {"settle_pct": figure}, []


def wake_windows(time, en, hl):
    """Stops of the wake bench's tone windows and its two off windows, from en and hl.

    en must rise, fall and rise again, and hl must rise and fall once while en is still low.
    """
    rises, falls = crossings(time, en)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise ValueError("en does not rise, fall and rise again")
    hl_rises, hl_falls = crossings(time, hl)
    if (len(hl_rises) != 1 or len(hl_falls) != 1
            or not time[0] + OFF_WINDOW <= hl_rises[0] - OFF_WINDOW
            or not hl_rises[0] + OFF_WINDOW <= hl_falls[0] < rises[0]):
        raise ValueError("hl does not rise and fall once, an off window apart, before en rises")

    length = WAKE_PERIODS / F0
    stops = {"early": rises[0] + WAKE_DELAY + length, "settled": falls[0] - WAKE_LEAD,
             "early_short": rises[1] + WAKE_DELAY + length, "settled_short": time[-1]}
    order = [rises[0]] + list(stops.values())[:2] + [rises[1]] + list(stops.values())[2:]
    if min(np.diff(order)) < length:
        raise ValueError("windows overlap or fall outside the record")
    offs = {"hg": (hl_rises[0] - OFF_WINDOW, hl_rises[0] - OFF_LEAD),
            "hl": (hl_falls[0] - OFF_WINDOW, hl_falls[0] - OFF_LEAD)}
    return stops, offs


def bench_wake(folder):
    table = digital_record(folder, "wake.txt", WAKE_COLUMNS)
    time = table["time"]
    en = table["v_en"] / table["v_vdig"]
    hl = table["v_hl"] / table["v_vdig"]
    stops, offs = wake_windows(time, en, hl)
    length = WAKE_PERIODS / F0

    def inside(stop):
        return (time >= stop - length) & (time <= stop)

    emfs = {window: window_amplitude(time, table["vemf"], stop, WAKE_PERIODS)
            for window, stop in stops.items()}
    if not min(emfs.values()) >= 0.99 * max(emfs.values()) > 0:
        raise ValueError("wake.txt: the tone is not at full amplitude in every window")
    gains, currents = {}, {}
    for window, stop in stops.items():
        out = window_amplitude(time, table["vout"], stop, WAKE_PERIODS)
        gains[window] = transducer_gain_db(out, emfs[window])
        currents[window] = mean_over_time(time[inside(stop)], table["i_m1"][inside(stop)])

    settled = inside(stops["settled"]) | inside(stops["settled_short"])
    failures = guard_failures({name: table[name][settled]
                               for name in POINT_COLUMNS + ["v_en", "v_vdig"]})
    # Each wake's own figures go to the datasheet, the worse of the two to the rows
    wakes = {"long": ("early", "settled"), "short": ("early_short", "settled_short")}
    if failures:
        figures = failed("gain_err_db", "bias_pct", *[f"gain_err_{wake}_db" for wake in wakes],
                         *[f"bias_{wake}_pct" for wake in wakes])
    else:
        figures = {}
        for wake, (early, final) in wakes.items():
            figures[f"gain_err_{wake}_db"] = abs(gains[early] - gains[final])
            figures[f"bias_{wake}_pct"] = 100 * abs(currents[early] / currents[final] - 1)
        figures["gain_err_db"] = max(figures[f"gain_err_{wake}_db"] for wake in wakes)
        figures["bias_pct"] = max(figures[f"bias_{wake}_pct"] for wake in wakes)

    for mode, (start, stop) in offs.items():
        span = (time >= start) & (time <= stop)
        if np.count_nonzero(span) < 2:
            raise ValueError(f"wake.txt: fewer than two points in the off window with hl {mode}")
        low, high = HL_LEVEL[mode]
        if np.max(en[span]) > EN_LOW or not low <= float(np.mean(hl[span])) <= high:
            raise ValueError(f"wake.txt: en is not low, or hl not at its level, off in {mode.upper()}")
        figures[f"off_{mode}_ua"] = 1e6 * mean_over_time(time[span], table["i_supply"][span])
    figures["off_current_ua"] = max(figures["off_hg_ua"], figures["off_hl_ua"])
    return figures, failures


BENCHES = {"function": bench_function, "ac": bench_ac, "noise": bench_noise,
           "stability": bench_stability, "power": bench_power, "startup": bench_startup,
           "mode": bench_mode, "wake": bench_wake}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures, failures = BENCHES[argv[1]](folder)
    except (TableError, ValueError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"operating point outside the guard: {failure}", file=sys.stderr)
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
