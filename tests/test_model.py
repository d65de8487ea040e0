import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import model  # noqa: E402
from measure import TableError  # noqa: E402

CORE_PORTS = ".subckt ilmatch_core vdd vss rfin src drn out hl en"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po"


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# EXPOSING THE GATE

@pytest.mark.parametrize("name", ["core_flat.spice", "core_hier.spice"])
def test_gate_is_added_to_the_core_ports_once(name):
    text = case(name)
    exposed = model.expose_gate(text)
    lines, exposed_lines = text.splitlines(), exposed.splitlines()
    assert exposed_lines.count(CORE_PORTS + " g") == 1
    assert CORE_PORTS not in exposed_lines
    changed = [(old, new) for old, new in zip(lines, exposed_lines) if old != new]
    assert changed == [(CORE_PORTS, CORE_PORTS + " g")]
    assert len(exposed_lines) == len(lines)


def test_leaf_cells_keep_their_ports():
    exposed = model.expose_gate(case("core_hier.spice"))
    assert ".subckt lna_input g src drn vcas vss" in exposed.splitlines()
    assert ".subckt lna_gbias rfin g vbn vcas vss" in exposed.splitlines()


def test_exposed_netlist_has_the_same_devices():
    text = case("core_hier.spice")
    assert model.leaf_devices(model.expose_gate(text)) == model.leaf_devices(text)


def test_commented_core_line_is_not_counted():
    text = "* " + CORE_PORTS + "\n" + case("core_flat.spice")
    assert model.expose_gate(text).count(CORE_PORTS + " g") == 1


@pytest.mark.parametrize("text", [
    case("core_hier.spice").replace("ilmatch_core", "ilmatch_top"),
    case("core_flat.spice") + case("core_flat.spice"),
    case("core_flat.spice").replace(CORE_PORTS, CORE_PORTS + " g"),
    "",
])
def test_netlist_without_exactly_one_core(text):
    with pytest.raises(model.NetlistError):
        model.expose_gate(text)


# FLATTENING

def test_flat_core_lists_its_kit_devices():
    devices = model.leaf_devices(case("core_flat.spice"))
    assert sorted(devices) == sorted(f"x{index}" for index in range(15))
    assert devices["x0"] == (NFET, ["xinput_mid", "g", "src", "vss"])
    assert devices["x8"] == (RESISTOR + "_1p41", ["drn", "vdd", "vss"])
    assert devices["x12"] == ("sky130_fd_pr__cap_mim_m3_1", ["g", "rfin"])


def test_hierarchical_core_maps_nets_to_the_core():
    devices = model.leaf_devices(case("core_hier.spice"))
    assert devices["xinput.xm1"] == (NFET, ["xinput.mid", "g", "src", "vss"])
    assert devices["xinput.xm2"] == (NFET, ["drn", "vcas", "xinput.mid", "vss"])
    assert devices["xinput.xcex"] == ("sky130_fd_pr__cap_mim_m3_1", ["g", "src"])
    assert devices["xbias.xmpc"] == (PFET, ["vcas", "xbias.vgp", "vdd", "vdd"])
    assert devices["xbias.xrs"] == (RESISTOR, ["vss", "xbias.nrd", "vss"])
    assert devices["xgbias.xrb1"] == (RESISTOR, ["xgbias.net1", "g", "vss"])
    assert devices["xtank.xrq2"] == (RESISTOR, ["vdd", "drn", "vss"])
    assert devices["xfollower.xmsk"] == (NFET, ["out", "vbsk", "vss", "vss"])
    assert len(devices) == 16


def test_quoted_parameters_and_continuations_add_no_nets():
    devices = model.leaf_devices(case("core_hier.spice"))
    assert devices["xbias.xmrc"] == (NFET, ["vbn", "vcas", "xbias.nrd", "vss"])
    assert devices["xbias.xmkr"] == (NFET, ["vbsk", "vbsk", "vss", "vss"])
    for name, (device, nets) in devices.items():
        assert len(nets) == (4 if "fet" in device else 3 if "res" in device else 2), name


