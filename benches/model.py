import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linearity  # noqa: E402
from measure import (F0, TableError, guard_failures, noise_figure_db, read_table,  # noqa: E402
                     tone_amplitude, transducer_gain_db)
from runs import NetlistError, finish, launch, logical_lines, signoff_paths, simulate  # noqa: E402

OMEGA = 2 * math.pi * F0
CLOAD = 150e-15
PROBE = 0.01  # ohm, noiseless, between each held node and its source

# Two tones 20 MHz apart about f0, read over two periods of their spacing
TONES = (2.43e9, 2.45e9)
TONE_PERIODS = 2
MODES = ("hg", "hl")
TAG = {"hg": "", "hl": "_hl"}  # file and figure names of each mode

# HL levels sit 6 dB higher, by the gain step, so that drn and out swing as in HG.
TWO_TONE_DBM = {"hg": [-46.0, -43.0, -40.0, -37.0, -34.0],
                "hl": [-40.0, -37.0, -34.0, -31.0, -28.0]}
COMPRESSION_DBM = {"hg": [-36.0, -33.0] + [float(level) for level in range(-30, 1, 2)],
                   "hl": [-30.0, -27.0] + [float(level) for level in range(-24, 7, 2)]}
PARALLEL = 5  # ngspice runs at once, one thread each

# Fit ranges of the DC sweeps about the operating point
M1_SPAN = 0.1
FOLLOWER_SPAN = 0.1
POLY_DEGREE = 6

# Cascode sweep: M1's gate in 10 mV steps against drn in 20 mV steps, the cascode node free
CASCODE_G_SPAN = 0.1
CASCODE_DRN_SPAN = 0.2
CASCODE_DEGREE = 5
CASCODE_TERMS = {"m2_xx": (2, 0), "m2_xd": (1, 1), "m2_dd": (0, 2), "m2_xxx": (3, 0),
                 "m2_xxd": (2, 1), "m2_xdd": (1, 2), "m2_ddd": (0, 3)}

FAILED = {"iip3_dbm": -100.0, "gain_error_db": 100.0, "nf_error_db": 100.0, "p1db_dbm": -100.0,
          "iip3_hl_dbm": -100.0, "gain_error_hl_db": 100.0, "nf_error_hl_db": 100.0,
          "p1db_hl_dbm": -100.0}
FIGURES = ("iip3", "gain_error", "nf_error", "p1db")
UNITS = {"iip3": "dbm", "gain_error": "db", "nf_error": "db", "p1db": "dbm"}


# DECKS

CIRCUIT = """ilmatch model bench, transistor reference
.include {header}
.include {netlist}
.include {root}/spice/coils.spice
.include {root}/benches/board.spice

vsup vdd 0 {{vdd}}
vsrc emf 0 dc 0 ac 1
rsrc emf rf 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{hg}

* HL
alter vhl dc = $supply
{hl}
.endc
.end
"""

CIRCUIT_MODE = """op
let i_m1 = i(vls)
let i_core = i(vcore)
let v_g = v(xdut.g)
let v_src = v(src)
let v_drn = v(drn)
let v_out = v(out)
let v_hl = v(hl)
let v_vdd = v(vdd)
let v_gmd = v(xdut.gmd)
wrdata op{tag}.txt i_m1 i_core v_g v_src v_drn v_out v_hl v_vdd v_gmd
set supply = $&v_vdd

ac lin 3 2.43e9 2.45e9
let vout = v(out)
let vemf = v(emf)
wrdata circuit_ac{tag}.txt vout vemf

noise v(out) vsrc lin 3 2.43e9 2.45e9
setplot {noise_plot}
wrdata circuit_noise{tag}.txt inoise_spectrum"""
POINT = ["i_m1", "i_core", "v_g", "v_src", "v_drn", "v_out", "v_hl", "v_vdd", "v_gmd"]

