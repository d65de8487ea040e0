import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import linearity  # noqa: E402
import model  # noqa: E402
import runs  # noqa: E402
from measure import TableError, guard_failures, read_table  # noqa: E402

PARALLEL = 5  # ngspice runs at once, one thread each

DECK = """ilmatch transistor two-tone, {level} dBm per tone
.include {header}
.include {netlist}
.include {root}/spice/coils.spice
.include {root}/benches/board.spice

vsup vdd 0 {{vdd}}
vsrc emf tone2 dc 0 sin(0 {amplitude:.9g} {f1:.9g})
vtwo tone2 0 dc 0 sin(0 {amplitude:.9g} {f2:.9g})
rsrc emf rf 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let i_m1 = i(vls)
let i_core = i(vcore)
wrdata {run}_op.txt i_m1 i_core
option reltol=1e-5
tran 2p {stop:.6g} {start:.6g} 2p
let vout = v(out)
wrdata {run}.txt vout
.endc
.end
"""


def main():
    paths = runs.signoff_paths("two_tone.py")
    if paths is None:
        return 2
    folder, header, netlist = paths
    f1, f2 = model.TONES

    # The bias is at its operating point from the start, so 25 ns lets the input network and
    # the tank settle before the window of two periods of the tone spacing.
    levels = []
    for level in model.TWO_TONE_DBM:
        run = f"two_tone_{-int(level)}"
        amplitude = model.emf_amplitude(level)
        deck = DECK.format(level=level, header=header, netlist=netlist, root=os.getcwd(),
                           amplitude=amplitude, f1=f1, f2=f2, run=run,
                           start=25e-9, stop=26e-9 + model.TONE_PERIODS / (f2 - f1))
        levels.append((level, run, deck))

    failed = []
    for first in range(0, len(levels), PARALLEL):
        batch = [(run, runs.launch(folder, run, deck)) for _, run, deck in levels[first:first + PARALLEL]]
        for run, process in batch:
            try:
                runs.finish(folder, run, process)
            except RuntimeError:
                failed.append(run)
    if failed:
        print(f"two_tone.py: ngspice failed on {', '.join(failed)}", file=sys.stderr)
        return 1

    try:
        rows, failures = [], []
        for level, run, _ in levels:
            failures += guard_failures(read_table(os.path.join(folder, f"{run}_op.txt"),
                                                  ["i_m1", "i_core"]))
            rows.append(model.two_tone_row(folder, run, level))
        rows = np.array(rows)
        model.write_sweep(os.path.join(folder, "twotone.txt"), ["pin_dbm", "fund_dbm", "im3_dbm"], rows)
        iip3 = linearity.intercept_dbm(rows[:, 0], rows[:, 1], rows[:, 2])
    except (OSError, TableError, ValueError) as error:
        print(f"two_tone.py: {error}", file=sys.stderr)
        return 1
    if failures:
        for failure in sorted(set(failures)):
            print(f"operating point outside the guard: {failure}", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {iip3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