def test_nested_cells_with_renamed_ports():
    text = """.subckt pair a b bulk
XR1 a mid bulk sky130_fd_pr__res_high_po W=1.41 L=5
XR2 mid b bulk sky130_fd_pr__res_high_po W=1.41 L=5
.ends
.subckt LNA_LOAD top bottom sub
XP top bottom sub PAIR
.ends
.subckt ilmatch_core vdd vss rfin src drn out hl en
xload drn vdd vss lna_load
.ends
"""
    assert model.leaf_devices(text) == {
        "xload.xp.xr1": (RESISTOR, ["drn", "xload.xp.mid", "vss"]),
        "xload.xp.xr2": (RESISTOR, ["xload.xp.mid", "vdd", "vss"]),
    }


def test_netlist_without_the_core():
    with pytest.raises(model.NetlistError):
        model.leaf_devices(case("core_hier.spice").replace("ilmatch_core", "ilmatch_top"))


# NOISE GROUPS

@pytest.mark.parametrize("device, nets, group", [
    (NFET, ["mid", "g", "src", "vss"], "m1"),
    (NFET, ["src", "g", "mid", "vss"], "m1"),
    (NFET, ["mid", "vcas", "drn", "vss"], "m2"),
    (NFET, ["drn", "vcas", "mid", "vss"], "m2"),
    (NFET, ["vbn", "vcas", "nrd", "vss"], "other"),
    (NFET, ["vdd", "drn", "out", "vss"], "msf"),
    (NFET, ["out", "vbsk", "vss", "vss"], "msk"),
    (NFET, ["vss", "vbsk", "out", "vss"], "msk"),
    (NFET, ["vbsk", "vbsk", "vss", "vss"], "other"),
    (PFET, ["vcas", "vgp", "vdd", "vdd"], "other"),
    (PFET, ["out", "g", "vdd", "vdd"], "other"),
    (RESISTOR, ["drn", "vdd", "vss"], "rq"),
    (RESISTOR + "_1p41", ["vdd", "drn", "vss"], "rq"),
    (RESISTOR, ["net1", "g", "vss"], "other"),
    (RESISTOR, ["vss", "vss", "vss"], "other"),
    ("sky130_fd_pr__cap_mim_m3_1", ["drn", "vdd"], "other"),
])
def test_device_group(device, nets, group):
    assert model.device_group(device, nets) == group


def groups_of(devices):
    found = {}
    for path, (device, nets) in devices.items():
        found.setdefault(model.device_group(device, nets), set()).add(path)
    return found


def test_groups_of_the_flat_core():
    groups = groups_of(model.leaf_devices(case("core_flat.spice")))
    assert groups["m1"] == {"x0", "x1"}
    assert groups["m2"] == {"x2", "x3"}
    assert groups["msf"] == {"x4"}
    assert groups["msk"] == {"x5", "x6"}
    assert groups["rq"] == {"x7", "x8"}


def test_groups_of_the_hierarchical_core():
    groups = groups_of(model.leaf_devices(case("core_hier.spice")))
    assert groups["m1"] == {"xinput.xm1"}
    assert groups["m2"] == {"xinput.xm2"}
    assert groups["msf"] == {"xfollower.xmsf"}
    assert groups["msk"] == {"xfollower.xmsk"}
    assert groups["rq"] == {"xtank.xrq1", "xtank.xrq2"}


def test_groups_of_an_upper_case_core():
    text = case("core_flat.spice").upper()
    model.expose_gate(text)
    groups = groups_of(model.leaf_devices(text))
    assert groups.get("m1") == {"x0", "x1"}


# RAW FILES

RAW = """Title: ilmatch model bench, block characterisation
Date: Thu Dec 24 01:38:39  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise.m.xdut.x0.msky130_fd_pr__nfet_01v8\tvoltage-density
\t3\tonoise.m.xdut.x0.msky130_fd_pr__nfet_01v8.id\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t2.440000000000000e+09
\t2.902369499563347e-03
\t9.958706006289074e-18
\t9.328008314114859e-18
\t2.902369499563348e-13

"""


def write_raw(tmp_path, text):
    path = tmp_path / "noise_drn.raw"
    path.write_text(text)
    return str(path)


