# -----------------------------------------------------------------------------
# rolv/study/latch_scan.py : linear scans of latch setup, hold and pulse width
# -----------------------------------------------------------------------------

import json
import sys

from rolv import spice
from rolv.bench import read_extracted
from rolv.characterise import interpolate
from rolv.library import CELLS, RECORDS, storage
from rolv.sizing import ROOT

DECK = ROOT / "benches" / "latch_runs.sp"
RESULTS = ROOT / "build" / "char" / "results"
NETLISTS = ROOT / "build" / "extracted"
STEPS = 100                   # scan points on each side of zero
REACH = 2.0                   # scan half-width, in D to Q delays plus both ramps
TAIL = 20                     # D to Q delays from the later edge to the end of a run
LEVEL = 0.1                   # Q judged within 10% of its rail
GLITCH = LEVEL                # a kept Q stays within LEVEL of its rail, as in rolv.latch
POINTS = 500                  # least time points of a run


class ScanError(RuntimeError):
    pass


def deck(cell, corner, open_level):
    netlist = NETLISTS / f"{cell.name}.spice"
    ports, _ = read_extracted(netlist, cell.name)
    held = storage(cell)
    nodes = {held.gate: "gate", held.data: "d", held.output: "q"}
    instance = "xdut " + " ".join(nodes.get(port, port.lower()) for port in ports) + \
        f" {cell.name}"
    vdd = corner["vdd"]
    text = DECK.read_text().replace("{vdd}", f"{vdd:g}").replace(
        "{open}", f"{vdd * open_level:g}")
    title, body = text.split("\n", 1)
    return "\n".join((title, spice.header(corner), f".include {netlist}", instance, body))


def ramp(slew):
    return slew / 0.6


def corners(level, edges, vdd):
    """PWL text from level through each (50% time, slew) edge in turn. Two edges
    closer than a ramp meet at a peak short of the rail."""
    points = [(0.0, level)]
    for k, (middle, slew) in enumerate(edges):
        new = 1 - level
        begin, end = middle - ramp(slew) / 2, middle + ramp(slew) / 2
        if begin > points[-1][0]:
            points.append((begin, level))
        if k + 1 < len(edges) and edges[k + 1][0] - ramp(edges[k + 1][1]) / 2 < end:
            following, other = edges[k + 1]
            # this edge rises from its begin, the next falls from its own begin
            up, down = 1 / ramp(slew), 1 / ramp(other)
            start = following - ramp(other) / 2
            meet = (begin * up + start * down + 1) / (up + down)
            share = (meet - begin) * up
            points.append((meet, level + (new - level) * share))
        else:
            points.append((end, new))
        level = new
    return " ".join(f"{time:.8e} {vdd * value:.6g}" for time, value in points)


class Scanner:
    def __init__(self, cell, corner, folder):
        self.cell, self.corner = cell, corner
        self.open = storage(cell).open
        self.vdd = corner["vdd"]
        self.session = spice.Session(folder)
        self.session.load(deck(cell, corner, self.open))

    def close(self):
        self.session.close()

    def stored(self, gate, data, start_data, expected, latest, delay, steady=False):
        stop = latest + TAIL * delay
        self.session.send(
            f"alter @vgate[pwl] = [ {corners(self.open, gate, self.vdd)} ]",
            f"alter @vdata[pwl] = [ {corners(start_data, data, self.vdd)} ]")
        self.session.analyse(f"tran {stop / POINTS:.6e} {stop:.6e} 0 {stop / POINTS:.6e}",
                             f"meas tran qlate find v(q) at={stop - TAIL * delay / 2:.6e}",
                             f"meas tran qend find v(q) at={stop * 0.999999:.6e}",
                             f"meas tran qfar {'min' if expected else 'max'} v(q)")
        late, end, far = self.session.values("qlate", "qend", "qfar")
        if steady and abs(far / self.vdd - expected) >= GLITCH:
            return False
        return all(abs(value / self.vdd - expected) <= LEVEL for value in (late, end))

    def setup(self, slew, delay, offset, start):
        data_at = start
        gate_at = start + offset
        return self.stored([(gate_at, slew)], [(data_at, slew)], 0, 1,
                           max(gate_at, data_at) + ramp(slew), delay)

    def hold(self, slew, delay, offset, start):
        gate_at = start
        data_at = start + offset
        return self.stored([(gate_at, slew)], [(data_at, slew)], 0, 0,
                           max(gate_at, data_at) + ramp(slew), delay, steady=True)

    def pulse(self, slew, delay, width, start):
        # store 0, close, move D to 1, then open for width
        close = ramp(slew) / 2
        data_at = close + ramp(slew) + 2 * delay
        opening = data_at + ramp(slew) + 2 * delay
        gate = [(close, slew), (opening, slew), (opening + width, slew)]
        return self.stored(gate, [(data_at, slew)], 0, 1, opening + width + ramp(slew), delay)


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


def scan(cell, corner):
    result = json.loads((RESULTS / f"{cell.name}.{corner['name']}.json").read_text())
    found = result["constraints"]
    middle = len(found["gate_slews"]) // 2
    slew = found["gate_slews"][middle]
    if found["data_slews"][middle] != slew:
        raise ScanError(f"{cell.name} has no middle point with equal slews")
    data_arc = result["arcs"][0]
    delay = interpolate(data_arc["slews"], data_arc["loads"], data_arc["cell_rise"], slew,
                        data_arc["loads"][0])
    reach = REACH * (delay + 2 * ramp(slew))
    step = reach / STEPS
    start = reach + ramp(slew)
    scanner = Scanner(cell, corner, ROOT / "build" / "study" / "latch_scan" / cell.name /
                      corner["name"])
    rows = []
    try:
        offsets = [step * k for k in range(-STEPS, STEPS + 1)]
        setups = {offset: scanner.setup(slew, delay, offset, start) for offset in offsets}
        holds = {offset: scanner.hold(slew, delay, offset, start) for offset in offsets}
        widths = {step * k: scanner.pulse(slew, delay, step * k, start)
                  for k in range(1, 2 * STEPS + 1)}
    finally:
        scanner.close()
    width = [entry for entry in found["pulse_widths"] if entry["slew"] == slew
             and entry["value"] == 1][0]["width"]
    for kind, scanned, bisected in (
            ("setup, D rising", setups, found["setup_rise"][middle][middle]),
            ("hold, D rising", holds, found["hold_rise"][middle][middle]),
            ("pulse width, writing 1", widths, width)):
        edge = edge_of(scanned, f"{cell.name} {corner['name']} {kind}")
        rows.append((kind, edge, bisected, step, abs(edge - bisected) <= step))
    return slew, rows


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or \
        [name for name, cell in CELLS.items() if cell.role == "latch"]
    if not names:
        raise ScanError("no drawn latch to scan, and none named")
    print(f"run: {spice.run_name('latch-scan')}")
    failed = False
    for name in names:
        cell = RECORDS[name]
        for corner in spice.corners():
            slew, rows = scan(cell, corner)
            for kind, scanned, bisected, step, agrees in rows:
                failed |= not agrees
                print(f"{name} {corner['name']} slews {slew * 1e9:.4g} ns: {kind}: scan "
                      f"{scanned * 1e9:.4g} ns, bisection {bisected * 1e9:.4g} ns, step "
                      f"{step * 1e9:.4g} ns, {'agrees' if agrees else 'DIFFERS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
