import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
F0 = 2.44e9

# Operating-point guard: design currents of M1 and of the core's own supply pin
# (follower and bias) at every corner
DESIGN_CURRENT = {"i_m1": 2.2e-3, "i_core": 1.2e-3}
GUARD_RANGE = (0.5, 2.0)

SU_OFF = 0.2  # start-up gate at most this far up once the bias runs

# Figures printed when the operating point is outside the guard
FAILED = {"gain_db": -100.0, "s11_db": 100.0, "gm1_rs": 0.0, "nf_db": 100.0, "mu_min": 0.0,
          "power_mw": 100.0}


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

def guard_failures(currents):
    """Names of the guarded currents outside 0.5 to 2 times their design value."""
    failures = []
    for name, design in DESIGN_CURRENT.items():
        ratio = float(np.mean(currents[name])) / design
        if not GUARD_RANGE[0] <= ratio <= GUARD_RANGE[1]:
            failures.append(f"{name} at {ratio:.2f} x design")
    return failures


# FIGURES

def at_f0(frequency, values):
    """Value at 2.44 GHz, interpolated inside the swept range only."""
    if not frequency[0] <= F0 <= frequency[-1]:
        raise TableError(f"2.44 GHz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(F0, frequency, values))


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


# BENCHES

def bench_function(folder):
    table = read_table(os.path.join(folder, "tone.txt"),
                       ["time", "vout", "vemf", "i_m1", "i_core"])
    failures = guard_failures({"i_m1": table["i_m1"], "i_core": table["i_core"]})
    if failures:
        return {"gain_db": FAILED["gain_db"]}, failures
    out = tone_amplitude(table["time"], table["vout"], F0, 10)
    emf = tone_amplitude(table["time"], table["vemf"], F0, 10)
    return {"gain_db": transducer_gain_db(out, emf)}, []


def read_operating_point(folder, extra=()):
    return read_table(os.path.join(folder, "op.txt"), ["i_m1", "i_core", *extra])


def bench_ac(folder):
    point = read_operating_point(folder, ["r_s"])
    failures = guard_failures(point)
    if failures:
        return {name: FAILED[name] for name in ("gain_db", "s11_db", "gm1_rs")}, failures
    small_signal = read_table(os.path.join(folder, "gm.txt"), ["i_src", "v_gs"])
    table = read_table(os.path.join(folder, "ac.txt"), ["frequency", "vout", "vemf", "zin"])
    frequency = table["frequency"].real
    out = at_f0(frequency, np.abs(table["vout"]))
    emf = at_f0(frequency, np.abs(table["vemf"]))
    band = (frequency >= 2.40e9 * (1 - 1e-9)) & (frequency <= 2.48e9 * (1 + 1e-9))
    if np.count_nonzero(band) < 2:
        raise TableError("ac.txt: fewer than two points from 2.40 to 2.48 GHz")
    return {"gain_db": transducer_gain_db(out, emf),
            "s11_db": float(np.max(s11_db(table["zin"][band]))),
            "gm1_rs": gm_times_rs(small_signal["i_src"][0], small_signal["v_gs"][0],
                                  float(point["r_s"][0]))}, []


def bench_noise(folder):
    failures = guard_failures(read_operating_point(folder))
    if failures:
        return {"nf_db": FAILED["nf_db"]}, failures
    table = read_table(os.path.join(folder, "noise.txt"), ["frequency", "inoise_spectrum"])
    density = at_f0(table["frequency"].real, table["inoise_spectrum"].real)
    return {"nf_db": noise_figure_db(density)}, []


def bench_stability(folder):
    failures = guard_failures(read_operating_point(folder))
    if failures:
        return {"mu_min": FAILED["mu_min"]}, failures
    names = ["S_1_1", "S_1_2", "S_2_1", "S_2_2"]
    table = read_table(os.path.join(folder, "sp.txt"), ["frequency"] + names)
    mu = mu_factor(*(table[name] for name in names))
    return {"mu_min": float(np.min(mu))}, []


def bench_power(folder):
    table = read_table(os.path.join(folder, "power.txt"),
                       ["time", "power", "i_m1", "i_core"])
    failures = guard_failures({"i_m1": table["i_m1"], "i_core": table["i_core"]})
    if failures:
        return {"power_mw": FAILED["power_mw"]}, failures
    time = table["time"]
    mean_power = np.trapezoid(table["power"], time) / (time[-1] - time[0])
    return {"power_mw": 1e3 * mean_power}, []


def bench_startup(folder):
    table = read_table(os.path.join(folder, "startup.txt"),
                       ["time", "vgate", "i_m1", "v_su"])
    figure = settle_percent(table["time"], [table["vgate"], table["i_m1"]],
                            table["i_m1"], table["v_su"], DESIGN_CURRENT["i_m1"])
    return {"settle_pct": figure}, []


BENCHES = {"function": bench_function, "ac": bench_ac, "noise": bench_noise,
           "stability": bench_stability, "power": bench_power, "startup": bench_startup}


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