def test_raw_file_reads_back(tmp_path):
    assert model.read_raw(write_raw(tmp_path, RAW)) == {
        "frequency": 2.44e9,
        "inoise_spectrum": 2.902369499563347e-03,
        "onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8": 9.958706006289074e-18,
        "onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8.id": 9.328008314114859e-18,
        "onoise_spectrum": 2.902369499563348e-13,
    }


@pytest.mark.parametrize("text", [
    RAW.replace("\t2.902369499563348e-13\n", ""),
    RAW.split("Values:")[0] + "Values:\n",
    RAW.replace("9.328008314114859e-18", "9.328008314114859e-18,0.0"),
    RAW.replace("9.328008314114859e-18", "drn"),
    RAW.replace("9.328008314114859e-18", "nan"),
    RAW.replace("No. Variables: 5", "No. Variables: 6"),
    RAW.replace("No. Variables: 5", "No. Variables: five"),
    RAW.replace("Values:", "Binary:"),
    RAW.replace("Variables:\n", ""),
])
def test_broken_raw_file(tmp_path, text):
    with pytest.raises(TableError):
        model.read_raw(write_raw(tmp_path, text))


def test_missing_raw_file(tmp_path):
    with pytest.raises(TableError):
        model.read_raw(str(tmp_path / "noise_drn.raw"))


# NOISE SUMS

MOS_PARTS = ["1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
             "rd", "rg", "rs"]


def mos_noise(path, total):
    """A transistor's total and its parts as ngspice names them, the parts summing to the total."""
    name = f"onoise.m.xdut.{path}.m{NFET}"
    found = {name: total}
    for part in MOS_PARTS:
        found[f"{name}.{part}"] = {"id": 0.8 * total, "1overf": 0.6 * total}.get(part, 0.0)
    return found


def resistor_noise(path, body, head):
    found = {}
    for segment, total in (("rbody", body), ("rhead", head)):
        name = f"onoise_r.xdut.{path}.{segment}"
        found.update({name: total, f"{name}_thermal": 0.8 * total, f"{name}_1overf": 0.6 * total})
    return found


def noise_table(*sources):
    raw = {"frequency": 2.44e9, "inoise_spectrum": 1e-9}
    for source in sources:
        raw.update(source)
    totals = [value for name, value in raw.items()
              if name.startswith("onoise") and not name.endswith(("_thermal", "_1overf"))
              and name.rsplit(".", 1)[-1] not in MOS_PARTS]
    raw["onoise_spectrum"] = math.sqrt(sum(value ** 2 for value in totals))
    return raw


def test_flat_core_noise_is_summed_in_power_by_group():
    raw = noise_table(mos_noise("x0", 3e-13), mos_noise("x1", 4e-13), mos_noise("x2", 1e-13),
                      mos_noise("x4", 5e-14), mos_noise("x10", 6e-14),
                      resistor_noise("x7.x0", 2e-13, 1e-14))
    groups = model.group_noise(raw, model.leaf_devices(case("core_flat.spice")))
    assert groups == pytest.approx({
        "m1": (9e-26 + 16e-26) / 1e-4,
        "m2": 1e-26 / 1e-4,
        "msf": 2.5e-27 / 1e-4,
        "other": 3.6e-27 / 1e-4,
        "rq": (4e-26 + 1e-28) / 1e-4,
        "total": raw["onoise_spectrum"] ** 2 / 1e-4,
    }, rel=1e-12)
    parts = sum(value for name, value in groups.items() if name != "total")
    assert parts == pytest.approx(groups["total"], rel=1e-12)


def test_hierarchical_core_noise_by_group():
    raw = noise_table(mos_noise("xinput.xm1", 2e-13), mos_noise("xfollower.xmsk", 1e-13),
                      resistor_noise("xtank.xrq1", 3e-14, 1e-15),
                      resistor_noise("xtank.xrq2", 4e-14, 2e-15),
                      resistor_noise("xgbias.xrb1", 5e-14, 0.0))
    groups = model.group_noise(raw, model.leaf_devices(case("core_hier.spice")))
    assert groups == pytest.approx({
        "m1": 4e-26 / 1e-4,
        "msk": 1e-26 / 1e-4,
        "rq": (9e-28 + 1e-30 + 16e-28 + 4e-30) / 1e-4,
        "other": 25e-28 / 1e-4,
        "total": raw["onoise_spectrum"] ** 2 / 1e-4,
    }, rel=1e-12)