# The core with its gate brought out, every node held at its operating point through a
# noiseless probe, so each drive and each noise run sees the others at AC ground.
BLOCKS = """ilmatch model bench, block characterisation{title}
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}
xdut vdd 0 rfin src drn out hl vdd g ilmatch_core
vhl hl 0 {level}
{probes}
cload out 0 150f
vref ref 0 dc 0 ac 1
rref ref 0 1k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_m1 = i(vp_src)
let i_out = i(vp_out)
let i_gate = i(vp_g)
let v_x = v(xdut.{cascode})
wrdata blocks_op{tag}.txt i_m1 i_out i_gate v_x
{cascode_sweep}
* M1 AT ITS BIAS
dc vp_g {g_low} {g_high} 1m
let vgs = v(g) - v(src)
let id = i(vp_src)
wrdata m1{tag}.txt vgs id

* FOLLOWER INTO ITS LOAD
dc vp_out {out_low} {out_high} 2m
let vout = v(out)
let push = i(vp_out)
wrdata follower{tag}.txt vout push
dc vp_drn {drn_low} {drn_high} 1m
let vdrn = v(drn)
let push = i(vp_out)
wrdata follower_gate{tag}.txt vdrn push

* ADMITTANCES AT F0
{drives}

* SHORT-CIRCUIT NOISE CURRENTS
set filetype=ascii
noise v(g, g_h) vref lin 1 2.44e9 2.44e9 1
write noise_g{tag}.raw
noise v(drn, drn_h) vref lin 1 2.44e9 2.44e9 1
write noise_drn{tag}.raw
noise v(out, out_h) vref lin 1 2.44e9 2.44e9 1
write noise_out{tag}.raw
.endc
.end
"""

CASCODE_SWEEP = """
* CASCODE NODE FREE, M1'S GATE AGAINST DRN
dc vp_g {g_low:.6f} {g_high:.6f} 10m vp_drn {drn_low:.6f} {drn_high:.6f} 20m
let vx = v(xdut.{node})
let vd = v(drn)
let i1 = i(vp_src)
let i_drn = i(vp_drn)
wrdata cascode{tag}.txt vx vd i1 i_drn
"""

DRIVE = """alter @vp_{node}[acmag] = 1
ac lin 1 2.44e9 2.44e9
{lets}
wrdata drive_{run}{tag}.txt {names}
alter @vp_{node}[acmag] = 0
"""

HELD = ("rfin", "g", "src", "drn", "out")

MODEL = """ilmatch model bench, Verilog-A model {run}
.temp {temp}
.model lna ilmatch {parameters}
{source}
nlna rf out 0 lna
cload out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""

SMALL_SIGNAL = """ac lin 3 2.43e9 2.45e9
let vout = v(out)
let vemf = v(emf)
wrdata model_ac{tag}.txt vout vemf
noise v(out) vsrc lin 3 2.43e9 2.45e9
setplot noise1
wrdata model_noise{tag}.txt inoise_spectrum"""

TRANSIENT = """option reltol=1e-6 abstol=1e-15 vntol=1e-9
tran 1p {stop} {start} 1p
let vout = v(out)
wrdata {run}.txt vout"""


# NETLIST

def expose_gate(text):
    """The netlist with ilmatch_core's gate net g added to its ports."""
    pattern = re.compile(r"(?im)^(\.subckt\s+ilmatch_core\s+vdd\s+vss\s+rfin\s+src\s+drn\s+out\s+hl\s+en)\s*$")
    if len(pattern.findall(text)) != 1:
        raise NetlistError("the netlist does not define ilmatch_core vdd vss rfin src drn out hl en once")
    return pattern.sub(r"\1 g", text)


def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in the text."""
    found, name = {}, None
    for line in logical_lines(text):
        # Quoted and braced expressions may hold spaces.
        words = re.sub(r"'[^']*'|\{[^}]*\}", "0", line).lower().split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0]
        if keyword == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] == "x":
            found[name][1].append(words)
    return found


def leaf_devices(text, top="ilmatch_core"):
    """{path below the core: (model, nets)} of its kit devices, nets named as in the core."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"the netlist does not define {top}")
    devices = {}

    def walk(cell, prefix, mapping):
        for words in cells[cell][1]:
            nets = [word for word in words[1:] if "=" not in word]
            model, nets = nets[-1], nets[:-1]
            nets = [mapping.get(net, prefix + net) for net in nets]
            path = prefix + words[0]
            if model in cells:
                walk(model, path + ".", dict(zip(cells[model][0], nets)))
            else:
                devices[path] = (model, nets)

    walk(top, "", {port: port for port in cells[top][0]})
    return devices


