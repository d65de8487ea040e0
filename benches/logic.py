import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "lna_ctrl.sv")]

# Testbench tops and the figures that each must print before its end marker
BENCHES = {
    "lna_ctrl_tb": ("checks", "failures"),
    "lna_ctrl_reset_tb": ("unknown_outputs",),
}

FIGURE = re.compile(r"^(\w+) = (.*)$")
COUNT = re.compile(r"\d+")
SHOWN = ("timing:", "events:", "FAIL", "unknown output", "reset samples")


class LogicError(Exception):
    pass


def end_marker(top):
    return f"{top}: end"


def read_figures(text, names, top):
    """The counts NAMES that a bench printed as 'name = N' ahead of its end marker."""
    lines = [line.strip() for line in text.splitlines()]
    if end_marker(top) not in lines:
        raise LogicError(f"{top} did not reach its end")

    figures = {}
    for line in lines[:lines.index(end_marker(top))]:
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise LogicError(f"{top} printed {name} twice")
        if not COUNT.fullmatch(value.strip()):
            raise LogicError(f"{top} printed {name} as '{value}', not a count")
        figures[name] = int(value)

    missing = [name for name in names if name not in figures]
    if missing:
        raise LogicError(f"{top} did not print {', '.join(missing)}")
    return figures


def run_bench(folder, top, bench):
    """Compile a testbench with the RTL in Icarus, run it, and return what it printed."""
    image = os.path.join(folder, f"{top}.vvp")
    steps = (("compile", ["iverilog", "-g2012", "-o", image, "-s", top, *SOURCES, bench]),
             ("run", ["vvp", "-n", image]))
    for step, command in steps:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        with open(os.path.join(folder, f"{top}.{step}.log"), "w") as handle:
            handle.write(result.stdout)
        if result.returncode != 0:
            raise LogicError(f"{step} of {top} failed with exit code {result.returncode} "
                             f"(see {top}.{step}.log)")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic.py: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2

    figures = {}
    try:
        for top, names in BENCHES.items():
            output = run_bench(folder, top, os.path.join(ROOT, "benches", "logic", f"{top}.sv"))
            for line in output.splitlines():
                if line.startswith(SHOWN):
                    print(line)
            figures.update(read_figures(output, names, top))
    except (OSError, LogicError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1

    for name in ("failures", "checks", "unknown_outputs"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