def test_density_is_divided_by_the_probe():
    devices = {"x0": (NFET, ["mid", "g", "src", "vss"])}
    groups = model.group_noise(noise_table(mos_noise("x0", 1e-12)), devices)
    assert model.PROBE == 0.01
    assert groups["m1"] == pytest.approx(1e-20)
    assert groups["total"] == pytest.approx(1e-20)


def test_noise_of_a_device_missing_from_the_netlist():
    devices = model.leaf_devices(case("core_flat.spice"))
    with pytest.raises(TableError, match="matches no device"):
        model.group_noise(noise_table(mos_noise("x0", 1e-13), mos_noise("x15", 1e-13)), devices)


def test_device_path_claims_no_longer_name():
    devices = {"x1": (NFET, ["mid", "g", "src", "vss"])}
    with pytest.raises(TableError, match="matches no device"):
        model.group_noise(noise_table(mos_noise("x10", 1e-13)), devices)


def test_noise_source_outside_the_core():
    devices = model.leaf_devices(case("core_flat.spice"))
    raw = noise_table(mos_noise("x0", 1e-13), {"onoise_r.rp_out": 1e-14})
    with pytest.raises(TableError, match="not in the core"):
        model.group_noise(raw, devices)


def test_noise_table_without_its_total():
    raw = noise_table(mos_noise("x0", 1e-13))
    del raw["onoise_spectrum"]
    with pytest.raises(TableError):
        model.group_noise(raw, model.leaf_devices(case("core_flat.spice")))


# TAYLOR FITS

def coefficients_about(polynomial, center):
    """Coefficients of the same polynomial in powers of (x - center)."""
    return [sum(polynomial[power] * math.comb(power, order) * center ** (power - order)
                for power in range(order, len(polynomial)))
            for order in range(len(polynomial))]


@pytest.mark.parametrize("polynomial", [
    [1.47e-3, 27e-3, 0.11, -0.42],
    [1.47e-3, 27e-3, 0.11, -0.42, 1.3, -2.2],
    [-0.8e-3, -31e-3, 0.05, 0.9, -3.0, 7.5],
])
@pytest.mark.parametrize("center", [0.0, 0.7234, 1.1])
def test_taylor_coefficients_of_a_known_polynomial(polynomial, center):
    x = np.arange(center - 0.15, center + 0.15, 1e-3)
    y = np.polynomial.polynomial.polyval(x, polynomial)
    expected = coefficients_about(polynomial, center)[1:4]
    assert model.taylor(x, y, center, 0.1) == pytest.approx(expected, rel=1e-9, abs=1e-12)


def test_taylor_uses_only_the_span():
    polynomial = [1.47e-3, 27e-3, 0.11, -0.42, 1.3]
    x = np.arange(0.4, 1.2, 2e-3)
    y = np.polynomial.polynomial.polyval(x, polynomial)
    outside = np.abs(x - 0.75) > 0.1 + 1e-9
    y[outside] += np.exp(10 * x[outside])
    expected = coefficients_about(polynomial, 0.75)[1:4]
    assert model.taylor(x, y, 0.75, 0.1) == pytest.approx(expected, rel=1e-9)


def test_taylor_needs_twice_the_degree_in_points():
    x = 0.7 + 1e-3 * np.arange(-8, 9)
    y = 1.5e-3 + 27e-3 * (x - 0.7)
    enough = 2 * model.POLY_DEGREE
    assert model.taylor(x[:enough], y[:enough], 0.7, 0.1)[0] == pytest.approx(27e-3)
    with pytest.raises(ValueError):
        model.taylor(x[:enough - 1], y[:enough - 1], 0.7, 0.1)
    with pytest.raises(ValueError):
        model.taylor(x, y, 0.7, 0.0055)


# MODE DEVICES