def device_group(model, nets):
    """Noise group of one kit device, by the nets that it touches in the core."""
    if "nfet" in model and len(nets) >= 3:
        drain, gate, source = nets[:3]
        channel = {drain, source}
        if gate == "g":
            return "m1"
        if gate == "vcas" and "drn" in channel:
            return "m2"
        if gate == "gmd":
            return "md"
        if gate == "drn":
            return "msf"
        if gate == "vbsk" and "out" in channel:
            return "msk"
    if "res" in model and set(nets[:2]) == {"drn", "vdd"}:
        return "rq"
    return "other"


def cascode_node(devices):
    """Net of the cascode node: the drain of M1, the channel end away from src."""
    nets = {net for model, nets in devices.values() if device_group(model, nets) == "m1"
            for net in nets[0:3:2] if net != "src"}
    if len(nets) != 1:
        raise NetlistError(f"M1's drain is not one net ({', '.join(sorted(nets)) or 'none'})")
    return nets.pop()


# NOISE TABLES

DEVICE_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
                "rd", "rg", "rs"}


def read_raw(path):
    """{name: value} of a one-point ASCII raw file."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        words = " ".join(lines[values_at:]).split()
        values = [float(word) for word in words[1:count + 1]]
    except (StopIteration, ValueError, IndexError) as error:
        raise TableError(f"{path}: unreadable ({error})") from None
    if len(values) != count or not all(map(math.isfinite, values)):
        raise TableError(f"{path}: {len(values)} values for {count} names")
    return dict(zip(names, values))


def group_noise(raw, devices):
    """Short-circuit noise current density (A^2/Hz) of each group, and of all devices.

    Each device's own total is taken, and its parts (channel, flicker, resistors, or a
    resistor's thermal and flicker shares) are skipped.
    """
    if "onoise_spectrum" not in raw:
        raise TableError("the noise table has no onoise_spectrum")
    groups = {"total": (raw["onoise_spectrum"] / PROBE) ** 2}
    paths = sorted(devices, key=len, reverse=True)
    for name, value in raw.items():
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum":
            continue
        tail = name[len("onoise."):]
        last = tail.rsplit(".", 1)[-1]
        if last in DEVICE_PARTS or last.endswith(("_thermal", "_1overf")):
            continue
        inside = tail.split("xdut.", 1)
        if len(inside) != 2:
            raise TableError(f"noise source {name} is not in the core")
        path = next((path for path in paths if inside[1].startswith(path + ".")), None)
        if path is None:
            raise TableError(f"noise source {name} matches no device of the netlist")
        group = device_group(*devices[path])
        groups[group] = groups.get(group, 0.0) + (value / PROBE) ** 2
    return groups


# FITS

def taylor(x, y, center, span):
    """First three Taylor coefficients of y(x) about center, from a polynomial fit."""
    inside = np.abs(x - center) <= span
    if np.count_nonzero(inside) < 2 * POLY_DEGREE:
        raise ValueError("too few sweep points for the fit")
    coefficients = np.polynomial.polynomial.polyfit(x[inside] - center, y[inside], POLY_DEGREE)
    return coefficients[1], coefficients[2], coefficients[3]


def cascode_terms(vx, vd, i1, i_drn, vx0, vd0):
    """M2's and MD's currents at the cascode node, from a sweep of M1's gate against drn.

    The cascode node x is free, so each point gives its voltage, M1's current i1 (out of x)
    and the current i_drn that the drn probe takes. With M2's current F(x, drn), MD's G(x) and
    the tank's R(drn) between drn and vdd, i1 = F + G and -i_drn = F + R, so i1 + i_drn =
    G(x) - R(drn) is split into a polynomial in x and one in drn, and F = i1 - G.
    Returns the Taylor terms of F and G about the bias, G as the current leaving x.
    """
    u = np.asarray(vx, dtype=float) - vx0
    w = np.asarray(vd, dtype=float) - vd0
    i1 = np.asarray(i1, dtype=float)
    i_drn = np.asarray(i_drn, dtype=float)
    if not (u.shape == w.shape == i1.shape == i_drn.shape) or u.ndim != 1:
        raise ValueError("cascode sweep columns differ in length")
    if not all(np.all(np.isfinite(column)) for column in (u, w, i1, i_drn)):
        raise ValueError("cascode sweep value not finite")
    degree = CASCODE_DEGREE
    terms = [(a, b) for a in range(degree + 1) for b in range(degree + 1 - a)]
    if len(u) < 2 * len(terms) or np.ptp(u) < 1e-3 or np.ptp(w) < 1e-3:
        raise ValueError("too few cascode sweep points or too narrow a sweep for the fit")

    # MD AND THE TANK
    columns = [np.ones_like(u)] + [u ** k for k in range(1, degree + 1)] \
        + [w ** k for k in range(1, degree + 1)]
    separable = np.linalg.lstsq(np.array(columns).T, i1 + i_drn, rcond=None)[0]
    md = separable[1:degree + 1]

    # M2
    inflow = i1 - sum(md[k - 1] * u ** k for k in range(1, degree + 1))
    fitted = np.linalg.lstsq(np.array([u ** a * w ** b for a, b in terms]).T, inflow, rcond=None)[0]
    m2 = dict(zip(terms, fitted))
    values = {"gm2": -m2[(1, 0)], "go2": m2[(0, 1)], "gmd_dc": -md[0], "md2": -md[1],
              "md3": -md[2], "g_tank_dc": -separable[degree + 1]}
    values.update({name: m2[term] for name, term in CASCODE_TERMS.items()})
    if values["gm2"] <= 0 or values["go2"] < 0:
        raise ValueError(f"cascode sweep gives gm2 {values['gm2']:g} and go2 {values['go2']:g} S")
    return values


def drain_share(gm2, gmd, cx, go2):
    """Admittance at drn that M2's drain conductance adds through the cascode node.

    A drn swing vd drives go2·vd into x, where M2 takes back gm2 of it and MD and cx the rest.
    """
    node = gmd + 1j * OMEGA * cx
    return go2 * node / (gm2 + node)


def admittances(folder, run, tag, node=None):
    """Currents into the core at each held node over the driven node's voltage."""
    names = [f"v_{held}" for held in HELD] + [f"i_{held}" for held in HELD]
    table = read_table(os.path.join(folder, f"drive_{run}{tag}.txt"), names)
    drive = table[f"v_{node or run}"][0]
    return {held: -table[f"i_{held}"][0] / drive for held in HELD}, table


