# -----------------------------------------------------------------------------
# tests/test_bench.py : edge measurements, extracted netlists and windows
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from rolv import arcs
from rolv import bench as bn
from rolv.bench import BenchError
from rolv.library import CELLS

VDD = 0.5


# crossings -------------------------------------------------------------------

def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.2, 0.4])
    assert bn.crossing(time, values, 0.3, rising=True) == pytest.approx(1.5)


def test_crossing_takes_the_first_in_its_sense():
    time = np.arange(6.0)
    values = np.array([0.0, 0.5, 0.0, 0.5, 0.5, 0.0])
    assert bn.crossing(time, values, 0.25, rising=True) == pytest.approx(0.5)
    assert bn.crossing(time, values, 0.25, rising=False) == pytest.approx(1.5)
    assert bn.crossing(time, values, 0.25, rising=True, after=2.0) == pytest.approx(2.5)


def test_missing_crossing_fails():
    time = np.arange(3.0)
    with pytest.raises(BenchError):
        bn.crossing(time, np.array([0.0, 0.1, 0.2]), 0.25, rising=True)


# one edge --------------------------------------------------------------------

def edge(end=1.0, start=0.0, supply=1e-9, source=-1e-9, count=1001):
    """A rising output, ramp from 0 to 1 s, as the bench's columns."""
    time = np.linspace(0.0, 10.0, count)
    output = VDD * np.clip(start + (end - start) * (time - 2.0) / 4.0, min(start, end),
                           max(start, end))
    input_wave = VDD * np.clip(1 - time, 0, 1)
    return np.column_stack([time, input_wave, output,
                            np.full(count, -supply), np.zeros(count), np.full(count, source)])


def test_edge_measures_delay_slew_energy_and_charge():
    result = bn.measure_edge(edge(), VDD, 0.0, 1.0, True, 1e-15, 0.0, 0.0)
    assert result["delay"] == pytest.approx(4.0 - 0.5, rel=1e-6)
    assert result["slew"] == pytest.approx(0.6 * 4.0, rel=1e-6)
    assert result["energy"] == pytest.approx(VDD * 1e-9 * 10.0 - 1e-15 * VDD ** 2, rel=1e-6)
    assert result["charge"] == pytest.approx(1e-9 * 10.0, rel=1e-6)


def test_leakage_is_taken_from_the_energy():
    plain = bn.measure_edge(edge(), VDD, 0.0, 1.0, True, 0.0, 0.0, 0.0)
    leaky = bn.measure_edge(edge(), VDD, 0.0, 1.0, True, 0.0, 1e-12, 3e-12)
    # output crosses mid-rail at 4 s in a 10 s window
    assert plain["energy"] - leaky["energy"] == pytest.approx(1e-12 * 4 + 3e-12 * 6, rel=1e-6)


def test_output_just_short_of_its_rail_fails():
    bn.measure_edge(edge(end=1 - bn.RAIL + 0.001), VDD, 0.0, 1.0, True, 0.0, 0.0, 0.0)
    with pytest.raises(BenchError, match="window too short"):
        bn.measure_edge(edge(end=1 - bn.RAIL - 0.001), VDD, 0.0, 1.0, True, 0.0, 0.0, 0.0)


def test_output_starting_off_its_rail_fails():
    bn.measure_edge(edge(start=bn.RAIL - 0.001), VDD, 0.0, 1.0, True, 0.0, 0.0, 0.0)
    with pytest.raises(BenchError, match="starts"):
        bn.measure_edge(edge(start=bn.RAIL + 0.001), VDD, 0.0, 1.0, True, 0.0, 0.0, 0.0)


class FakeSession:
    """Stands in for ngspice: the output sits off its rail until half the window, then rises."""

    def __init__(self):
        self.sent = []

    def send(self, *commands):
        self.sent += commands

    def analyse(self, command):
        self.stop = float(command.split()[2])

    def waves(self, *vectors):
        time = np.linspace(0.0, self.stop, 4001)
        ramp = (time - self.stop / 2) / (self.stop / 2)
        output = np.where(time < self.stop / 2, 0.3 * VDD, VDD * np.clip(4 * ramp, 0, 1))
        zeros = np.zeros_like(time)
        return np.column_stack([time, zeros, output, zeros, zeros, zeros])


