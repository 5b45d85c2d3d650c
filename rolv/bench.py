# -----------------------------------------------------------------------------
# rolv/bench.py : ngspice benches of one cell and their measurements
# -----------------------------------------------------------------------------

import numpy as np

from rolv import arcs, spice
from rolv.sizing import ROOT

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

STEPS = 500                   # least time points in an edge's window
EDGE_STEPS = 80               # time steps across the output slew, for delay and slew
RAMP_PIECES = 40              # a ramp shorter than this many steps is drawn in this many pieces
SETTLE = 12                   # edge window, in CV/I of the arc at its load
EXTENSIONS = 6                # doublings of a window that ends before its output settles
LOAD_MIN = 0.5e-15            # F, the deck's first load and the grids' least
DEVICE_C = 1e-15              # F per um of device width, for the cell's own CV/I
SLEW_LOW = 0.2                # thresholds, as shares of VDD
SLEW_HIGH = 0.8
DELAY_LEVEL = 0.5
RAIL = 0.02                   # an output settles within 2% of its rail
FORCE_CLOSED = 1.0            # ohm, output to VDD/2 while the drive current is read
FORCE_OPEN = 1e30             # ohm, the same path in every other analysis
SLEW_PASSES = 3               # INV_1's output slew fed back to its input, for a reference slew

# Supply currents read through 0.5 V sources at an operating point carry about
# 1e-17 A of rounding, so a leakage under this is a bound, never a figure.
LEAKAGE_FLOOR = 1e-17         # W

EXTRACTED = ROOT / "build" / "extracted"


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Waveform measurements
# -----------------------------------------------------------------------------