def cascode_split(ratio, gm2, mode):
    """gmd and cx of the cascode node from the drive from g to drn over g1.

    M1's current i1 reaches drn as i1·gm2/(gm2 + gmd + jω·cx), with gm2 from the cascode
    sweep. In HG, MD is off and the magnitude alone sets cx, as it always has. In HL the
    complex ratio sets both: its inverse has the real part 1 + gmd/gm2 and the imaginary part
    ω·cx/gm2. MD's gate is only partly grounded at f0, so gmd here is below its DC figure.
    """
    if mode == "hg":
        cascode = abs(ratio)
        if not 0 < cascode < 1:
            raise ValueError(f"cascode ratio {cascode:.3f} outside 0 to 1")
        return 0.0, gm2 * math.sqrt(1 / cascode ** 2 - 1) / OMEGA
    inverse = 1 / ratio
    if inverse.real <= 1 or inverse.imag <= 0:
        raise ValueError(f"HL cascode ratio {ratio:.3f} gives no dump share and node capacitance")
    return gm2 * (inverse.real - 1), gm2 * inverse.imag / OMEGA


def parameters(folder, point, mode):
    """Model parameters from the block runs of one mode at this corner."""
    tag = TAG[mode]
    sweep = read_table(os.path.join(folder, f"m1{tag}.txt"), ["vgs", "id"])
    vgs0 = point["v_g"] - point["v_src"]
    g1, g2, g3 = taylor(sweep["vgs"], sweep["id"], vgs0, M1_SPAN)
    block_point = read_table(os.path.join(folder, f"blocks_op{tag}.txt"), ["i_m1", "v_x"])
    id1 = float(block_point["i_m1"][0])

    # M2 and MD at the cascode node, whose split moves with drn in HL. In HG, M2 passes all
    # but cx's share of M1's current, and that share is fitted by its magnitude alone, so M2
    # stays linear there with M1's transconductance as the scale.
    if mode == "hl":
        sweep = read_table(os.path.join(folder, f"cascode{tag}.txt"), ["vx", "vd", "i1", "i_drn"])
        cascode = cascode_terms(sweep["vx"], sweep["vd"], sweep["i1"], sweep["i_drn"],
                                float(block_point["v_x"][0]), point["v_drn"])
    else:
        cascode = {"gm2": g1, "go2": 0.0, "gmd_dc": 0.0, "g_tank_dc": 0.0, "md2": 0.0, "md3": 0.0,
                   **{name: 0.0 for name in CASCODE_TERMS}}

    # MSF's own nonlinearity is read from its gate with out held; out's sweep adds the body
    # effect and MSK's output conductance, and reaches the cut-off where MSK takes it all.
    gate = read_table(os.path.join(folder, f"follower_gate{tag}.txt"), ["vdrn", "push"])
    f1, f2, f3 = taylor(gate["vdrn"], gate["push"], point["v_drn"], FOLLOWER_SPAN)
    follower = read_table(os.path.join(folder, f"follower{tag}.txt"), ["vout", "push"])
    c1 = taylor(follower["vout"], follower["push"], point["v_out"], FOLLOWER_SPAN)[0]
    isk = -float(np.min(follower["push"]))

    from_g, _ = admittances(folder, "g", tag)
    from_src, _ = admittances(folder, "src", tag)
    from_rfin, _ = admittances(folder, "rfin", tag)
    from_out, _ = admittances(folder, "out", tag)
    from_tank, table = admittances(folder, "tank", tag, "drn")

    # MSF's gate capacitance joins drn and out, and carries less than its full swing.
    cgf = -from_out["drn"].imag / OMEGA
    follower_gain = table["v_out"][0] / table["v_drn"][0]
    tank = from_tank["drn"] - 1j * OMEGA * cgf * (1 - follower_gain)

    cdc = -from_g["rfin"].imag / OMEGA
    cgs = -from_g["src"].imag / OMEGA
    ratio = from_g["drn"] / g1
    gm2, go2 = cascode["gm2"], cascode["go2"]
    gmd, cx = cascode_split(ratio, gm2, mode)
    tank -= drain_share(gm2, gmd, cx, go2)
    values = {
        "cpad": from_rfin["rfin"].imag / OMEGA - cdc,
        "cdc": cdc,
        "cgs": cgs,
        "cgm": -from_src["g"].imag / OMEGA - cgs,
        "csh": from_g["g"].imag / OMEGA - cdc - cgs,
        "cs": from_src["src"].imag / OMEGA - cgs,
        "gsh": from_g["g"].real,
        "id1": id1,
        "g1": g1,
        "g2": g2,
        "g3": g3,
        "gmb": g1 * abs(from_src["drn"]) / abs(from_g["drn"]) - g1,
        "gm2": gm2,
        "gmd": gmd,
        "cx": cx,
        "go2": go2,
        **{name: cascode[name] for name in CASCODE_TERMS},
        "md2": cascode["md2"],
        "md3": cascode["md3"],
        "gp": tank.real,
        "cp": tank.imag / OMEGA,
        "isk": isk,
        "f1": f1,
        "f2": f2,
        "f3": f3,
        "go": -c1 - f1,
        "cgf": cgf,
        "co": from_out["out"].imag / OMEGA - CLOAD - cgf,
    }
    checks = {"cascode": abs(ratio), "share": gm2 / (gm2 + gmd), "gmd_dc": cascode["gmd_dc"],
              "g_tank_dc": cascode["g_tank_dc"], "g1_rf": -from_g["src"].real,
              "follower_f0": abs(follower_gain), "f1_rf": from_out["out"].real}
    return values, checks