def test_mode_core_lists_md_and_the_boost_sink():
    devices = model.leaf_devices(case("core_modes.spice"))
    assert devices["xinput.xmd"] == (NFET, ["vdd", "gmd", "xinput.mid", "vss"])
    assert devices["xinput.xm2"] == (NFET, ["drn", "vcas", "xinput.mid", "vss"])
    assert devices["xfollower.xmsk2"] == (NFET, ["out", "vbsk", "xfollower.boost", "vss"])
    assert devices["xfollower.xmnw"] == (NFET, ["xfollower.boost", "vbst", "vss", "vss"])
    assert devices["xmode.xmps"] == (PFET, ["gmd", "xmode.hl_n", "vcasd", "vcasd"])


def test_groups_of_the_mode_core():
    groups = groups_of(model.leaf_devices(case("core_modes.spice")))
    assert groups["m1"] == {"xinput.xm1"}
    assert groups["m2"] == {"xinput.xm2"}
    assert groups["md"] == {"xinput.xmd"}
    assert groups["msk"] == {"xfollower.xmsk", "xfollower.xmsk2"}
    assert "xfollower.xmnw" in groups["other"]
    assert "xmode.xmps" in groups["other"]


@pytest.mark.parametrize("device, nets, group", [
    (NFET, ["vdd", "gmd", "mid", "vss"], "md"),
    (NFET, ["mid", "gmd", "vdd", "vss"], "md"),
    (NFET, ["out", "vbsk", "boost", "vss"], "msk"),
    (NFET, ["boost", "vbst", "vss", "vss"], "other"),
    (PFET, ["gmd", "hl_n", "vcasd", "vcasd"], "other"),
])
def test_mode_device_group(device, nets, group):
    assert model.device_group(device, nets) == group


def test_mode_core_gate_is_exposed():
    text = case("core_modes.spice")
    exposed = model.expose_gate(text)
    assert exposed.splitlines().count(CORE_PORTS + " g") == 1
    assert model.leaf_devices(exposed) == model.leaf_devices(text)


# CASCODE SPLIT

def drive_ratio(gm2, gmd, cx):
    """Drive from g to drn over g1 for a cascode node with M2, MD and cx."""
    return gm2 / (gm2 + gmd + 1j * model.OMEGA * cx)


@pytest.mark.parametrize("gmd, cx", [(27.7e-3, 1.0e-12), (31.9e-3, 0.25e-12), (20e-3, 0.6e-12)])
def test_hl_split_of_a_known_node(gmd, cx):
    gm2 = 24.3e-3
    fitted_gmd, fitted_cx = model.cascode_split(drive_ratio(gm2, gmd, cx), gm2, "hl")
    assert fitted_gmd == pytest.approx(gmd, rel=1e-9)
    assert fitted_cx == pytest.approx(cx, rel=1e-9)


def test_hl_split_keeps_the_drive_magnitude_and_phase():
    gm2 = 24.3e-3
    ratio = 0.518 * np.exp(-0.5j)
    gmd, cx = model.cascode_split(ratio, gm2, "hl")
    assert drive_ratio(gm2, gmd, cx) == pytest.approx(ratio, rel=1e-9)


def test_hg_split_has_no_dump_and_keeps_the_magnitude():
    g1 = 31.1e-3
    ratio = 0.978 * np.exp(-0.25j)
    gmd, cx = model.cascode_split(ratio, g1, "hg")
    assert gmd == 0.0
    assert abs(drive_ratio(g1, gmd, cx)) == pytest.approx(0.978, rel=1e-9)
    assert cx == pytest.approx(g1 * math.sqrt(1 / 0.978 ** 2 - 1) / model.OMEGA, rel=1e-12)


@pytest.mark.parametrize("ratio, mode", [
    (1.02 + 0.0j, "hg"),
    (0.0 + 0.0j, "hg"),
    (1.02 - 0.1j, "hl"),
    (0.5 + 0.1j, "hl"),
])
def test_split_of_an_impossible_ratio(ratio, mode):
    with pytest.raises(ValueError):
        model.cascode_split(ratio, 31e-3, mode)


# CASCODE SWEEP

