import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import BOLTZMANN, RS, T0, TableError, guard_failures, read_point  # noqa: E402

GROUPS = ["m1", "m2", "md", "msf", "msk", "rg", "lg", "ls", "ld", "rq", "rb", "rest"]

# Generators outside the core, by their name in the summary
BOARD = {"rgate": "rg", "r.xlg.rloss": "lg", "r.xls.rloss": "ls", "r.xld.rloss": "ld"}

# Schematic names, by the instance path inside the core
SCHEMATIC = [(r"xinput\.xm1", "m1"), (r"xinput\.xm2", "m2"), (r"xinput\.xmd", "md"),
             (r"xfollower\.xmsf", "msf"), (r"xfollower\.xmsk", "msk"),
             (r"xtank\.xrq\d+", "rq"), (r"xgbias\.xrb\d+", "rb")]

# Extracted devices, by model, gate and channel nets (nfet) or the nets at a string's ends
TRANSISTORS = [("g", None, "m1"), ("vcas", {"xinput_mid", "drn"}, "m2"),
               ("gmd", {"xinput_mid", "vdd"}, "md"), ("drn", {"vdd", "out"}, "msf"),
               ("vbsk", {"out", "vss"}, "msk")]
STRINGS = [({"drn", "vdd"}, "rq"), ({"g", "vbn"}, "rb")]

TOLERANCE = 1e-3  # generators against the total, relative


# SUMMARY

def read_summary(path):
    """Each generator's output density (V/rtHz) and the two totals from `print all`."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise TableError(f"{path}: unparsed line {line.strip()!r}")
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise TableError(f"{path}: unparsed value in {line.strip()!r}") from None
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise TableError(f"{path}: {name} not found")
    if not all(math.isfinite(value) for value in values.values()):
        raise TableError(f"{path}: value not finite")
    return values


def generators(values):
    """Generator totals by name, leaving out their parts (.id, _thermal ...) and the totals."""
    totals = {}
    for name, value in values.items():
        mos = re.fullmatch(r"onoise\.m\.(.+)\.m(sky130_fd_pr__[np]fet_\w+)", name)
        kit_resistor = re.fullmatch(r"onoise_r\.(.+)\.(rbody|rhead)", name)
        resistor = re.fullmatch(r"onoise_(r\.[\w.]+|\w+)", name)
        if mos:
            totals[mos[1]] = totals.get(mos[1], 0.0) + value ** 2
        elif kit_resistor:
            totals[kit_resistor[1]] = totals.get(kit_resistor[1], 0.0) + value ** 2
        elif (resistor and not name.endswith(("_1overf", "_thermal")) and name != "onoise_spectrum"
              and not re.search(r"\.(rbody|rhead)", name)):
            totals[resistor[1]] = totals.get(resistor[1], 0.0) + value ** 2
    return totals


# NETLIST

def core_instances(path):
    """Instance lines of the ilmatch_core subcircuit, by lower-case name, as lists of fields."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    with open(path) as handle:
        lines = []
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())

    instances, inside = {}, False
    for line in lines:
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == "ilmatch_core":
            inside = True
        elif fields[0] == ".ends" and inside:
            return instances
        elif inside and fields[0].startswith("x"):
            instances[fields[0]] = [field for field in fields[1:] if "=" not in field]
    raise TableError(f"{path}: no complete subcircuit ilmatch_core")


def string_ends(instances):
    """Nets at the ends of each chain of kit resistors, linked where two units alone meet."""
    users = {}
    for name, fields in instances.items():
        terminals = fields[:2] if "res_" in fields[-1] else fields[:-1]
        for net in terminals:
            users.setdefault(net, set()).add(name)
    resistors = [name for name, fields in instances.items() if "res_" in fields[-1]]
    inner = {net for net, names in users.items()
             if len(names) == 2 and all(name in resistors for name in names)}

    ends = {}
    for start in resistors:
        chain, nets, queue = {start}, set(), [start]
        while queue:
            for net in instances[queue.pop()][:2]:
                if net in inner:
                    for name in users[net] - chain:
                        chain.add(name)
                        queue.append(name)
                else:
                    nets.add(net)
        ends[start] = nets
    return ends


def extracted_group(fields, ends):
    model = fields[-1]
    if "nfet" in model and len(fields) == 5:
        drain, gate, source = fields[:3]
        for gate_net, channel, group in TRANSISTORS:
            if gate == gate_net and (channel is None or {drain, source} == channel):
                return group
    elif ends is not None:
        for nets, group in STRINGS:
            if ends == nets:
                return group
    return "rest"


def group_of(name, instances, ends):
    """Group of one generator, by its board name, its schematic path or its extracted nets."""
    if name in BOARD:
        return BOARD[name]
    if not name.startswith("xdut."):
        return "rest"
    path = name[len("xdut."):]
    top = path.split(".")[0]
    if top not in instances:
        raise TableError(f"generator {name}: instance {top} not in ilmatch_core")
    fields = instances[top]
    if "sky130_fd_pr__" in fields[-1]:
        return extracted_group(fields, ends.get(top))
    for pattern, group in SCHEMATIC:
        if re.match(pattern + r"(\.|$)", path):
            return group
    return "rest"


# BUDGET

def budget(values, instances):
    """Each group's share of F - 1, referred to the 50 ohm source at 290 K, and F - 1 itself."""
    excess = values["inoise_spectrum"] ** 2 / (4 * BOLTZMANN * T0 * RS)
    total = values["onoise_spectrum"] ** 2
    if total <= 0:
        raise ValueError("output noise is zero")
    totals = generators(values)
    if abs(sum(totals.values()) / total - 1) > TOLERANCE:
        raise ValueError(f"generators sum to {sum(totals.values()) / total:.4f} of the output noise")

    ends = string_ends(instances)
    shares = dict.fromkeys(GROUPS, 0.0)
    for name, power in totals.items():
        shares[group_of(name, instances, ends)] += power / total * excess
    return shares, excess


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_budget.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        failures = guard_failures(read_point(folder, "op.txt"))
        if failures:
            raise ValueError("operating point outside the guard: " + ", ".join(failures))
        values = read_summary(os.path.join(folder, "budget.txt"))
        if abs(values["frequency"] / 2.44e9 - 1) > 1e-6:
            raise ValueError(f"summary at {values['frequency']:g} Hz, not 2.44 GHz")
        shares, excess = budget(values, core_instances(os.path.join(folder, "cells.spice")))
    except (TableError, ValueError) as error:
        print(f"noise_budget.py: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {10 * math.log10(1 + excess):.4f}")
    print(f"f_minus_1 = {excess:.4f}")
    for group in GROUPS:
        print(f"{group} = {shares[group]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