def noise_parameters(folder, devices, cascode, mode):
    tag = TAG[mode]
    gate = group_noise(read_raw(os.path.join(folder, f"noise_g{tag}.raw")), devices)
    drain = group_noise(read_raw(os.path.join(folder, f"noise_drn{tag}.raw")), devices)
    out = group_noise(read_raw(os.path.join(folder, f"noise_out{tag}.raw")), devices)

    # M1's and MD's channel noise enter the cascode node and reach the held drain as M1's
    # signal does.
    inner = ("m1", "m2", "md", "rq")
    values = {
        "n_gate": gate["total"],
        "n_m1": drain.get("m1", 0.0) / cascode ** 2,
        "n_md": drain.get("md", 0.0) / cascode ** 2,
        "n_m2": drain.get("m2", 0.0),
        "n_rq": drain.get("rq", 0.0),
        "n_drain": drain["total"] - sum(drain.get(group, 0.0) for group in inner),
        "n_msf": out.get("msf", 0.0),
        "n_msk": out["total"] - out.get("msf", 0.0),
    }
    for name, value in values.items():
        if value < 0 or not math.isfinite(value):
            raise ValueError(f"{name} is {value:g}")
    for name in ("n_m1", "n_rq", "n_msf", "n_msk") + (("n_md",) if mode == "hl" else ()):
        if values[name] == 0:
            raise ValueError(f"no noise found for {name[2:]} in {mode.upper()}")
    return values


