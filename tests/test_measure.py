import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402


def bench_folder(tmp_path, **files):
    """A run folder holding copies of the named cases."""
    for target, case in files.items():
        shutil.copy(os.path.join(CASES, case), tmp_path / f"{target}.txt")
    return str(tmp_path)


def both_modes(tmp_path, hg="op_good.txt", hl="op_hl_good.txt", **files):
    """A run folder with an operating point for each mode and the same tables in both."""
    for name, case in list(files.items()):
        files.setdefault(f"{name}_hl", case)
    return bench_folder(tmp_path, op=hg, op_hl=hl, **files)


# TONE AMPLITUDE

def uneven_time(stop, steps, seed=3):
    steps_ps = np.random.default_rng(seed).uniform(1e-12, 9e-12, steps)
    time = np.concatenate(([0.0], np.cumsum(steps_ps)))
    return time[time <= stop]


def test_tone_amplitude_of_a_known_sine_with_offset_and_harmonic():
    time = uneven_time(20 / measure.F0, 20000)
    omega = 2 * math.pi * measure.F0
    signal = 1.0 + 0.37 * np.sin(omega * time + 0.4) + 0.1 * np.cos(2 * omega * time)
    assert measure.tone_amplitude(time, signal, measure.F0, 10) == pytest.approx(0.37, rel=2e-3)


def test_tone_amplitude_ignores_what_came_before_the_window():
    time = uneven_time(30 / measure.F0, 30000)
    omega = 2 * math.pi * measure.F0
    amplitude = np.where(time < 15 / measure.F0, 1.0, 0.2)
    signal = amplitude * np.sin(omega * time)
    assert measure.tone_amplitude(time, signal, measure.F0, 10) == pytest.approx(0.2, rel=2e-3)


def test_tone_amplitude_refuses_a_short_record():
    time = uneven_time(5 / measure.F0, 5000)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, np.sin(time), measure.F0, 10)


def test_transducer_gain_counts_twice_the_output():
    assert measure.transducer_gain_db(0.5, 0.1) == pytest.approx(20.0)
    assert measure.transducer_gain_db(0.05, 0.1) == pytest.approx(0.0)


# MATCH AND NOISE

def test_s11_of_known_loads():
    assert measure.s11_db(np.array([100.0]))[0] == pytest.approx(20 * math.log10(1 / 3))
    assert measure.s11_db(np.array([25.0]))[0] == pytest.approx(20 * math.log10(1 / 3))
    assert measure.s11_db(np.array([50 + 50j]))[0] == pytest.approx(
        20 * math.log10(50 / abs(100 + 50j)))


def test_noise_figure_of_an_added_noise_equal_to_the_source():
    source = math.sqrt(4 * measure.BOLTZMANN * 290 * 50)
    assert measure.noise_figure_db(source) == pytest.approx(10 * math.log10(2))
    assert measure.noise_figure_db(2 * source) == pytest.approx(10 * math.log10(5))
    assert measure.noise_figure_db(0.0) == 0.0


def test_noise_bench_reads_the_density_at_f0(tmp_path):
    folder = both_modes(tmp_path, noise="noise_around_f0.txt")
    figures, failures = measure.bench_noise(folder)
    assert failures == []
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert figures["nf_hl_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_noise_bench_reads_each_band_edge(tmp_path):
    folder = both_modes(tmp_path, noise="noise_around_f0.txt")
    figures, _ = measure.bench_noise(folder)
    assert figures["nf_2400_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert figures["nf_2480_db"] == pytest.approx(10 * math.log10(5), abs=1e-4)
    assert figures["nf_hl_2480_db"] == pytest.approx(10 * math.log10(5), abs=1e-4)


def test_noise_sweep_that_misses_f0_is_an_error(tmp_path):
    folder = both_modes(tmp_path, noise="noise_below_f0.txt")
    with pytest.raises(measure.TableError):
        measure.bench_noise(folder)


@pytest.mark.parametrize("case", ["ac_worst_low.txt", "ac_worst_high.txt"])
def test_ac_takes_the_worst_s11_inside_the_band_only(tmp_path, case):
    folder = both_modes(tmp_path, ac=case, gm="gm_known.txt")
    figures, failures = measure.bench_ac(folder)
    assert failures == []
    assert figures["s11_db"] == pytest.approx(20 * math.log10(50 / 150))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5))


# GM1 TIMES RS

def test_gm_times_rs_of_a_known_stage():
    assert measure.gm_times_rs(0.003 + 0.009j, 0.1 + 0.3j, 1400.0) == pytest.approx(42.0)
    assert measure.gm_times_rs(0.006 + 0.0j, 0.1 + 0.0j, 1400.0) == pytest.approx(84.0)


def test_gm_times_rs_keeps_the_sign_of_an_inverted_probe():
    assert measure.gm_times_rs(-0.003 - 0.009j, 0.1 + 0.3j, 1400.0) == pytest.approx(-42.0)


