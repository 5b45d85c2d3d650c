# -----------------------------------------------------------------------------
# rolv/study/latch_scan.py : linear scans of latch setup, hold and pulse width
# -----------------------------------------------------------------------------

import json
import sys

from rolv import spice
from rolv.benches.constraints import EDGES, KINDS, Runner, expected_value, placed, ramp
from rolv.characterise import interpolate
from rolv.library import CELLS, RECORDS
from rolv.sizing import ROOT

RESULTS = ROOT / "build" / "char" / "results"
NETLISTS = ROOT / "build" / "extracted"
STEPS = 100                   # scan points on each side of zero
REACH = 2.0                   # scan half-width, in D to Q delays plus both ramps


class ScanError(RuntimeError):
    pass


def edge_of(passes, what="the scan"):
    """The least value from which every larger one passes."""
    found = None
    for value in sorted(passes, reverse=True):
        if not passes[value]:
            break
        found = value
    if found is None or all(passes.values()):
        raise ScanError(f"{what} saw no boundary")
    return found


def pulse(slew, delay, width):
    """Gate and D edges that store 0, close the latch, move D to 1 and then open the
    latch for width."""
    close = ramp(slew) / 2
    data_at = close + ramp(slew) + 2 * delay
    opening = data_at + ramp(slew) + 2 * delay
    return [(close, slew), (opening, slew), (opening + width, slew)], [(data_at, slew)]


class Scanner:
    """Runs at steps that halving no longer changes, each judged as the constraint bench
    judges its points."""

    def __init__(self, cell, corner, folder):
        self.runner = Runner(cell, float(corner["vdd"]), spice.header(corner),
                             NETLISTS / f"{cell.name}.spice", folder)

    def close(self):
        self.runner.close()

    def works(self, edges, data_start, expected, delay, steady):
        gate, data = edges
        return self.runner.converged(gate, data, data_start, expected, delay, steady)[0]

    def constraint(self, kind, rises, slew, delay, offset):
        return self.works(placed(kind, offset, slew, slew, delay), 1 - int(rises),
                          expected_value(kind, rises), delay, kind == "hold")

    def width(self, slew, delay, width):
        return self.works(pulse(slew, delay, width), 0, 1, delay, False)


def scanned(run, values, what):
    """The scan's edge over values, and how many of its runs halving never stopped
    changing; such a run counts as failing."""
    outcomes = {value: run(value) for value in values}
    unresolved = sum(1 for outcome in outcomes.values() if outcome is None)
    return edge_of({value: outcome is True for value, outcome in outcomes.items()},
                   what), unresolved


def scan(cell, corner):
    result = json.loads((RESULTS / f"{cell.name}.{corner['name']}.json").read_text())
    found = result["constraints"]
    middle = len(found["gate_slews"]) // 2
    slew = found["gate_slews"][middle]
    if found["data_slews"][middle] != slew:
        raise ScanError(f"{cell.name} has no middle point with equal slews")
    data_arc = result["arcs"][0]
    scanner = Scanner(cell, corner, ROOT / "build" / "study" / "latch_scan" / cell.name /
                      corner["name"])
    rows = []
    try:
        for kind in KINDS:
            for edge, rises in EDGES:
                delay = interpolate(data_arc["slews"], data_arc["loads"],
                                    data_arc[f"cell_{edge}"], slew, data_arc["loads"][0])
                step = REACH * (delay + 2 * ramp(slew)) / STEPS
                what = f"{cell.name} {corner['name']} {kind}, D {edge}"
                value, unresolved = scanned(
                    lambda offset: scanner.constraint(kind, rises, slew, delay, offset),
                    [step * k for k in range(-STEPS, STEPS + 1)], what)
                rows.append((f"{kind}, D {'rising' if rises else 'falling'}", value,
                             found[f"{kind}_{edge}"][middle][middle], step, unresolved))

        delay = interpolate(data_arc["slews"], data_arc["loads"], data_arc["cell_rise"], slew,
                            data_arc["loads"][0])
        step = REACH * (delay + 2 * ramp(slew)) / STEPS
        value, unresolved = scanned(
            lambda width: scanner.width(slew, delay, width),
            [step * k for k in range(1, 2 * STEPS + 1)],
            f"{cell.name} {corner['name']} pulse width")
        width = [entry for entry in found["pulse_widths"] if entry["slew"] == slew
                 and entry["value"] == 1][0]["width"]
        rows.append(("pulse width, writing 1", value, width, step, unresolved))
    finally:
        scanner.close()
    return slew, [(kind, value, bisected, step, abs(value - bisected) <= step, unresolved)
                  for kind, value, bisected, step, unresolved in rows]


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or \
        [name for name, cell in CELLS.items() if cell.role == "latch"]
    if not names:
        raise ScanError("no drawn latch to scan, and none named")
    print(f"run: {spice.run_name('latch-scan')}")
    tasks = [(name, corner) for name in names for corner in spice.corners()]
    failed = False
    for name, corner, slew, rows in spice.run_all(task, tasks):
        for kind, value, bisected, step, agrees, unresolved in rows:
            failed |= not agrees
            print(f"{name} {corner['name']} slews {slew * 1e9:.4g} ns: {kind}: scan "
                  f"{value * 1e9:.4g} ns, search {bisected * 1e9:.4g} ns, step "
                  f"{step * 1e9:.4g} ns, {'agrees' if agrees else 'DIFFERS'}, "
                  f"{unresolved} runs unresolved by halving")
    return 1 if failed else 0


def task(job):
    name, corner = job
    return (name, corner) + scan(RECORDS[name], corner)


if __name__ == "__main__":
    sys.exit(main())