# RUNS

def run_all(folder, jobs):
    """Run (name, deck) pairs, PARALLEL at a time, and raise once all have ended if any failed."""
    failed = []
    for first in range(0, len(jobs), PARALLEL):
        batch = [(run, launch(folder, run, deck)) for run, deck in jobs[first:first + PARALLEL]]
        for run, process in batch:
            try:
                finish(folder, run, process)
            except RuntimeError:
                failed.append(run)
    if failed:
        raise RuntimeError(f"ngspice failed on {', '.join(failed)}")


def circuit_deck(header, netlist, root):
    modes = {mode: CIRCUIT_MODE.format(tag=TAG[mode], noise_plot=plot)
             for mode, plot in (("hg", "noise1"), ("hl", "noise3"))}
    return CIRCUIT.format(header=header, netlist=netlist, root=root, **modes)


def blocks_deck(header, netlist, point, mode, cascode):
    tag = TAG[mode]
    probes = []
    for node in HELD:
        level = 0.0 if node == "rfin" else point[{"g": "v_g", "src": "v_src", "drn": "v_drn",
                                                 "out": "v_out"}[node]]
        probes.append(f"rp_{node} {node} {node}_h {PROBE} noisy=0")
        probes.append(f"vp_{node} {node}_h 0 dc {level:.9g} ac 0")
    lets = "\n".join([f"let v_{node} = v({node})" for node in HELD]
                     + [f"let i_{node} = i(vp_{node})" for node in HELD])
    names = " ".join([f"v_{node}" for node in HELD] + [f"i_{node}" for node in HELD])
    drives = [DRIVE.format(node=node, run=node, tag=tag, lets=lets, names=names) for node in HELD]
    # The tank is read again with out loaded by the mixer alone, as in the amplifier.
    drives.append("alter rp_out = 1e12\n"
                  + DRIVE.format(node="drn", run="tank", tag=tag, lets=lets, names=names)
                  + f"alter rp_out = {PROBE}\n")
    v_g, v_out, v_drn = point["v_g"], point["v_out"], point["v_drn"]
    sweep = ""
    if mode == "hl":
        sweep = CASCODE_SWEEP.format(node=cascode, tag=tag, g_low=v_g - CASCODE_G_SPAN,
                                     g_high=v_g + CASCODE_G_SPAN, drn_low=v_drn - CASCODE_DRN_SPAN,
                                     drn_high=v_drn + CASCODE_DRN_SPAN)
    return BLOCKS.format(header=header, netlist=netlist, probes="\n".join(probes),
                         drives="\n".join(drives), tag=tag,
                         title=", HL" if mode == "hl" else "",
                         level="{vdd}" if mode == "hl" else "0",
                         g_low=v_g - 1.5 * M1_SPAN, g_high=v_g + 1.5 * M1_SPAN,
                         out_low=v_out - 1.5 * FOLLOWER_SPAN, out_high=v_out + 0.6,
                         drn_low=v_drn - 1.5 * FOLLOWER_SPAN, drn_high=v_drn + 1.5 * FOLLOWER_SPAN,
                         cascode=cascode, cascode_sweep=sweep)