def test_ac_bench_prints_gm1_rs(tmp_path):
    folder = both_modes(tmp_path, ac="ac_worst_low.txt", gm="gm_known.txt")
    figures, failures = measure.bench_ac(folder)
    assert failures == []
    assert figures["gm1_rs"] == pytest.approx(42.0)


def test_ac_bench_fails_on_a_ragged_gm_table(tmp_path):
    folder = both_modes(tmp_path, ac="ac_worst_low.txt", gm="gm_ragged.txt")
    with pytest.raises(measure.TableError):
        measure.bench_ac(folder)


def test_ac_bench_fails_without_its_gm_table(tmp_path):
    folder = both_modes(tmp_path, ac="ac_worst_low.txt")
    with pytest.raises(measure.TableError):
        measure.bench_ac(folder)


# STABILITY

def test_mu_of_known_two_ports():
    zero, half = np.array([0j]), np.array([0.5 + 0j])
    assert measure.mu_factor(zero, half, half, zero)[0] == pytest.approx(4.0)
    assert measure.mu_factor(zero, zero, np.array([3 + 0j]), np.array([0.5j]))[0] == \
        pytest.approx(2.0)


def test_mu_looks_into_the_input_port():
    small = np.array([0.1 + 0j])
    forward = measure.mu_factor(np.array([0.5 + 0j]), small, small, np.array([0j]))[0]
    reverse = measure.mu_factor(np.array([0j]), small, small, np.array([0.5 + 0j]))[0]
    assert forward == pytest.approx(0.75 / 0.015)
    assert reverse == pytest.approx(1 / 0.51)


def test_mu_below_one_for_an_unstable_two_port():
    mu = measure.mu_factor(np.array([0.9 + 0j]), np.array([0.3 + 0j]),
                           np.array([3.0 + 0j]), np.array([0.9 + 0j]))[0]
    assert mu < 1


@pytest.mark.parametrize("case", ["sp_worst_first.txt", "sp_worst_last.txt"])
def test_stability_takes_the_least_mu_in_either_order(tmp_path, case):
    folder = both_modes(tmp_path, sp=case)
    figures, failures = measure.bench_stability(folder)
    assert failures == []
    assert figures["mu_min"] == pytest.approx(1 / 0.51)
    assert figures["mu_hl_min"] == pytest.approx(1 / 0.51)


def test_isolation_and_output_impedance_of_a_known_port(tmp_path):
    folder = both_modes(tmp_path, sp="sp_known_port.txt")
    figures, failures = measure.bench_stability(folder)
    assert failures == []
    assert figures["s12_db"] == pytest.approx(-40.0)
    assert figures["zout_re"] == pytest.approx(40.0, abs=1e-3)
    assert figures["zout_im"] == pytest.approx(5.0, abs=1e-3)
    assert figures["out_dc_v"] == pytest.approx(0.95)
    assert figures["out_dc_hl_v"] == pytest.approx(0.93)


def test_output_impedance_takes_off_the_mixer_load():
    omega = 2 * math.pi * measure.F0
    port = 1 / (1 / 100 + 1j * omega * measure.MIXER_LOAD) + 1 / (1j * omega * measure.PORT_BLOCK)
    s22 = (port - 50) / (port + 50)
    assert measure.output_impedance(s22) == pytest.approx(100, abs=1e-6)
    assert abs(measure.output_impedance(-s22) - 100) > 50


def test_stability_without_the_output_level_is_an_error(tmp_path):
    folder = both_modes(tmp_path, hg="op_no_out.txt", sp="sp_known_port.txt")
    with pytest.raises(measure.TableError):
        measure.bench_stability(folder)


def test_output_level_of_a_failed_guard_is_marked(tmp_path):
    folder = both_modes(tmp_path, hg="op_dead.txt", sp="sp_known_port.txt")
    figures, failures = measure.bench_stability(folder)
    assert len(failures) == 1 and figures["out_dc_v"] == -1.0 and figures["zout_re"] == 1e6
    assert figures["out_dc_hl_v"] == pytest.approx(0.93)


# OPERATING-POINT GUARD

@pytest.mark.parametrize("case", ["op_dead.txt", "op_hot.txt"])
def test_guard_fails_every_figure_of_a_wrong_operating_point(tmp_path, case):
    folder = both_modes(tmp_path, hg=case, sp="sp_worst_first.txt", ac="ac_worst_low.txt")
    figures, failures = measure.bench_stability(folder)
    assert len(failures) == 1 and figures["mu_min"] == 0.0
    figures, failures = measure.bench_ac(folder)
    assert len(failures) == 1 and figures["gain_db"] < -90 and figures["s11_db"] > 90
    assert figures["gm1_rs"] == 0.0