# M2's current F(x, drn), MD's inflow G(x) and the tank's current R(drn) to vdd, in the
# tt HL magnitudes of a schematic run of the model bench
M2_TERMS = {(1, 0): -24.3e-3, (0, 1): 0.98e-3, (2, 0): 0.19, (1, 1): -15.6e-3, (0, 2): 70e-6,
            (3, 0): -0.6, (2, 1): 0.082, (1, 2): 40e-6, (0, 3): -5e-6}
MD_TERMS = (-22.3e-3, 0.175, -0.548)
TANK = 4.9e-3


def cascode_sweep(m2=M2_TERMS, md=MD_TERMS, tank=TANK, vx0=0.712, vd0=1.794):
    """Points of the sweep of M1's gate against drn, built from known currents."""
    vg = np.linspace(-0.1, 0.1, 21)
    vd = np.linspace(-0.2, 0.2, 21)
    gate, w = (grid.ravel() for grid in np.meshgrid(vg, vd))
    u = 0.9 * gate + 0.03 * w + 0.4 * gate ** 2   # the node follows both, not in a straight line
    inflow = 2.38e-3 / 2 + sum(value * u ** a * w ** b for (a, b), value in m2.items())
    dump = 2.38e-3 / 2 + sum(value * u ** (power + 1) for power, value in enumerate(md))
    return u + vx0, w + vd0, inflow + dump, -(inflow + 1.2e-5 + tank * w), vx0, vd0


def test_cascode_terms_of_known_currents():
    values = model.cascode_terms(*cascode_sweep())
    assert values["gm2"] == pytest.approx(24.3e-3, rel=1e-6)
    assert values["go2"] == pytest.approx(0.98e-3, rel=1e-6)
    for name, term in model.CASCODE_TERMS.items():
        assert values[name] == pytest.approx(M2_TERMS[term], rel=1e-5, abs=1e-9), name
    assert values["gmd_dc"] == pytest.approx(22.3e-3, rel=1e-6)
    assert values["md2"] == pytest.approx(-0.175, rel=1e-6)
    assert values["md3"] == pytest.approx(0.548, rel=1e-6)
    assert values["g_tank_dc"] == pytest.approx(4.9e-3, rel=1e-6)


def test_doubled_m2_terms_are_read_as_doubled():
    doubled = {term: 2 * value for term, value in M2_TERMS.items()}
    once = model.cascode_terms(*cascode_sweep())
    twice = model.cascode_terms(*cascode_sweep(m2=doubled))
    for name in ("gm2", "go2", *model.CASCODE_TERMS):
        assert twice[name] == pytest.approx(2 * once[name], rel=1e-5, abs=1e-9), name
    for name in ("gmd_dc", "md2", "md3", "g_tank_dc"):
        assert twice[name] == pytest.approx(once[name], rel=1e-6), name


def test_tank_current_is_kept_out_of_m2():
    values = model.cascode_terms(*cascode_sweep(tank=2 * TANK))
    assert values["go2"] == pytest.approx(0.98e-3, rel=1e-6)
    assert values["g_tank_dc"] == pytest.approx(2 * TANK, rel=1e-6)


def garbled(index):
    vx, vd, i1, i_drn, vx0, vd0 = cascode_sweep()
    if index == 0:
        vd = vd[:-1]
    elif index == 1:
        i1 = i1.copy()
        i1[7] = np.nan
    elif index == 2:
        vx, vd, i1, i_drn = vx[:20], vd[:20], i1[:20], i_drn[:20]
    elif index == 3:
        vx = np.full_like(vx, vx0)
    elif index == 4:
        i1, i_drn = -i1, -i_drn
    return vx, vd, i1, i_drn, vx0, vd0


@pytest.mark.parametrize("index", range(5))
def test_garbled_cascode_sweep(index):
    with pytest.raises(ValueError):
        model.cascode_terms(*garbled(index))