def model_deck(run, values, source, analysis):
    text = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    return MODEL.format(run=run, temp=os.environ.get("SIGNOFF_TEMP", "27"),
                        parameters=text, source=source, analysis=analysis)


def emf_amplitude(level):
    """Emf amplitude of a 50 ohm source whose available power is level (dBm)."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))


def two_tone_row(folder, run, level):
    """Per-tone input, and the output fundamental and IM3 of one run, lower and upper averaged."""
    table = read_table(os.path.join(folder, f"{run}.txt"), ["time", "vout"])
    products = linearity.two_tone_products(table["time"], table["vout"], *TONES, TONE_PERIODS)
    fund = 0.5 * (products["fund_low"] + products["fund_high"])
    im3 = 0.5 * (products["im3_low"] + products["im3_high"])
    return level, linearity.output_dbm(fund), linearity.output_dbm(im3)


def tone_row(folder, run, level):
    """Input and output power of one single-tone run."""
    table = read_table(os.path.join(folder, f"{run}.txt"), ["time", "vout"])
    out = tone_amplitude(table["time"], table["vout"], F0, 20)
    return level, linearity.output_dbm(out)


def two_tone_runs(values, mode):
    f1, f2 = TONES
    spacing = (f2 - f1) / TONE_PERIODS
    runs = []
    for level in TWO_TONE_DBM[mode]:
        amplitude = emf_amplitude(level)
        source = (f"vsrc emf tone2 dc 0 sin(0 {amplitude:.9g} {f1:.9g})\n"
                  f"vtwo tone2 0 dc 0 sin(0 {amplitude:.9g} {f2:.9g})\nrsrc emf rf 50 noisy=0")
        run = f"two_tone{TAG[mode]}_{level_name(level)}"
        stop = 100e-9 + 1 / spacing
        runs.append((level, run, model_deck(run, values, source,
                                            TRANSIENT.format(stop=stop, start=95e-9, run=run))))
    return runs


def compression_runs(values, mode):
    runs = []
    for level in COMPRESSION_DBM[mode]:
        amplitude = emf_amplitude(level)
        source = f"vsrc emf 0 dc 0 sin(0 {amplitude:.9g} {F0:.9g})\nrsrc emf rf 50 noisy=0"
        run = f"tone{TAG[mode]}_{level_name(level)}"
        stop = 100e-9 + 20 / F0
        runs.append((level, run, model_deck(run, values, source,
                                            TRANSIENT.format(stop=stop, start=95e-9, run=run))))
    return runs


def level_name(level):
    """Run name of an input level: 34 for -34 dBm, p4 for +4 dBm."""
    return f"{-int(level)}" if level <= 0 else f"p{int(level)}"


def write_sweep(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6f}" for value in row) + "\n")


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def figure_names(mode):
    return {figure: f"{figure}{TAG[mode]}_{UNITS[figure]}" for figure in FIGURES}


# MODES

def guarded_points(folder):
    """Operating points of the modes inside their own guards, and failing figures of the rest.

    A dead or half-started core gives coefficients of a circuit that is not the amplifier, so
    a mode outside its guard is not characterised, whatever the other mode does.
    """
    points, figures = {}, {}
    for mode in MODES:
        table = read_table(os.path.join(folder, f"op{TAG[mode]}.txt"), POINT)
        failures = guard_failures(table, mode)
        for failure in failures:
            print(f"operating point outside the guard: {failure}", file=sys.stderr)
        if failures:
            figures.update({name: FAILED[name] for name in figure_names(mode).values()})
        else:
            points[mode] = {name: float(column[0]) for name, column in table.items()}
    return points, figures


def characterise(folder, header, exposed, devices, points):
    """Fit the model of each mode from its own block runs, all blocks at once."""
    node = cascode_node(devices)
    run_all(folder, [(f"blocks{TAG[mode]}", blocks_deck(header, exposed, points[mode], mode, node))
                     for mode in points])
    fitted = {}
    for mode in points:
        values, checks = parameters(folder, points[mode], mode)
        values.update(noise_parameters(folder, devices, checks["cascode"], mode))
        with open(os.path.join(folder, f"parameters{TAG[mode]}.txt"), "w") as handle:
            for name, value in {**values, **checks}.items():
                handle.write(f"{name} {value:.6g}\n")
        fitted[mode] = values
    return fitted


def model_figures(folder, fitted):
    """Model figures of each fitted mode against the transistors, every model run pooled."""
    small = "vsrc emf 0 dc 0 ac 1\nrsrc emf rf 50 noisy=0"
    jobs, tones, singles = [], {}, {}
    for mode, values in fitted.items():
        tag = TAG[mode]
        analysis = SMALL_SIGNAL.format(tag=tag)
        jobs.append((f"model{tag}", model_deck(f"small signal{tag}", values, small, analysis)))
        tones[mode] = two_tone_runs(values, mode)
        singles[mode] = compression_runs(values, mode)
        jobs += [(run, deck) for _, run, deck in tones[mode] + singles[mode]]
    run_all(folder, jobs)

    figures = {}
    for mode in fitted:
        tag = TAG[mode]
        circuit_ac = read_table(os.path.join(folder, f"circuit_ac{tag}.txt"),
                                ["frequency", "vout", "vemf"])
        circuit_noise = read_table(os.path.join(folder, f"circuit_noise{tag}.txt"),
                                   ["frequency", "inoise_spectrum"])
        model_ac = read_table(os.path.join(folder, f"model_ac{tag}.txt"),
                              ["frequency", "vout", "vemf"])
        model_noise = read_table(os.path.join(folder, f"model_noise{tag}.txt"),
                                 ["frequency", "inoise_spectrum"])
        two = np.array([two_tone_row(folder, run, level) for level, run, _ in tones[mode]])
        write_sweep(os.path.join(folder, f"twotone{tag}.txt"),
                    ["pin_dbm", "fund_dbm", "im3_dbm"], two)
        one = np.array([tone_row(folder, run, level) for level, run, _ in singles[mode]])
        write_sweep(os.path.join(folder, f"compression{tag}.txt"), ["pin_dbm", "pout_dbm"], one)

        gain_circuit = transducer_gain_db(circuit_ac["vout"][1], circuit_ac["vemf"][1])
        gain_model = transducer_gain_db(model_ac["vout"][1], model_ac["vemf"][1])
        nf_circuit = noise_figure_db(circuit_noise["inoise_spectrum"][1].real)
        nf_model = noise_figure_db(model_noise["inoise_spectrum"][1].real)
        names = figure_names(mode)
        figures.update({
            names["iip3"]: linearity.intercept_dbm(two[:, 0], two[:, 1], two[:, 2]),
            names["gain_error"]: abs(gain_model - gain_circuit),
            names["nf_error"]: abs(nf_model - nf_circuit),
        })
        # No row judges P1dB, so a sweep that never compresses fails that figure alone.
        try:
            figures[names["p1db"]] = linearity.compression_dbm(one[:, 0], one[:, 1])
        except ValueError as error:
            print(f"model.py: {mode.upper()} P1dB: {error}", file=sys.stderr)
            figures[names["p1db"]] = FAILED[names["p1db"]]
        print(f"{mode.upper()} transistors: gain {gain_circuit:.3f} dB, NF {nf_circuit:.3f} dB; "
              f"model: gain {gain_model:.3f} dB, NF {nf_model:.3f} dB", file=sys.stderr)
    return figures


def main():
    paths = signoff_paths("model.py")
    if paths is None:
        return 2
    folder, header, netlist_path = paths
    root = os.getcwd()

    try:
        with open(netlist_path) as handle:
            text = handle.read()
        devices = leaf_devices(text)
        exposed = os.path.join(folder, "exposed.spice")
        with open(exposed, "w") as handle:
            handle.write(expose_gate(text))

        # TRANSISTOR REFERENCE
        simulate(folder, "circuit", circuit_deck(header, netlist_path, root))

        points, figures = guarded_points(folder)

        # BLOCKS AND MODEL
        if points:
            fitted = characterise(folder, header, exposed, devices, points)
            figures.update(model_figures(folder, fitted))
    except (OSError, NetlistError, TableError, RuntimeError, ValueError, StopIteration) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return report({name: figures[name] for name in FAILED})


if __name__ == "__main__":
    sys.exit(main())
