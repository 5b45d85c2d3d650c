# -----------------------------------------------------------------------------
# tests/test_chain_study.py : fan-out-3 chain measurements and size picker
# -----------------------------------------------------------------------------

import copy
import pathlib

import numpy as np
import pytest

from rolv import sizing, spice
from rolv.study import chain
from rolv.study.chain import StudyError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 0.5
TT, SS, FF = "tt_025C_0v50", "ss_n40C_0v50", "ff_100C_0v50"


def ramp(time, start, length, rising):
    share = np.clip((time - start) / length, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def waves(half=10.0, points=4001, fall_at=1.0, rise_at=None, end_level=True,
          current=-1e-9):
    """Stage 2 rises at 1 s and falls at half + 1 s; stage 3 follows 0.5 s later."""
    time = np.linspace(0.0, 2 * half, points)
    rise_at = half + 1.0 if rise_at is None else rise_at
    driver = ramp(time, fall_at - 0.1, 0.2, True) - (VDD - ramp(time, rise_at - 0.1, 0.2, False))
    output = VDD - driver
    if not end_level:
        output = np.where(time > half + 1.0, 0.2, output)
    last = VDD - output if chain.STAGES % 2 == 0 else output
    shifted = np.interp(time - 0.5, time, output, left=VDD)
    columns = [time, driver, shifted, np.interp(time - 1.0, time, last, left=VDD),
               np.full_like(time, current)]
    return np.column_stack(columns)


LEAKAGE = {"low": 1e-12, "high": 2e-12}


# sizes ---------------------------------------------------------------------------

def test_minimum_width_is_taken():
    item = chain.variant("minimum", 0.42, 0.42, 0.15, 0.15)
    assert item.name == "wn42_wp42_ln15_lp15"


@pytest.mark.parametrize("wn, wp", [(0.415, 0.42), (0.42, 0.415)])
def test_width_just_past_the_model_minimum_is_refused(wn, wp):
    with pytest.raises(sizing.SizingError, match="model's range"):
        chain.variant("minimum", wn, wp, 0.15, 0.15)


def test_pitch_holds_l_018_and_refuses_just_past_it():
    assert chain.fits_pitch(0.15)
    assert chain.fits_pitch(0.18)
    assert not chain.fits_pitch(0.185)
    assert not chain.fits_pitch(0.35)


def test_table_widths_join_the_study_where_they_differ():
    sizes = sizing.load()
    sets = chain.width_sets(sizes)
    assert sets["minimum"] == (0.42, 0.42)
    assert sets["first INV_1"] == (0.64, 1.94)
    wide = copy.deepcopy(sizes)
    wide["INV_1"]["MP"] = sizing.check("INV_1", "MP", {"device": "pfet", "w": 0.84, "l": 0.15,
                                                       "nf": 1, "why": "test"})
    assert chain.width_sets(wide)["INV_1"][1] == pytest.approx(0.84)


# hand estimates ------------------------------------------------------------------

def test_hand_delay_sums_half_swings_of_both_devices():
    item = chain.variant("minimum", 0.42, 0.42, 0.15, 0.15)
    capacitance = chain.node_capacitance(item)
    assert capacitance == pytest.approx(4 * 0.84e-15)
    hand = chain.hand_delay(item, 4e-10, 3e-9, VDD)
    assert hand == pytest.approx(capacitance * VDD / 2 * (1 / 1.68e-10 + 1 / 1.26e-9))


@pytest.mark.parametrize("current", [None, "1 nA", 0.0, float("nan")])
def test_hand_delay_refuses_a_missing_or_garbled_current(current):
    item = chain.variant("minimum", 0.42, 0.42, 0.15, 0.15)
    with pytest.raises(StudyError):
        chain.hand_delay(item, current, 3e-9, VDD)


def test_hand_leakage_takes_the_off_device():
    item = chain.variant("minimum", 0.42, 0.42, 0.15, 0.15)
    assert chain.hand_leakage(item, 8e-12, VDD, True) == pytest.approx(VDD * 0.42 * 8e-12)
    wide = chain.variant("first INV_1", 0.64, 1.94, 0.15, 0.15)
    assert chain.hand_leakage(wide, 1e-12, VDD, True) == pytest.approx(VDD * 1.94e-12)
    assert chain.hand_leakage(wide, 1e-12, VDD, False) == pytest.approx(VDD * 0.64e-12)


@pytest.mark.parametrize("simulated, agrees", [
    (0.67, True), (0.669, False), (1.5, True), (1.501, False), (2.0, False), (0.5, False)])
def test_hand_bounds(simulated, agrees):
    assert chain.within_hand(simulated, 1.0)[0] is agrees


# waveform measurements -----------------------------------------------------------

def test_variant_figures_from_settled_waves():
    found, reason = chain.measure_variant(waves(), VDD, 10.0, LEAKAGE)
    assert reason is None
    assert found["fall"]["delay"] == pytest.approx(0.5, abs=0.01)
    assert found["rise"]["delay"] == pytest.approx(0.5, abs=0.01)
    assert found["fall"]["slew"] == pytest.approx(0.2 * 0.6, abs=0.01)


def test_unsettled_chain_asks_for_a_longer_window():
    found, reason = chain.measure_variant(waves(end_level=False), VDD, 10.0, LEAKAGE)
    assert found is None and reason.startswith("unsettled")


def test_coarse_edge_asks_for_a_finer_step():
    found, reason = chain.measure_variant(waves(points=201), VDD, 10.0, LEAKAGE)
    assert found is None and reason.startswith("coarse")


def test_retry_widens_an_unsettled_window_up_to_the_limit():
    assert chain.retry("unsettled: stage 5", 1.0, 0.1, 0, 0) == (2.0, 0.1, 1, 0)
    assert chain.retry("unsettled: stage 5", 1.0, 0.1, chain.EXTENSIONS - 1, 0)[2] == \
        chain.EXTENSIONS
    with pytest.raises(StudyError, match="unsettled"):
        chain.retry("unsettled: stage 5", 1.0, 0.1, chain.EXTENSIONS, 0)


def test_retry_refines_a_coarse_step_up_to_the_limit():
    assert chain.retry("coarse: rise has 3 points", 1.0, 0.1, 0, 0) == (1.0, 0.025, 0, 1)
    with pytest.raises(StudyError, match="coarse"):
        chain.retry("coarse: rise has 3 points", 1.0, 0.1, 0, chain.EXTENSIONS)


def test_retry_refuses_an_unknown_reason():
    with pytest.raises(StudyError, match="no rule"):
        chain.retry("garbled", 1.0, 0.1, 0, 0)


def test_settled_limit():
    assert chain.settled(0.0099, VDD, False)
    assert not chain.settled(0.0101, VDD, False)
    assert chain.settled(VDD - 0.0099, VDD, True)
    assert not chain.settled(VDD - 0.0101, VDD, True)


def test_stage_energy_takes_leakage_of_each_state():
    time = np.linspace(0.0, 10.0, 101)
    current = np.full_like(time, 2e-12)
    energy = chain.stage_energy(time, current, VDD, 1e-12, 3e-12, 2.0, 6.0)
    assert energy == pytest.approx(VDD * 2e-12 * 10 - (1e-12 * 6 + 3e-12 * 4))


def test_stage_energy_refuses_edges_outside_the_window():
    time = np.linspace(0.0, 10.0, 101)
    with pytest.raises(StudyError, match="outside"):
        chain.stage_energy(time, np.zeros_like(time), VDD, 0.0, 0.0, 6.0, 2.0)


def test_garbled_wave_file_fails():
    with pytest.raises(spice.SpiceError):
        spice.read_waves(CASES / "spice_waves_nan.txt", 2)


# energy and the picker -----------------------------------------------------------

def test_operation_energy():
    assert chain.operation_energy(4e-15, 1e-12) == pytest.approx(1e-15 + 1e-12 / 4096)


@pytest.mark.parametrize("rise, fall, edge", [(2.0, 1.0, "rise"), (1.0, 2.0, "fall")])
def test_slower_edge_in_both_orders(rise, fall, edge):
    found = {"rise": {"delay": rise}, "fall": {"delay": fall}}
    assert chain.slower(found) == (edge, 2.0)


def row(energy, in_budget=True, drawable=True):
    return {"in_budget": in_budget, "drawable": drawable, "energy": {FF: energy}}


@pytest.mark.parametrize("first, second, pick", [(1.0, 2.0, "a"), (2.0, 1.0, "b")])
def test_lowest_energy_in_both_orders(first, second, pick):
    assert chain.lowest_energy({"a": row(first), "b": row(second)}, FF)[0] == pick


def test_lowest_energy_skips_out_of_budget_and_undrawable():
    rows = {"fast": row(3.0), "slow": row(1.0, in_budget=False),
            "long": row(0.5, drawable=False)}
    assert chain.lowest_energy(rows, FF)[0] == "fast"


def test_lowest_energy_with_nothing_in_budget_fails():
    with pytest.raises(StudyError, match="budget"):
        chain.lowest_energy({"slow": row(1.0, in_budget=False)}, FF)


@pytest.mark.parametrize("energy", [None, "1 fJ", float("inf")])
def test_lowest_energy_refuses_a_garbled_energy(energy):
    with pytest.raises(StudyError):
        chain.lowest_energy({"a": row(energy)}, FF)


def test_lowest_energy_refuses_a_missing_corner():
    with pytest.raises(StudyError, match="no figure"):
        chain.lowest_energy({"a": row(1.0)}, TT)


# summary -------------------------------------------------------------------------

def figures(slow_delay=1e-6):
    """Two made-up variants at three corners, the first in budget."""
    specs = [{"name": "wn42_wp42_ln15_lp15", "widths": "minimum", "wn": 0.42, "wp": 0.42,
              "ln": 0.15, "lp": 0.15},
             {"name": "wn42_wp42_ln15_lp18", "widths": "minimum", "wn": 0.42, "wp": 0.42,
              "ln": 0.15, "lp": 0.18}]
    corners = {}
    for name in (TT, SS, FF):
        variants = {}
        for spec, delay in zip(specs, (1e-6, slow_delay)):
            variants[spec["name"]] = {
                "rise": {"delay": delay, "slew": delay}, "fall": {"delay": delay / 2,
                                                                  "slew": delay},
                "switching": 1e-15, "leakage": {"low": 1e-13, "high": 1e-12}}
        corners[name] = {"name": name, "vdd": VDD, "variants": variants}
    return {"variants": specs, "corners": corners}


def devices():
    found = {}
    for name in (TT, SS, FF):
        found[name] = {
            "on": {"pfet_01v8": {"0.15": 4e-10, "0.18": 1e-10},
                   "nfet_01v8_lvt": {"0.15": 3e-9, "0.35": 2e-8}},
            "off": {"none": {"pfet_01v8": {"0.15": {"source": {"locked": 2e-12 / (VDD * 0.42)}}},
                             "nfet_01v8_lvt": {"0.15": {"source": {"locked": 1e-13}}}}}}
    return found


def test_summary_budget_just_past_the_limit_misses():
    inside = chain.summary(figures(slow_delay=chain.BUDGET), devices())
    assert inside["rows"]["wn42_wp42_ln15_lp18"]["in_budget"]
    past = chain.summary(figures(slow_delay=chain.BUDGET * 1.001), devices())
    assert not past["rows"]["wn42_wp42_ln15_lp18"]["in_budget"]


def test_summary_leakage_hand_check_uses_the_pull_up():
    found = chain.summary(figures(), devices())
    assert found["hand"]["leakage"]["device"] == "pfet_01v8"
    assert found["hand"]["leakage"]["ratio"] == pytest.approx(0.5)


def test_summary_refuses_a_missing_variant():
    broken = figures()
    del broken["corners"][FF]["variants"]["wn42_wp42_ln15_lp18"]
    with pytest.raises(StudyError, match="no figures"):
        chain.summary(broken, devices())


def test_summary_refuses_a_garbled_leakage():
    broken = figures()
    broken["corners"][TT]["variants"]["wn42_wp42_ln15_lp15"]["leakage"]["low"] = "1 pW"
    with pytest.raises(StudyError):
        chain.summary(broken, devices())


def test_failed_hand_check_stops_the_study():
    found = chain.summary(figures(), devices())
    found["hand"]["delay"]["agrees"] = False
    found["hand"]["delay"]["ratio"] = 2.3
    with pytest.raises(StudyError, match="outside"):
        chain.require_hand(found)


# deck ----------------------------------------------------------------------------

def test_deck_loads_every_node_three_times_and_isolates_stage_three():
    item = chain.variant("minimum", 0.42, 0.42, 0.15, 0.18)
    text = chain.deck({"name": TT}, [item], header="* header")
    lines = text.splitlines()
    for stage in range(1, chain.STAGES + 1):
        node = f"n{stage}_{item.name}"
        loads = [line for line in lines if line.startswith("x") and line.split()[1] == node]
        assert len(loads) == chain.FANOUT
    measured = [line for line in lines if line.startswith(f"x{chain.MEASURED}_")]
    assert measured[0].split()[3] == f"s_{item.name}"
    assert "gmin" not in text
    assert "l=0.18" in text and "ad=0.1113" in text