def test_guard_holds_each_mode_to_its_own_currents():
    good_hl = measure.read_table(os.path.join(CASES, "op_hl_good.txt"), measure.POINT_COLUMNS)
    assert measure.guard_failures(good_hl, "hl") == []
    assert measure.guard_failures(good_hl) != []


@pytest.mark.parametrize("case", ["op_hl_dead.txt", "op_hl_as_hg.txt", "op_hl_low.txt"])
def test_hl_guard_fails_the_hl_figures_alone(tmp_path, case):
    folder = both_modes(tmp_path, hl=case, ac="ac_worst_low.txt", gm="gm_known.txt",
                        sp="sp_worst_first.txt", noise="noise_around_f0.txt")
    figures, failures = measure.bench_ac(folder)
    assert failures and all(failure.startswith("HL") for failure in failures)
    assert figures["gain_hl_db"] < -90 and figures["s11_hl_db"] > 90 and figures["step_db"] > 90
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5))
    figures, failures = measure.bench_stability(folder)
    assert figures["mu_hl_min"] == 0.0 and figures["mu_min"] == pytest.approx(1 / 0.51)
    figures, failures = measure.bench_noise(folder)
    assert figures["nf_hl_db"] > 90 and figures["nf_db"] == pytest.approx(10 * math.log10(2),
                                                                          abs=1e-4)


@pytest.mark.parametrize("case", ["op_gmd_high.txt", "op_hl_in_hg.txt"])
def test_hg_guard_fails_an_hg_that_runs_as_hl(tmp_path, case):
    folder = both_modes(tmp_path, hg=case, ac="ac_worst_low.txt", gm="gm_known.txt",
                        sp="sp_worst_first.txt")
    figures, failures = measure.bench_ac(folder)
    assert len(failures) == 1 and failures[0].startswith("HG")
    assert figures["gain_db"] < -90 and figures["step_db"] > 90
    assert figures["gain_hl_db"] == pytest.approx(20 * math.log10(5))
    figures, failures = measure.bench_stability(folder)
    assert figures["mu_min"] == 0.0 and figures["mu_hl_min"] == pytest.approx(1 / 0.51)


def test_guard_without_mode_columns_checks_the_currents_alone():
    point = {"i_m1": np.array([2.2e-3]), "i_core": np.array([1.2e-3])}
    assert measure.guard_failures(point) == []


def test_guard_fails_every_figure_of_an_amplifier_left_off(tmp_path):
    folder = both_modes(tmp_path, hg="op_off.txt", hl="op_hl_off.txt", ac="ac_worst_low.txt",
                        gm="gm_known.txt", noise="noise_around_f0.txt")
    figures, failures = measure.bench_ac(folder)
    assert len(failures) == 4
    assert figures["gain_db"] < -90 and figures["gain_hl_db"] < -90 and figures["gm1_rs"] == 0.0
    figures, failures = measure.bench_noise(folder)
    assert len(failures) == 4 and figures["nf_db"] > 90 and figures["nf_hl_db"] > 90


def test_guard_fails_en_low_whatever_the_currents():
    point = {"i_m1": np.array([2.2e-3]), "i_core": np.array([1.6e-3]),
             "v_en": np.array([0.1]), "v_vdd": np.array([1.8])}
    assert measure.guard_failures(point) == ["HG: en at 0.06 x vdd"]
    point["v_en"] = np.array([1.8])
    assert measure.guard_failures(point) == []


# GAIN STEP

@pytest.mark.parametrize("case, step", [("ac_hl_lower.txt", 20 * math.log10(2)),
                                        ("ac_hl_higher.txt", -20 * math.log10(2))])
def test_step_is_hg_gain_minus_hl_gain(tmp_path, case, step):
    folder = both_modes(tmp_path, ac="ac_worst_low.txt", gm="gm_known.txt")
    shutil.copy(os.path.join(CASES, case), os.path.join(folder, "ac_hl.txt"))
    figures, failures = measure.bench_ac(folder)
    assert failures == []
    assert figures["step_db"] == pytest.approx(step)
    assert figures["gain_db"] - figures["gain_hl_db"] == pytest.approx(step)


def test_ac_bench_fails_without_its_hl_table(tmp_path):
    folder = both_modes(tmp_path, ac="ac_worst_low.txt", gm="gm_known.txt")
    os.remove(os.path.join(folder, "ac_hl.txt"))
    with pytest.raises(measure.TableError):
        measure.bench_ac(folder)


def test_ac_bench_fails_without_its_hl_operating_point(tmp_path):
    folder = bench_folder(tmp_path, op="op_good.txt", ac="ac_worst_low.txt", gm="gm_known.txt",
                          ac_hl="ac_worst_low.txt")
    with pytest.raises(measure.TableError):
        measure.bench_ac(folder)


# MODE BENCH

MODE_RISE, MODE_FALL, MODE_END = 5.16e-6, 6.85e-6, 8.5e-6  # near benches/mode.sp
RESET_RELEASE, REQUEST_FALL = 1.0e-6, 5.75e-6
EN_RISE = RESET_RELEASE + 0.22e-6
SETTLED_GAINS = (18.5, 12.6, 12.5, 18.3, 18.5)  # dB, in burst order