def test_drain_share_of_a_known_node():
    gm2, gmd, cx, go2 = 24.3e-3, 21.1e-3, 0.76e-12, 0.98e-3
    node = gmd + 1j * model.OMEGA * cx
    vx = go2 / (gm2 + node)  # per volt at drn
    assert model.drain_share(gm2, gmd, cx, go2) == pytest.approx(go2 - gm2 * vx, rel=1e-12)
    assert model.drain_share(gm2, gmd, cx, 0.0) == 0
    assert model.drain_share(gm2, 0.0, 0.0, go2) == 0


@pytest.mark.parametrize("name, node", [("core_flat.spice", "xinput_mid"),
                                        ("core_hier.spice", "xinput.mid"),
                                        ("core_modes.spice", "xinput.mid")])
def test_cascode_node_is_the_drain_of_m1(name, node):
    assert model.cascode_node(model.leaf_devices(case(name))) == node


def test_cascode_node_of_m1_fingers_on_two_nets():
    devices = model.leaf_devices(case("core_hier.spice"))
    devices["xinput.xm1b"] = (NFET, ["xinput.other", "g", "src", "vss"])
    with pytest.raises(model.NetlistError):
        model.cascode_node(devices)
    with pytest.raises(model.NetlistError):
        model.cascode_node({})


# MODE DECKS

def test_circuit_deck_runs_hg_then_hl():
    deck = model.circuit_deck("header.spice", "cells.spice", "/root")
    hg, hl = deck.split("alter vhl dc = $supply")
    assert "wrdata op.txt" in hg and "wrdata op_hl.txt" in hl
    assert "circuit_ac.txt" in hg and "circuit_ac_hl.txt" in hl
    assert "setplot noise1" in hg and "setplot noise3" in hl
    for text in (hg, hl):
        assert "v_hl v_vdd v_gmd" in text
    assert deck.count("alter vhl") == 1


POINT = {"v_g": 0.767, "v_src": 2.5e-3, "v_drn": 1.79, "v_out": 0.93}


def test_blocks_deck_of_each_mode():
    hg = model.blocks_deck("header.spice", "exposed.spice", POINT, "hg", "xinput.mid")
    hl = model.blocks_deck("header.spice", "exposed.spice", POINT, "hl", "xinput.mid")
    assert "vhl hl 0 0\n" in hg
    assert "vhl hl 0 {vdd}\n" in hl
    for name in ("blocks_op", "m1", "follower", "follower_gate", "drive_g", "drive_tank"):
        assert f"wrdata {name}.txt" in hg
        assert f"wrdata {name}_hl.txt" in hl
        assert f"{name}.txt" not in hl
    assert "write noise_drn_hl.raw" in hl
    assert "wrdata cascode_hl.txt vx vd i1 i_drn" in hl
    assert "wrdata cascode" not in hg
    assert "let vx = v(xdut.xinput.mid)" in hl
    assert "dc vp_g 0.667000 0.867000 10m vp_drn 1.590000 1.990000 20m" in hl


def test_figure_names_of_each_mode():
    assert list(model.figure_names("hg").values()) == [
        "iip3_dbm", "gain_error_db", "nf_error_db", "p1db_dbm"]
    assert list(model.figure_names("hl").values()) == [
        "iip3_hl_dbm", "gain_error_hl_db", "nf_error_hl_db", "p1db_hl_dbm"]
    assert set(model.FAILED) == {name for mode in model.MODES
                                 for name in model.figure_names(mode).values()}


@pytest.mark.parametrize("level, name", [(-34.0, "34"), (0.0, "0"), (4.0, "p4")])
def test_run_names_of_levels(level, name):
    assert model.level_name(level) == name


# GUARD OF EACH MODE

def guard_folder(tmp_path, hg, hl):
    for name, source in (("op.txt", hg), ("op_hl.txt", hl)):
        (tmp_path / name).write_text(case(source))
    return str(tmp_path)


def test_both_modes_inside_their_guards(tmp_path):
    points, figures = model.guarded_points(
        guard_folder(tmp_path, "model_op_good.txt", "model_op_hl_good.txt"))
    assert sorted(points) == ["hg", "hl"]
    assert figures == {}
    assert points["hl"]["i_core"] == pytest.approx(3.2e-3)
    assert points["hl"]["v_drn"] == pytest.approx(1.79)


