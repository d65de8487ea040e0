import os
import re
import subprocess
import sys

# Lines of an ngspice log that void its results
FAILURE = re.compile(r"(?im)^\s*error|error:|simulation\(s\) aborted|timestep too small")


class NetlistError(Exception):
    pass


def signoff_paths(script):
    """The run folder, header and netlist that signoff gives a command bench, or None."""
    paths = [os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    if not all(paths):
        print(f"{script}: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return None
    return paths


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def failed(output, returncode):
    return returncode != 0 or FAILURE.search(output) is not None


def launch(folder, run, deck):
    """Write the deck as RUN.sp in the folder and start ngspice on it there."""
    with open(os.path.join(folder, f"{run}.sp"), "w") as handle:
        handle.write(deck)
    return subprocess.Popen(["ngspice", "-b", f"{run}.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(folder, run, process):
    """Wait for a launched run, keep its log as RUN.log, and raise if it failed."""
    output = process.communicate()[0]
    with open(os.path.join(folder, f"{run}.log"), "w") as handle:
        handle.write(output)
    if failed(output, process.returncode):
        raise RuntimeError(f"ngspice failed on the {run} run (see {run}.log)")


def simulate(folder, run, deck):
    finish(folder, run, launch(folder, run, deck))
