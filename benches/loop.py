import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import TableError, guard_failures, read_table  # noqa: E402
from runs import NetlistError, logical_lines, signoff_paths, simulate  # noqa: E402

# The loop is cut at the gates of MB2, between vgn (driven by MB1 and MP1) and MB2.
DRIVEN, GATE = "vgn", "vgp"
CUT_SUFFIX = "_loop"

FAILED = {"loop_gain_dc": 100.0, "loop_gain_peak": 100.0, "phase_margin_deg": 0.0}

DECK = """ilmatch bias loop, {run} injection
.include {header}
.include {netlist}
.include {root}/spice/coils.spice
.include {root}/benches/board.spice

.param vac={vac} iac={iac}
vsup vdd 0 {{vdd}}
vsrc emf 0 dc 0
rsrc emf rf 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_m1 = i(vls)
let i_core = i(vcore)
wrdata op_{run}.txt i_m1 i_core
ac dec 20 1 10e9
let v_driven = v({path}{driven})
let v_cut = v({path}{cut})
let i_cut = i(v.{path}vcut)
wrdata {run}.txt v_driven v_cut i_cut
.endc
.end
"""


# NETLIST


def net_is(net, name):
    return re.search(rf"(^|[._/]){name}$", net) is not None


def cut_loop(text):
    """Move the gates on vgn of the NMOS whose channel ends on vgp onto a new net, and place
    the injection.

    Returns the new netlist, the cell that holds the loop and its two nets (driven, cut).
    """
    lines = logical_lines(text)
    cell, cut, driven = None, [], None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            continue
        if words[0][0] in "xX" and len(words) > 5 and "nfet" in words[5]:
            # An extracted finger may list its drain and source either way round.
            gate, channel = words[2], (words[1], words[3])
            if net_is(gate, DRIVEN) and any(net_is(net, GATE) for net in channel):
                if driven not in (None, gate):
                    raise NetlistError(f"loop gates on two nets, {driven} and {gate}")
                driven, holder = gate, cell
                words[2] = gate + CUT_SUFFIX
                lines[index] = " ".join(words)
                cut.append(index)
    if not cut:
        raise NetlistError(f"no NMOS with its gate on {DRIVEN} and its drain on {GATE}")

    ends = next(index for index in range(cut[-1], len(lines))
                if lines[index].split()[:1] == [".ends"])
    injection = [f"vcut {driven}{CUT_SUFFIX} {driven} dc 0 ac {{vac}}",
                 f"icut 0 {driven} dc 0 ac {{iac}}"]
    lines[ends:ends] = injection
    return "\n".join(lines) + "\n", holder, driven, driven + CUT_SUFFIX


def instance_path(holder, core_text):
    """ngspice path to the cell that holds the loop, from the bench's xdut."""
    if holder == "ilmatch_core":
        return "xdut."
    for line in logical_lines(core_text):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] == holder:
            return f"xdut.{words[0].lower()}."
    raise NetlistError(f"{holder} is not placed in ilmatch_core")


# LOOP GAIN

def return_ratio(voltage_run, current_run):
    """Loop gain T by double injection, negative-feedback sign (the loop is unstable at T = -1).

    voltage_run: v_driven, v_cut with the series source driven (v_cut = v_driven + injected).
    current_run: i_cut, the current of the series source from the cut side to the driven
    side, with 1 A pushed into the driven node.
    """
    t_voltage = -voltage_run["v_driven"] / voltage_run["v_cut"]
    into_cut = -current_run["i_cut"]
    t_current = (1 + current_run["i_cut"]) / into_cut
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin_deg(frequency, ratio):
    """Distance of T from -1 in phase where |T| first falls through 1.

    A loop whose |T| stays below 1 at every frequency cannot reach -1, and reads 180.
    """
    magnitude = np.abs(ratio)
    above = magnitude >= 1
    if not np.any(above):
        return 180.0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise ValueError("|T| stays at or above 1 to the end of the sweep")
    index = crossings[0]
    share = (magnitude[index] - 1) / (magnitude[index] - magnitude[index + 1])
    phase = np.unwrap(np.angle(ratio))
    at_crossing = phase[index] + share * (phase[index + 1] - phase[index])
    return 180.0 - abs(math.degrees(math.remainder(at_crossing, 2 * math.pi)))


# BENCH

def main():
    paths = signoff_paths("loop.py")
    if paths is None:
        return 2
    folder, header, netlist_path = paths
    root = os.getcwd()

    try:
        with open(netlist_path) as handle:
            text = handle.read()
        netlist, holder, driven, cut = cut_loop(text)
        if not re.search(r"(?im)^\.subckt\s+ilmatch_core\s", text):
            raise NetlistError("the netlist does not define ilmatch_core")
        path = instance_path(holder, text)
        cut_netlist = os.path.join(folder, "cut.spice")
        with open(cut_netlist, "w") as handle:
            handle.write(netlist)

        tables = {}
        for run, sources in (("voltage", (1, 0)), ("current", (0, 1))):
            deck = DECK.format(run=run, header=header, netlist=cut_netlist, root=root,
                               path=path, driven=driven, cut=cut, vac=sources[0], iac=sources[1])
            simulate(folder, run, deck)
            tables[run] = read_table(os.path.join(folder, f"{run}.txt"),
                                     ["frequency", "v_driven", "v_cut", "i_cut"])
        failures = guard_failures(read_table(os.path.join(folder, "op_voltage.txt"),
                                             ["i_m1", "i_core"]))
        ratio = return_ratio(tables["voltage"], tables["current"])
        frequency = tables["voltage"]["frequency"].real
        figures = {"loop_gain_dc": abs(ratio[0]), "loop_gain_peak": float(np.max(np.abs(ratio))),
                   "phase_margin_deg": phase_margin_deg(frequency, ratio)}
    except (OSError, NetlistError, TableError, RuntimeError, ValueError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1

    # A dead core has no loop gain at all, so it must not pass as a stable one.
    if failures:
        for failure in failures:
            print(f"operating point outside the guard: {failure}", file=sys.stderr)
        figures = FAILED
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