def mode_bursts(rise, fall, end=MODE_END):
    return [rise - 5e-9, rise + 0.51e-6, fall - 5e-9, fall + 0.51e-6, end]


def default_ready(rise, fall, end):
    return [(rise + 0.75e-6, fall), (fall + 0.75e-6, end + 1e-6)]


def step(time, start, rail):
    """A 1 ns edge from start, at the rail."""
    return rail * np.clip((time - start) / 1e-9, 0, 1)


def mode_record(path, gains=SETTLED_GAINS, hl_core=3.2e-3, hg_gmd=1e-3, rise=MODE_RISE,
                fall=MODE_FALL, bursts=None, ready=None, ready_level=1.0, vdd=1.8, vdig=1.8,
                hl_level=1.0, en=None, en_level=1.0, enable_level=1.0, drop=None):
    """Write a mode table whose five windows have the given gains (dB), in burst order.

    ready and en are lists of the spans (start, stop) in which each is high, at ready_level
    and en_level of vdig.
    """
    bursts = bursts or mode_bursts(rise, fall)
    ready = default_ready(rise, fall, MODE_END) if ready is None else ready
    en = [(EN_RISE, MODE_END + 1e-6)] if en is None else en
    burst = 75 / measure.F0
    time = [np.arange(0, MODE_END, 1e-9), [rise, rise + 1e-9, fall, fall + 1e-9, MODE_END]]
    time += [np.linspace(stop - burst, stop, 6000) for stop in bursts]
    time += [[start, start + 1e-9, stop, stop + 1e-9] for start, stop in ready + en]
    time = np.unique(np.concatenate(time))
    time = time[time <= MODE_END]
    omega = 2 * math.pi * measure.F0

    level = step(time, rise, 1.0) - step(time, fall, 1.0)
    emf = np.zeros_like(time)
    out = np.zeros_like(time)
    for stop, gain in zip(bursts, gains):
        inside = (time >= stop - burst) & (time <= stop)
        emf[inside] = 0.02 * np.sin(omega * time[inside])
        out[inside] = 0.01 * 10 ** (gain / 20) * np.sin(omega * time[inside] + 0.7)
    out += 0.96
    def spans(pieces):
        wave = np.zeros_like(time)
        for start, stop in pieces:
            wave += step(time, start, 1.0) - step(time, stop, 1.0)
        return wave

    # vdig draws 2 nA between the bursts and none in them.
    in_burst = np.zeros_like(time, dtype=bool)
    for stop in bursts:
        in_burst |= (time >= stop - burst) & (time <= stop)

    high = level > 0.5
    columns = {"time": time, "vout": out, "vemf": emf, "v_hl": hl_level * vdig * level,
               "v_en": en_level * vdig * spans(en),
               "v_ready": ready_level * vdig * spans(ready),
               "v_rst": step(time, RESET_RELEASE, vdig),
               "v_enable": np.full_like(time, enable_level * vdig),
               "v_request": step(time, 3e-6, vdig) - step(time, REQUEST_FALL, vdig),
               "v_vdd": np.full_like(time, vdd), "v_vdig": np.full_like(time, vdig),
               "v_gmd": np.where(high, 1.5, hg_gmd), "i_m1": np.full_like(time, 2.2e-3),
               "i_core": np.where(high, hl_core, 1.6e-3),
               "i_vdig": np.where(in_burst, 0.0, 2e-9)}
    columns.pop(drop, None)
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns),
               comments=" ")
    return str(path.parent)


def test_mode_figures_of_a_known_record(tmp_path):
    folder = mode_record(tmp_path / "mode.txt")
    figures, failures = measure.bench_mode(folder)
    assert failures == []
    assert figures["gain_db"] == pytest.approx(18.5, abs=0.01)
    assert figures["gain_hl_db"] == pytest.approx(12.5, abs=0.01)
    assert figures["settle_db"] == pytest.approx(0.2, abs=0.01)
    assert figures["i_core_hg_ma"] == pytest.approx(1.6)
    assert figures["i_core_hl_ma"] == pytest.approx(3.2)
    assert figures["hold_us"] == pytest.approx(4.16, abs=1e-6)
    assert figures["exit_us"] == pytest.approx(1.10, abs=1e-6)
    assert figures["ready_ok"] == 1.0
    assert figures["en_ok"] == 1.0
    assert figures["en_us"] == pytest.approx(0.22, abs=1e-6)


def test_vdig_current_is_weighted_by_time_not_by_samples(tmp_path):
    folder = mode_record(tmp_path / "mode.txt")
    figures, _ = measure.bench_mode(folder)
    quiet = 1 - 5 * 75 / measure.F0 / MODE_END
    assert figures["i_vdig_na"] == pytest.approx(2.0 * quiet, rel=1e-3)