def crossing(time, values, level, rising, after=0.0):
    """First time after `after` that values cross level in the given sense."""
    above = values >= level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if rising and above[index] and not above[index - 1]:
            break
        if not rising and not above[index] and above[index - 1]:
            break
    else:
        raise BenchError(
            f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def integral(time, values):
    return float(np.trapezoid(values, time))


def rail_errors(output, vdd, rises):
    """How far an edge's output starts and ends from its rails, as shares of VDD."""
    start = abs(output[0] / vdd - (0.0 if rises else 1.0))
    end = abs(output[-1] / vdd - (1.0 if rises else 0.0))
    return float(start), float(end)


def measure_timing(time, output, vdd, input_middle, rises):
    """Delay from input_middle, slew, and when the output passes 50% and its later threshold."""
    middle = crossing(time, output, DELAY_LEVEL * vdd, rises)
    first, second = (SLEW_LOW, SLEW_HIGH) if rises else (SLEW_HIGH, SLEW_LOW)
    t_first = crossing(time, output, first * vdd, rises)
    t_second = crossing(time, output, second * vdd, rises, after=t_first)
    return {"delay": middle - input_middle, "slew": t_second - t_first,
            "middle": middle, "end": t_second}


def measure_edge(waves, vdd, ramp_start, ramp_time, rises, load, leak_before, leak_after,
                 rail=RAIL):
    """Delay, slew, internal energy and input charge of one edge.

    waves columns: time, input, output, supply currents (VPWR, VPB), input source current.
    With rail None the rails are reported, not judged.
    """
    time, input_wave, output = waves[:, 0], waves[:, 1], waves[:, 2]
    supply = -(waves[:, 3] + waves[:, 4])
    source = -waves[:, 5]
    start_error, end_error = rail_errors(output, vdd, rises)
    if rail is not None and start_error > rail:
        raise BenchError(f"output starts {start_error:.3f} VDD off its rail")
    if rail is not None and end_error > rail:
        raise BenchError(
            f"output ends {end_error:.3f} VDD off its rail, more than {rail:.0%}: "
            f"window too short")

    found = measure_timing(time, output, vdd, ramp_start + DELAY_LEVEL * ramp_time, rises)

    window = time[-1] - time[0]
    leakage = (leak_before * (found["middle"] - time[0])
               + leak_after * (time[-1] - found["middle"]))
    energy = vdd * integral(time, supply) - leakage - (load * vdd ** 2 if rises else 0.0)
    charge = integral(time, source)
    return {
        "delay": found["delay"],
        "slew": found["slew"],
        "end": found["end"],
        "energy": energy,
        "charge": charge,
        "window": window,
        "points": len(time),
        "start_error": start_error,
        "end_error": end_error,
    }


# -----------------------------------------------------------------------------
# Extracted netlist
# -----------------------------------------------------------------------------

def read_extracted(path, name):
    """Port order and own capacitance (wiring plus device widths) of an extracted cell."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"no extracted netlist {path}: run make extract") from None
    ports, wiring, width = None, 0.0, 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
        elif fields[0][0] in "Cc":
            wiring += spice.parse_number(fields[3])
        elif fields[0][0] in "Xx":
            found = [spice.parse_number(field[2:]) for field in fields if field.startswith("w=")]
            if len(found) != 1:
                raise BenchError(f"{path}: device without one width: {line}")
            width += found[0] * 1e-6
    if ports is None:
        raise BenchError(f"{path} has no subcircuit {name}")
    return ports, wiring + DEVICE_C * width / 1e-6


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


def supply_lines(ports, vdd, node, source):
    """A source on each supply port; node and source are name prefixes."""
    return [f"{source}{port.lower()} {node}{port.lower()} 0 {vdd if level == 'vdd' else 0}"
            for port, level in SUPPLIES.items() if port in ports]


def read_leakage(session, cell, state, vdd, source, node=""):
    """Power from VPWR and VPB at the operating point, each output checked at its rail."""
    present = [port for port in ("VPWR", "VPB") if port in cell.supplies]
    power = -vdd * sum(session.values(*(f"i({source}{port.lower()})" for port in present)))
    if cell.outputs:
        levels = session.values(*(f"v({node}{pin.lower()})" for pin in cell.outputs))
        for pin, level in zip(cell.outputs, levels):
            if abs(level / vdd - arcs.evaluate(cell.function[pin], state)) > RAIL:
                raise BenchError(
                    f"{cell.name} {pin} sits at {level:.4f} V with {arcs.when(state) or 'no input'}")
    return power


class Bench:
    """One cell at one corner in one ngspice session."""

    def __init__(self, cell, entry, folder, netlist=None, options=""):
        self.cell, self.corner, self.options = cell, entry, options
        self.vdd = float(entry["vdd"])
        self.netlist = netlist or EXTRACTED / f"{cell.name}.spice"
        self.ports, self.own_c = read_extracted(self.netlist, cell.name)
        self.session = spice.Session(folder)
        self.session.load(self.deck())
        self.runs = 0

    def close(self):
        self.session.close()

    def deck(self):
        lines = [f"* {self.cell.name} at {self.corner['name']}",
                 spice.header(self.corner),
                 f".include {self.netlist}"]
        if self.options:
            lines.insert(2, f".option {self.options}")
        dut = {port: port.lower() for port in self.ports}
        lines.append(f"xdut {' '.join(dut[port] for port in self.ports)} {self.cell.name}")
        lines += supply_lines(self.ports, self.vdd, "", "vs_")
        for pin in self.cell.inputs:
            lines.append(f"vi_{pin.lower()} {dut[pin]} 0 pwl(0 0 1 0)")

        # Each output meets a VDD/2 source through a resistor that is closed only for
        # the drive current, so no second copy of the cell rides along in every transient.
        for pin in self.cell.outputs:
            lines.append(f"cl_{pin.lower()} {dut[pin]} 0 {LOAD_MIN:g}")
            lines.append(f"rf_{pin.lower()} {dut[pin]} f_{pin.lower()} {FORCE_OPEN:g}")
            lines.append(f"vf_{pin.lower()} f_{pin.lower()} 0 {self.vdd / 2:g}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def supply_vectors(self):
        missing = {"VPWR", "VPB"} - set(self.ports)
        if missing:
            raise BenchError(f"{self.cell.name} has no {', '.join(sorted(missing))}")
        return ["i(vs_vpwr)", "i(vs_vpb)"]

    # static figures ----------------------------------------------------------

    def set_inputs(self, values):
        commands = []
        for pin, value in values.items():
            level = self.vdd if value else 0.0
            commands.append(f"alter @vi_{pin.lower()}[pwl] = [ 0 {level:g} 1 {level:g} ]")
        if commands:
            self.session.send(*commands)

    def leakage(self, state):
        """Power drawn from VPWR and VPB with the inputs held at state."""
        self.set_inputs(state)
        self.session.analyse("op")
        self.runs += 1
        return read_leakage(self.session, self.cell, state, self.vdd, "vs_")

    def drive_current(self, arc, output_rises, input_value):
        """Current the output gives at VDD/2 with the arc's final inputs, for CV/I."""
        return self.forced_current(arc.pin, arc.inputs(input_value), output_rises)

    def forced_current(self, pin, inputs, output_rises):
        """Current an output gives towards its new rail while forced to VDD/2."""
        self.set_inputs(inputs)
        node = pin.lower()
        self.session.send(f"alter rf_{node} = {FORCE_CLOSED:g}")
        try:
            self.session.analyse("op")
            self.runs += 1
            (current,) = self.session.values(f"i(vf_{node})")
        finally:
            self.session.send(f"alter rf_{node} = {FORCE_OPEN:g}")
        # a rising output pushes current into the forcing source
        current = current if output_rises else -current
        if current <= 0:
            raise BenchError(
                f"{self.cell.name} {pin} gives {current:g} A towards its new rail")
        return current

    # one edge ------------------------------------------------------------------

    def hold(self, arc, load):
        self.set_inputs(dict(arc.side))
        self.session.send(f"alter cl_{arc.pin.lower()} = {load:.6e}")

    def transient(self, arc, input_rises, ramp, stop, step, supplies=True, pieces=RAMP_PIECES):
        """One ramp on the arc's input, with the step at most step; waves as edge reads them."""
        pin = arc.related.lower()
        start, end = (0.0, self.vdd) if input_rises else (self.vdd, 0.0)

        # A ramp crossed in a few steps moves the delay by up to 2% at the fastest slews,
        # so a short one is drawn in pieces and the simulator puts a time point at each.
        pieces = pieces if ramp < pieces * step else 1
        corners = " ".join(f"{ramp * k / pieces:.9e} {start + (end - start) * k / pieces:.9g}"
                           for k in range(pieces + 1))
        self.session.send(f"alter @vi_{pin}[pwl] = [ {corners} ]")
        self.session.analyse(f"tran {step / 2:.6e} {stop:.6e} 0 {step:.6e}")
        self.runs += 1
        vectors = [f"v({pin})", f"v({arc.pin.lower()})"]
        if supplies:
            vectors += self.supply_vectors() + [f"i(vi_{pin})"]
        return self.session.waves(*vectors)

    def where(self, arc, input_rises, slew, load):
        return (f"{self.cell.name} {arc.related}->{arc.pin} "
                f"{'rise' if input_rises else 'fall'} at slew {slew:g} s, load {load:g} F, "
                f"{self.corner['name']}")

    def edge(self, arc, input_rises, slew, load, leakages, currents, rail=RAIL):
        """Energy, charge and rails from the whole window, delay and slew from a timing run."""
        output_rises = arc.output_rises(input_rises)
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        window = ramp + SETTLE * (load + self.own_c) * self.vdd / currents[(arc, input_rises)]
        self.hold(arc, load)

        # The output's own CV/I misses a slow first stage (hd buf_2 at ss), so a window
        # that ends before the output settles is doubled, step and all, a fixed number
        # of times.
        for extension in range(EXTENSIONS + 1):
            waves = self.transient(arc, input_rises, ramp, window, window / STEPS)
            if rail_errors(waves[:, 2], self.vdd, output_rises)[1] <= RAIL:
                break
            if extension < EXTENSIONS:
                window *= 2
        before = leakages[arcs.state_key(arc.inputs(int(not input_rises)))]
        after = leakages[arcs.state_key(arc.inputs(int(input_rises)))]
        try:
            result = measure_edge(waves, self.vdd, 0.0, ramp, output_rises, load, before, after,
                                  rail)
        except BenchError as error:
            raise BenchError(f"{self.where(arc, input_rises, slew, load)}: {error}") from None
        if result["points"] < STEPS:
            raise BenchError(f"{result['points']} time points, fewer than {STEPS}")
        result["extensions"] = extension

        # The window's step leaves a fast output edge a few points (MAJ3_1 with a light
        # load, 1% to 3% on its slew), so delay and slew come from a second run that
        # ends one slew after the later threshold, at EDGE_STEPS steps a slew.
        step = result["slew"] / EDGE_STEPS
        result.update(self.timing(arc, input_rises, slew, load, step,
                                  result.pop("end") + result["slew"]))
        return result

    def timing(self, arc, input_rises, slew, load, step, stop, pieces=RAMP_PIECES):
        """Delay and slew alone, from a run to stop with the step at most step."""
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        self.hold(arc, load)
        waves = self.transient(arc, input_rises, ramp, stop, step, supplies=False,
                               pieces=pieces)
        try:
            found = measure_timing(waves[:, 0], waves[:, 2], self.vdd, DELAY_LEVEL * ramp,
                                   arc.output_rises(input_rises))
        except BenchError as error:
            raise BenchError(f"{self.where(arc, input_rises, slew, load)}, timing run: "
                             f"{error}") from None
        return {"delay": found["delay"], "slew": found["slew"], "step": step, "stop": stop,
                "timing_points": len(waves)}