def test_dead_hl_fails_hl_alone(tmp_path, capsys):
    points, figures = model.guarded_points(
        guard_folder(tmp_path, "model_op_good.txt", "model_op_hl_dead.txt"))
    assert list(points) == ["hg"]
    assert figures == {"iip3_hl_dbm": -100.0, "gain_error_hl_db": 100.0,
                       "nf_error_hl_db": 100.0, "p1db_hl_dbm": -100.0}
    assert "HL: i_m1" in capsys.readouterr().err


def test_high_gmd_fails_hg_alone(tmp_path, capsys):
    points, figures = model.guarded_points(
        guard_folder(tmp_path, "model_op_gmd_high.txt", "model_op_hl_good.txt"))
    assert list(points) == ["hl"]
    assert figures == {"iip3_dbm": -100.0, "gain_error_db": 100.0,
                       "nf_error_db": 100.0, "p1db_dbm": -100.0}
    assert "HG: gmd" in capsys.readouterr().err


def test_hl_run_left_in_hg_fails_hl(tmp_path, capsys):
    points, figures = model.guarded_points(
        guard_folder(tmp_path, "model_op_good.txt", "model_op_hl_as_hg.txt"))
    assert list(points) == ["hg"]
    assert "iip3_hl_dbm" in figures
    assert "HL: hl at 0.00 x vdd" in capsys.readouterr().err


def test_point_without_gmd_is_not_a_pass(tmp_path):
    with pytest.raises(TableError):
        model.guarded_points(guard_folder(tmp_path, "model_op_no_gmd.txt", "model_op_hl_good.txt"))


# NOISE OF EACH MODE

def raw_text(values):
    names = "".join(f"\t{index}\t{name}\tvoltage-density\n" for index, name in enumerate(values))
    numbers = "".join(f"\t{value!r}\n" for value in values.values())
    return (f"Title: noise\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
            f"No. Variables: {len(values)}\nNo. Points: 1\nVariables:\n{names}Values:\n 0{numbers}\n")


def write_noise(tmp_path, tag, md):
    raws = {
        "g": noise_table(resistor_noise("xgbias.xrb1", 5e-14, 0.0)),
        "drn": noise_table(mos_noise("xinput.xm1", 2e-13), mos_noise("xinput.xm2", 1e-13),
                           mos_noise("xinput.xmd", md), resistor_noise("xtank.xrq1", 3e-14, 0.0),
                           mos_noise("xbias.xmpc", 2e-14)),
        "out": noise_table(mos_noise("xfollower.xmsf", 1e-13), mos_noise("xfollower.xmsk", 5e-14)),
    }
    for node, values in raws.items():
        values = {name: value for name, value in values.items() if value or name.endswith("spectrum")}
        (tmp_path / f"noise_{node}{tag}.raw").write_text(raw_text({"frequency": 2.44e9, **values}))


def test_md_noise_is_referred_to_the_cascode_node(tmp_path):
    write_noise(tmp_path, "_hl", 1.5e-13)
    devices = model.leaf_devices(case("core_modes.spice"))
    values = model.noise_parameters(str(tmp_path), devices, 0.5, "hl")
    assert values["n_md"] == pytest.approx(2.25e-26 / 1e-4 / 0.25, rel=1e-9)
    assert values["n_m1"] == pytest.approx(4e-26 / 1e-4 / 0.25, rel=1e-9)
    assert values["n_m2"] == pytest.approx(1e-26 / 1e-4, rel=1e-9)
    assert values["n_drain"] == pytest.approx(4e-28 / 1e-4, rel=1e-6)


def test_hl_without_md_noise_fails(tmp_path):
    write_noise(tmp_path, "_hl", 0.0)
    with pytest.raises(ValueError, match="md in HL"):
        model.noise_parameters(str(tmp_path), model.leaf_devices(case("core_modes.spice")), 0.5, "hl")


def test_hg_needs_no_md_noise(tmp_path):
    write_noise(tmp_path, "", 0.0)
    values = model.noise_parameters(str(tmp_path), model.leaf_devices(case("core_modes.spice")),
                                    0.98, "hg")
    assert values["n_md"] == 0.0