def fake_bench():
    testbench = object.__new__(bn.Bench)
    testbench.cell, testbench.corner = CELLS["INV_1"], {"name": "tt_025C_0v50"}
    testbench.vdd, testbench.own_c, testbench.runs = VDD, 0.0, 0
    testbench.ports = CELLS["INV_1"].ports
    testbench.session = FakeSession()
    return testbench


def test_edge_reports_how_far_off_its_rail_it_starts():
    testbench = fake_bench()
    (arc,) = arcs.sensitised(CELLS["INV_1"])
    currents = {(arc, False): VDD * 1e-15 / 1e-6}
    leakages = {arcs.state_key({"A": 0}): 0.0, arcs.state_key({"A": 1}): 0.0}
    result = testbench.edge(arc, False, 1e-9, 1e-15, leakages, currents, rail=None)
    assert result["start_error"] == pytest.approx(0.3)


def test_bench_options_follow_the_header():
    testbench = fake_bench()
    testbench.netlist, testbench.options = "INV_1.spice", "gminsteps=0 srcsteps=0"
    testbench.corner = {"name": "tt_025C_0v50", "process": "tt", "temp": 25, "vdd": VDD}
    lines = testbench.deck().splitlines()
    at = lines.index(".option gminsteps=0 srcsteps=0")
    assert any(line.startswith(".option seed=1 gmin=") for line in lines[:at])
    assert lines[at + 1].startswith(".include ")

    testbench.options = ""
    assert not any(line.startswith(".option gminsteps") for line in testbench.deck().splitlines())


# extracted netlists ----------------------------------------------------------

def test_extracted_netlist_reads_ports_and_own_capacitance(tmp_path):
    path = tmp_path / "INV_1.spice"
    path.write_text(
        ".subckt INV_1 A VGND VNB VPB VPWR Y\n"
        "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
        "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
        "Cw0 A Y 1e-15\n.ends INV_1\n")
    ports, own = bn.read_extracted(path, "INV_1")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert own == pytest.approx(1e-15 + 3 * bn.DEVICE_C)


def test_extracted_netlist_with_garbled_device_fails(tmp_path):
    path = tmp_path / "INV_1.spice"
    path.write_text(".subckt INV_1 A Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 l=0.15\n.ends\n")
    with pytest.raises(BenchError):
        bn.read_extracted(path, "INV_1")


def test_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(BenchError):
        bn.read_extracted(tmp_path / "none.spice", "INV_1")
    path = tmp_path / "other.spice"
    path.write_text(".subckt BUF_2 A X\n.ends\n")
    with pytest.raises(BenchError):
        bn.read_extracted(path, "INV_1")


# window extension -----------------------------------------------------------------

class Settling:
    """Stands in for a session whose output settles only in windows of `needed` or more."""

    def __init__(self, needed):
        self.needed, self.windows = needed, []

    def send(self, *commands):
        return ""

    def analyse(self, command):
        self.windows.append(float(command.split()[2]))

    def waves(self, *vectors):
        window = self.windows[-1]
        time = np.linspace(0.0, window, 1001)
        share = min(1.0, window / self.needed)
        output = VDD * np.clip(share * time / window * 1.25, 0.0, share)
        return np.column_stack([time, np.zeros_like(time), output, np.zeros_like(time),
                                np.zeros_like(time), np.zeros_like(time)])


def settling_bench(needed):
    testbench = object.__new__(bn.Bench)
    testbench.cell, testbench.corner, testbench.vdd = CELLS["INV_1"], {"name": "tt"}, VDD
    testbench.own_c, testbench.runs, testbench.session = 0.0, 0, Settling(needed)
    testbench.ports = CELLS["INV_1"].ports
    return testbench


def window_edge(bench, rail=bn.RAIL):
    arc = arcs.sensitised(bench.cell)[0]
    currents = {(arc, True): 1e-9, (arc, False): 1e-9}
    leakages = {arcs.state_key(state): 0.0 for state in arcs.states(bench.cell.inputs)}
    return bench.edge(arc, False, 1e-9, 1e-15, leakages, currents, rail=rail)


def test_a_window_that_ends_before_the_output_settles_is_doubled():
    first = 1e-9 / 0.6 + bn.SETTLE * 1e-15 * VDD / 1e-9
    bench = settling_bench(3.5 * first)
    result = window_edge(bench)
    assert result["extensions"] == 2
    assert bench.session.windows[:-1] == pytest.approx([first, 2 * first, 4 * first])
    assert bench.session.windows[-1] == pytest.approx(result["stop"])