def test_mode_edges_come_from_the_record(tmp_path):
    shift = 0.2e-6
    folder = mode_record(tmp_path / "mode.txt", rise=MODE_RISE + shift, fall=MODE_FALL + shift)
    figures, failures = measure.bench_mode(folder)
    assert failures == []
    assert figures["gain_hl_db"] == pytest.approx(12.5, abs=0.01)
    assert figures["hold_us"] == pytest.approx(4.36, abs=1e-6)
    assert figures["exit_us"] == pytest.approx(1.30, abs=1e-6)


def test_mode_settle_is_the_larger_difference_after_a_change(tmp_path):
    folder = mode_record(tmp_path / "mode.txt", gains=(18.5, 12.8, 12.5, 17.7, 18.5))
    figures, _ = measure.bench_mode(folder)
    assert figures["settle_db"] == pytest.approx(0.8, abs=0.01)
    folder = mode_record(tmp_path / "mode.txt", gains=(18.5, 12.05, 12.5, 18.7, 18.5))
    figures, _ = measure.bench_mode(folder)
    assert figures["settle_db"] == pytest.approx(0.45, abs=0.01)


def test_hl_is_judged_against_vdig(tmp_path):
    folder = mode_record(tmp_path / "mode.txt", vdd=1.71, vdig=1.89)
    figures, failures = measure.bench_mode(folder)
    assert failures == [] and figures["gain_hl_db"] == pytest.approx(12.5, abs=0.01)
    folder = mode_record(tmp_path / "mode.txt", vdd=1.89, vdig=1.71)
    figures, failures = measure.bench_mode(folder)
    assert failures == [] and figures["ready_ok"] == 1.0


def test_hl_below_its_rail_fails_the_hl_figures(tmp_path):
    folder = mode_record(tmp_path / "mode.txt", vdd=1.71, vdig=1.89, hl_level=0.8)
    figures, failures = measure.bench_mode(folder)
    assert failures == ["HL: hl at 0.80 x vdig"]
    assert figures["gain_hl_db"] < -90 and figures["ready_ok"] == 0.0


def test_mode_dead_hl_fails_the_hl_figures(tmp_path):
    folder = mode_record(tmp_path / "mode.txt", hl_core=1.2e-3)
    figures, failures = measure.bench_mode(folder)
    assert failures and all(failure.startswith("HL") for failure in failures)
    assert figures["gain_hl_db"] < -90 and figures["settle_db"] > 90
    assert figures["gain_db"] == pytest.approx(18.5, abs=0.01)
    assert figures["ready_ok"] == 0.0


def test_mode_gmd_high_in_hg_fails_the_hg_figures(tmp_path):
    folder = mode_record(tmp_path / "mode.txt", hg_gmd=0.6)
    figures, failures = measure.bench_mode(folder)
    assert failures == ["HG: gmd at 0.600 V"]
    assert figures["gain_db"] < -90 and figures["settle_db"] > 90
    assert figures["gain_hl_db"] == pytest.approx(12.5, abs=0.01)


# READY

@pytest.mark.parametrize("offset", [-2e-9, 2e-9, 4e-9])
def test_ready_may_fall_with_hl(tmp_path, offset):
    ready = [(MODE_RISE + 0.75e-6, MODE_FALL + offset), (MODE_FALL + 0.75e-6, MODE_END + 1e-6)]
    folder = mode_record(tmp_path / "mode.txt", ready=ready)
    figures, _ = measure.bench_mode(folder)
    assert figures["ready_ok"] == 1.0


READY_FAULTS = {
    "high_during_the_hold": [(0.5e-6, 1.5e-6)] + default_ready(MODE_RISE, MODE_FALL, MODE_END),
    "high_at_the_entry": [(MODE_RISE - 0.1e-6, MODE_FALL),
                          (MODE_FALL + 0.75e-6, MODE_END + 1e-6)],
    "early_after_the_entry": [(MODE_RISE + 0.3e-6, MODE_FALL),
                              (MODE_FALL + 0.75e-6, MODE_END + 1e-6)],
    "late_to_fall_at_the_exit": [(MODE_RISE + 0.75e-6, MODE_FALL + 20e-9),
                                 (MODE_FALL + 0.75e-6, MODE_END + 1e-6)],
    "early_after_the_exit": [(MODE_RISE + 0.75e-6, MODE_FALL),
                             (MODE_FALL + 0.3e-6, MODE_END + 1e-6)],
    "never_high_in_hl": [(MODE_FALL + 0.75e-6, MODE_END + 1e-6)],
    "low_at_the_end": [(MODE_RISE + 0.75e-6, MODE_FALL)],
    "always_low": [],
}


