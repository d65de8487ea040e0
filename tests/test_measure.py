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
    folder = bench_folder(tmp_path, op="op_good.txt", noise="noise_around_f0.txt")
    figures, failures = measure.bench_noise(folder)
    assert failures == []
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_noise_sweep_that_misses_f0_is_an_error(tmp_path):
    folder = bench_folder(tmp_path, op="op_good.txt", noise="noise_below_f0.txt")
    with pytest.raises(measure.TableError):
        measure.bench_noise(folder)


@pytest.mark.parametrize("case", ["ac_worst_low.txt", "ac_worst_high.txt"])
def test_ac_takes_the_worst_s11_inside_the_band_only(tmp_path, case):
    folder = bench_folder(tmp_path, op="op_good.txt", ac=case, gm="gm_known.txt")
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
    folder = bench_folder(tmp_path, op="op_good.txt", ac="ac_worst_low.txt", gm="gm_known.txt")
    figures, failures = measure.bench_ac(folder)
    assert failures == []
    assert figures["gm1_rs"] == pytest.approx(42.0)


def test_ac_bench_fails_on_a_ragged_gm_table(tmp_path):
    folder = bench_folder(tmp_path, op="op_good.txt", ac="ac_worst_low.txt", gm="gm_ragged.txt")
    with pytest.raises(measure.TableError):
        measure.bench_ac(folder)


def test_ac_bench_fails_without_its_gm_table(tmp_path):
    folder = bench_folder(tmp_path, op="op_good.txt", ac="ac_worst_low.txt")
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
    folder = bench_folder(tmp_path, op="op_good.txt", sp=case)
    figures, failures = measure.bench_stability(folder)
    assert failures == []
    assert figures["mu_min"] == pytest.approx(1 / 0.51)


# OPERATING-POINT GUARD

@pytest.mark.parametrize("case", ["op_dead.txt", "op_hot.txt"])
def test_guard_fails_every_figure_of_a_wrong_operating_point(tmp_path, case):
    folder = bench_folder(tmp_path, op=case, sp="sp_worst_first.txt", ac="ac_worst_low.txt")
    figures, failures = measure.bench_stability(folder)
    assert len(failures) == 1 and figures["mu_min"] == 0.0
    figures, failures = measure.bench_ac(folder)
    assert len(failures) == 1 and figures["gain_db"] < -90 and figures["s11_db"] > 90
    assert figures["gm1_rs"] == 0.0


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
    folder = bench_folder(tmp_path, op="op_good.txt", sp=case)
    with pytest.raises(measure.TableError):
        measure.bench_stability(folder)


def test_missing_table_is_an_error(tmp_path):
    folder = bench_folder(tmp_path, op="op_good.txt")
    with pytest.raises(measure.TableError):
        measure.bench_stability(folder)


def test_missing_column_is_an_error(tmp_path):
    folder = bench_folder(tmp_path, op="op_good.txt", noise="op_good.txt")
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


def test_command_prints_the_figure(tmp_path):
    result = run_command(bench_folder(tmp_path, op="op_good.txt", sp="sp_worst_last.txt"),
                         "stability")
    assert result.returncode == 0
    assert result.stdout.strip() == "mu_min = 1.96078"


def test_command_fails_on_a_garbled_table(tmp_path):
    result = run_command(bench_folder(tmp_path, op="op_good.txt", sp="sp_garbled.txt"),
                         "stability")
    assert result.returncode != 0 and result.stdout == ""


def test_command_fails_without_its_run_folder():
    assert run_command(None, "stability").returncode != 0