def test_window_doubling_stops_at_its_count():
    first = 1e-9 / 0.6 + bn.SETTLE * 1e-15 * VDD / 1e-9
    last = first * 2 ** bn.EXTENSIONS
    assert window_edge(settling_bench(last * 0.99))["extensions"] == bn.EXTENSIONS
    bench = settling_bench(last * 1.05)
    with pytest.raises(BenchError, match="window too short"):
        window_edge(bench)
    assert len(bench.session.windows) == bn.EXTENSIONS + 1
    reported = window_edge(settling_bench(last * 1.05), rail=None)
    assert reported["extensions"] == bn.EXTENSIONS and reported["end_error"] > bn.RAIL


# timing run --------------------------------------------------------------------

class Sampled:
    """Stands in for a session: the output rises over 4 ns from 2 ns plus one step."""

    def __init__(self):
        self.sent, self.runs = [], []

    def send(self, *commands):
        self.sent += commands
        return ""

    def analyse(self, command):
        _, _, stop, _, step = command.split()
        self.runs.append((float(stop), float(step)))

    def waves(self, *vectors):
        stop, step = self.runs[-1]
        time = np.append(np.arange(0.0, stop, step), stop)
        output = VDD * np.clip((time - 2e-9 - step) / 4e-9, 0.0, 1.0)
        zeros = [np.zeros_like(time)] * (len(vectors) - 2)
        return np.column_stack([time, np.zeros_like(time), output] + zeros)


def sampled_bench():
    testbench = object.__new__(bn.Bench)
    testbench.cell, testbench.corner, testbench.vdd = CELLS["INV_1"], {"name": "tt"}, VDD
    testbench.own_c, testbench.runs, testbench.session = 0.0, 0, Sampled()
    testbench.ports = CELLS["INV_1"].ports
    return testbench


def test_delay_and_slew_come_from_the_timing_run():
    testbench = sampled_bench()
    (arc,) = arcs.sensitised(testbench.cell)
    currents = {(arc, False): 1e-8}
    leakages = {arcs.state_key({"A": 0}): 0.0, arcs.state_key({"A": 1}): 0.0}
    slew = 0.6e-9
    result = testbench.edge(arc, False, slew, 1e-15, leakages, currents)
    (window, coarse), (stop, step) = testbench.session.runs
    assert coarse == pytest.approx(window / bn.STEPS)
    assert step == pytest.approx(result["step"]) and stop == pytest.approx(result["stop"])
    assert step == pytest.approx(0.6 * 4e-9 / bn.EDGE_STEPS, rel=0.05)
    assert 2e-9 + 0.8 * 4e-9 < stop < window
    assert result["delay"] == pytest.approx(4e-9 + step - 0.5 * slew / 0.6, rel=1e-6)
    assert result["slew"] == pytest.approx(0.6 * 4e-9, rel=1e-6)
    assert testbench.runs == 2


def test_timing_run_without_its_later_threshold_fails():
    testbench = sampled_bench()
    (arc,) = arcs.sensitised(testbench.cell)
    with pytest.raises(BenchError, match="timing run"):
        testbench.timing(arc, False, 0.6e-9, 1e-15, 30e-12, 2e-9 + 0.7 * 4e-9)


def ramp_corners(ramp, step):
    testbench = sampled_bench()
    (arc,) = arcs.sensitised(testbench.cell)
    testbench.transient(arc, True, ramp, 10e-9, step, supplies=False)
    (alter,) = [command for command in testbench.session.sent if "[pwl]" in command]
    values = [float(value) for value in alter.split("[")[2].split("]")[0].split()]
    return values[0::2], values[1::2]


def test_short_ramp_is_drawn_in_pieces():
    step = 1e-12
    times, levels = ramp_corners(bn.RAMP_PIECES * step * 0.99, step)
    assert len(times) == bn.RAMP_PIECES + 1
    assert all(b > a for a, b in zip(times, times[1:]))
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(VDD)
    assert np.diff(levels) == pytest.approx(np.full(bn.RAMP_PIECES, VDD / bn.RAMP_PIECES))
    times, levels = ramp_corners(bn.RAMP_PIECES * step * 1.01, step)
    assert levels == [0.0, VDD] and times[-1] == pytest.approx(bn.RAMP_PIECES * step * 1.01)