@pytest.mark.parametrize("case", READY_FAULTS)
def test_ready_out_of_turn_fails(tmp_path, capsys, case):
    folder = mode_record(tmp_path / "mode.txt", ready=READY_FAULTS[case])
    figures, failures = measure.bench_mode(folder)
    assert failures == []
    assert figures["ready_ok"] == 0.0
    assert "ready_ok is 0" in capsys.readouterr().err


def test_ready_at_half_rail_fails(tmp_path):
    folder = mode_record(tmp_path / "mode.txt", ready_level=0.5)
    figures, _ = measure.bench_mode(folder)
    assert figures["ready_ok"] == 0.0


def test_ready_with_the_gain_unsettled_fails(tmp_path):
    folder = mode_record(tmp_path / "mode.txt", gains=(18.5, 13.1, 12.5, 18.3, 18.5))
    figures, _ = measure.bench_mode(folder)
    assert figures["settle_db"] == pytest.approx(0.6, abs=0.01)
    assert figures["ready_ok"] == 0.0


# EN

EN_FAULTS = {
    "high_in_reset": [(0.5e-6, MODE_END + 1e-6)],
    "after_hl": [(MODE_RISE + 0.1e-6, MODE_END + 1e-6)],
    "dropping_in_hl": [(EN_RISE, 6e-6), (6.1e-6, MODE_END + 1e-6)],
    "falling_at_the_end": [(EN_RISE, MODE_END - 0.1e-6)],
    "never_high": [],
}


@pytest.mark.parametrize("case", EN_FAULTS)
def test_en_out_of_turn_fails(tmp_path, capsys, case):
    folder = mode_record(tmp_path / "mode.txt", en=EN_FAULTS[case])
    figures, _ = measure.bench_mode(folder)
    assert figures["en_ok"] == 0.0 and "en_us" not in figures
    assert "en_ok is 0" in capsys.readouterr().err
    assert figures["ready_ok"] == 1.0


def test_en_at_half_rail_fails(tmp_path):
    folder = mode_record(tmp_path / "mode.txt", en_level=0.6)
    figures, _ = measure.bench_mode(folder)
    assert figures["en_ok"] == 0.0


def test_en_rise_is_timed_from_reset_release(tmp_path):
    folder = mode_record(tmp_path / "mode.txt", en=[(EN_RISE + 1e-6, MODE_END + 1e-6)])
    figures, _ = measure.bench_mode(folder)
    assert figures["en_ok"] == 1.0
    assert figures["en_us"] == pytest.approx(1.22, abs=1e-6)


def test_rx_en_not_high_is_an_error(tmp_path):
    folder = mode_record(tmp_path / "mode.txt", enable_level=0.5)
    with pytest.raises(ValueError):
        measure.bench_mode(folder)


# MODE RECORD ERRORS

@pytest.mark.parametrize("offset", [0.502e-6, 0.540e-6])
def test_mode_window_without_the_whole_tone_is_an_error(tmp_path, offset):
    bursts = mode_bursts(MODE_RISE, MODE_FALL)
    bursts[1] = MODE_RISE + offset
    folder = mode_record(tmp_path / "mode.txt", bursts=bursts)
    with pytest.raises(ValueError):
        measure.bench_mode(folder)


def test_mode_hl_that_never_falls_is_an_error(tmp_path):
    folder = mode_record(tmp_path / "mode.txt", fall=10e-6, bursts=mode_bursts(MODE_RISE, MODE_FALL))
    with pytest.raises(ValueError):
        measure.bench_mode(folder)


def test_mode_command_prints_ready_ok(tmp_path):
    result = run_command(mode_record(tmp_path / "mode.txt"), "mode")
    assert result.returncode == 0
    assert "ready_ok = 1" in result.stdout.split("\n")


# WAKE BENCH

WAKE_RISE, WAKE_FALL, WAKE_AGAIN, WAKE_END = 51e-6, 60e-6, 61e-6, 70e-6  # as benches/wake.sp
HL_RISE, HL_FALL = 26e-6, 50e-6
WAKE_LENGTH = 10 / measure.F0


def wake_stops(rise=WAKE_RISE, fall=WAKE_FALL, again=WAKE_AGAIN):
    return [rise + 2e-6 + WAKE_LENGTH, fall - 10e-9, again + 2e-6 + WAKE_LENGTH, WAKE_END]


def wake_record(path, gains=(18.2, 18.5, 18.4, 18.5), currents=(2.1e-3, 2.2e-3, 2.2e-3, 2.2e-3),
                off=(0.3e-6, 0.5e-6), again=WAKE_AGAIN, drop=None):
    """Write a wake table with the given gains (dB) and M1 currents in window order (early,
    settled, early after the short off time, settled), and the off currents with hl at 0 and 1.
    """
    stops = wake_stops(again=again)
    burst = 75 / measure.F0
    bursts = [stop + 5e-9 for stop in stops[:3]] + [WAKE_END]
    edges = [WAKE_RISE, WAKE_FALL, again, HL_RISE, HL_FALL]
    time = [np.arange(0, WAKE_END, 50e-9), [WAKE_END], edges, [edge + 1e-9 for edge in edges]]
    time += [np.linspace(stop - burst, stop, 6000) for stop in bursts]
    time = np.unique(np.concatenate(time))
    time = time[time <= WAKE_END]
    omega = 2 * math.pi * measure.F0

    on = step(time, WAKE_RISE, 1.0) - step(time, WAKE_FALL, 1.0) + step(time, again, 1.0)
    emf = np.zeros_like(time)
    out = np.full_like(time, 0.96)
    current = np.where(on > 0.5, 2.2e-3, 1e-9)
    for stop, gain, level in zip(bursts, gains, currents):
        inside = (time >= stop - burst) & (time <= stop)
        emf[inside] = 0.02 * np.sin(omega * time[inside])
        out[inside] += 0.01 * 10 ** (gain / 20) * np.sin(omega * time[inside] + 0.7)
        current[inside] = level
    supply = np.where(time < HL_RISE, off[0], off[1])
    supply = np.where(on > 0.5, 4e-3, supply)

    columns = {"time": time, "vout": out, "vemf": emf, "v_en": 1.8 * on,
               "v_vdig": np.full_like(time, 1.8), "i_supply": supply, "i_m1": current,
               "i_core": np.where(on > 0.5, 1.6e-3, 1e-9),
               "v_hl": step(time, HL_RISE, 1.8) - step(time, HL_FALL, 1.8),
               "v_vdd": np.full_like(time, 1.8), "v_gmd": np.full_like(time, 1e-3)}
    columns.pop(drop, None)
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns),
               comments=" ")
    return str(path.parent)


def test_wake_figures_of_a_known_record(tmp_path):
    figures, failures = measure.bench_wake(wake_record(tmp_path / "wake.txt"))
    assert failures == []
    assert figures["gain_err_db"] == pytest.approx(0.3, abs=0.01)
    assert figures["bias_pct"] == pytest.approx(100 / 22, rel=1e-3)
    assert figures["gain_err_long_db"] == pytest.approx(0.3, abs=0.01)
    assert figures["gain_err_short_db"] == pytest.approx(0.1, abs=0.01)
    assert figures["bias_long_pct"] == pytest.approx(100 / 22, rel=1e-3)
    assert figures["bias_short_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["off_hg_ua"] == pytest.approx(0.3, rel=1e-6)
    assert figures["off_current_ua"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("gains, currents, off, expected", [
    ((18.45, 18.5, 18.1, 18.5), (2.2e-3, 2.2e-3, 2.3e-3, 2.2e-3), (0.7e-6, 0.2e-6), (0.4, 0.7)),
    ((18.1, 18.5, 18.45, 18.5), (2.3e-3, 2.2e-3, 2.2e-3, 2.2e-3), (0.2e-6, 0.7e-6), (0.4, 0.7))])
def test_wake_takes_the_worse_wake_and_the_larger_off_current(tmp_path, gains, currents, off,
                                                              expected):
    folder = wake_record(tmp_path / "wake.txt", gains=gains, currents=currents, off=off)
    figures, failures = measure.bench_wake(folder)
    assert failures == []
    assert figures["gain_err_db"] == pytest.approx(expected[0], abs=0.01)
    assert figures["bias_pct"] == pytest.approx(100 / 22, rel=1e-3)
    assert figures["off_current_ua"] == pytest.approx(expected[1], rel=1e-6)


def test_wake_of_an_amplifier_that_never_starts_fails(tmp_path):
    folder = wake_record(tmp_path / "wake.txt", currents=(1e-9, 1e-9, 1e-9, 1e-9))
    figures, failures = measure.bench_wake(folder)
    assert failures
    assert figures["gain_err_db"] == 100.0 and figures["bias_pct"] == 100.0
    assert figures["gain_err_long_db"] == 100.0 and figures["gain_err_short_db"] == 100.0
    assert figures["bias_long_pct"] == 100.0 and figures["bias_short_pct"] == 100.0


def test_wake_en_that_never_rises_again_is_an_error(tmp_path):
    folder = wake_record(tmp_path / "wake.txt", again=80e-6)
    with pytest.raises(ValueError):
        measure.bench_wake(folder)


def test_wake_command_prints_its_figures(tmp_path):
    result = run_command(wake_record(tmp_path / "wake.txt"), "wake")
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert {"gain_err_db", "bias_pct", "off_current_ua", "gain_err_long_db", "gain_err_short_db",
            "bias_long_pct", "bias_short_pct"} <= set(names)


# START-UP

def startup_record(final_current=2.2e-3, tau=1e-6, su=0.01):
    time = np.linspace(0, 40e-6, 4001)
    rise = 1 - np.exp(-time / tau)
    return time, 0.7 * rise, final_current * rise, np.full_like(time, su)


def settle(time, vgate, current, su):
    return measure.settle_percent(time, [vgate, current], current, su, 2.2e-3)


def test_settled_bias_reads_near_zero():
    assert settle(*startup_record()) == pytest.approx(0.0, abs=1e-3)


def test_slow_bias_reads_its_error_at_12_us():
    figure = settle(*startup_record(tau=5e-6))
    assert figure == pytest.approx(100 * math.exp(-12 / 5) / (1 - math.exp(-8)), rel=1e-2)


def test_dead_bias_reads_100():
    time = np.linspace(0, 40e-6, 401)
    dead = np.zeros_like(time)
    assert settle(time, dead + 1e-3, dead, dead) == 100.0


def test_current_outside_its_design_window():
    assert settle(*startup_record(final_current=0.88e-3)) == pytest.approx(20.0, rel=1e-3)
    assert settle(*startup_record(final_current=5.28e-3)) == pytest.approx(20.0, rel=1e-3)


def test_start_up_branch_left_on():
    assert settle(*startup_record(su=0.24)) == pytest.approx(20.0, rel=1e-3)
    assert settle(*startup_record(su=1.2)) == 100.0


def test_record_that_stops_early():
    time, vgate, current, su = startup_record()
    with pytest.raises(ValueError):
        settle(time[:2000], vgate[:2000], current[:2000], su[:2000])


# BROKEN INPUTS

@pytest.mark.parametrize("case", ["sp_garbled.txt", "sp_ragged.txt"])
def test_broken_table_is_an_error(tmp_path, case):
    folder = both_modes(tmp_path, sp=case)
    with pytest.raises(measure.TableError):
        measure.bench_stability(folder)


def test_missing_table_is_an_error(tmp_path):
    folder = both_modes(tmp_path)
    with pytest.raises(measure.TableError):
        measure.bench_stability(folder)


def test_missing_column_is_an_error(tmp_path):
    folder = both_modes(tmp_path, noise="op_good.txt")
    with pytest.raises(measure.TableError):
        measure.bench_noise(folder)


def run_command(folder, bench):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = folder
    script = os.path.join(HERE, "..", "benches", "measure.py")
    return subprocess.run([sys.executable, script, bench], env=environment,
                          capture_output=True, text=True)


# RECORDS OF THE MODE AND WAKE BENCHES

@pytest.mark.parametrize("bench, record, column",
                         [("mode", mode_record, column) for column in
                          ["v_ready", "v_vdig", "i_vdig", "v_rst", "v_en", "v_enable"]]
                         + [("wake", wake_record, column) for column in ["v_en", "i_supply", "i_m1"]])
def test_digital_record_missing_column_is_an_error(tmp_path, bench, record, column):
    folder = record(tmp_path / f"{bench}.txt", drop=column)
    with pytest.raises(measure.TableError):
        measure.BENCHES[bench](folder)
    result = run_command(folder, bench)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("bench", ["mode", "wake"])
def test_digital_record_garbled_or_missing_table_is_an_error(tmp_path, bench):
    with pytest.raises(measure.TableError):
        measure.BENCHES[bench](str(tmp_path))
    folder = bench_folder(tmp_path, **{bench: "mode_garbled.txt"})
    with pytest.raises(measure.TableError):
        measure.BENCHES[bench](folder)
    result = run_command(folder, bench)
    assert result.returncode != 0 and result.stdout == ""


def test_command_prints_the_figure(tmp_path):
    result = run_command(both_modes(tmp_path, sp="sp_worst_last.txt"), "stability")
    assert result.returncode == 0
    lines = result.stdout.split("\n")
    assert "mu_min = 1.96078" in lines and "mu_hl_min = 1.96078" in lines


def test_command_fails_on_a_garbled_table(tmp_path):
    result = run_command(both_modes(tmp_path, sp="sp_garbled.txt"), "stability")
    assert result.returncode != 0 and result.stdout == ""


def test_command_fails_without_its_run_folder():
    assert run_command(None, "stability").returncode != 0


# POWER

def power_table(path, power, v_vdd, i_core):
    with open(path, "w") as handle:
        handle.write("time power i_m1 i_core v_hl v_vdd v_gmd\n")
        for time in (3e-6, 4e-6, 5e-6):
            handle.write(f"{time} {power} 2.2e-3 {i_core} {0 if i_core < 2e-3 else v_vdd} "
                         f"{v_vdd} 0\n")


def test_supply_current_is_power_over_the_supply(tmp_path):
    power_table(tmp_path / "power.txt", 7.2e-3, 1.8, 1.6e-3)
    power_table(tmp_path / "power_hl.txt", 8.55e-3, 1.9, 3.2e-3)
    figures, failures = measure.bench_power(str(tmp_path))
    assert failures == []
    assert figures["power_mw"] == pytest.approx(7.2) and figures["current_ma"] == pytest.approx(4.0)
    assert figures["current_hl_ma"] == pytest.approx(4.5)
