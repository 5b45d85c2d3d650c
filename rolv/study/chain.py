# -----------------------------------------------------------------------------
# rolv/study/chain.py : fan-out-3 inverter chain at 0.5 V
# -----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass

import numpy as np

from rolv import bench, sizing, spice, tech
from rolv.report import corner_label, significant, table
from rolv.study.figures import StudyError, checked, figure, lookup, ratio, si

RUN = sizing.ROOT / "build" / "study" / "chain"

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

STAGES = 5
FANOUT = 3
MEASURED = 3                  # the stage with its own supply

CLOCK = 4096.0                # Hz, the planning clock
ACTIVITY = 0.25               # 0->1 transitions per clock of random data
PERIOD = 1.0 / CLOCK

# Ten logic stages on the carry path and two latch writes share one period at
# the planning clock, so a fan-out-3 stage may take a twelfth of it at ss.
PATH_STAGES = 12
BUDGET = PERIOD / PATH_STAGES
TIMING_CORNER = "ss_n40C_0v50"

HALF_WINDOW = 20              # each half of the pulse, in hand stage delays
POINTS = 1000                 # time steps in each half, before any quartering
EDGE_POINTS = 20              # least time points inside a measured 20-80% edge
EXTENSIONS = 4                # doublings of the window, or quarterings of the step
RAIL = 0.02                   # settled within 2% of the rail

# the hand estimate: gates and drains at DEVICE_C per um of width
DEVICE_C = bench.DEVICE_C
HAND_BOUNDS = (0.67, 1.5)
HAND_DELAY = {"corner": "ss_n40C_0v50", "edge": "rise", "variant": "wn42_wp42_ln15_lp15"}
HAND_LEAKAGE = {"corner": "tt_025C_0v50", "input": "high", "variant": "wn42_wp42_ln15_lp15"}

PULL_DOWN_LENGTHS = (0.15, 0.35)
PULL_UP_LENGTHS = (0.15, 0.18)

# nfet and pfet width per finger; INV_1 was first drawn with 0.64 and 1.94
WIDTHS = {
    "minimum":     (tech.MODEL_LIMITS["nfet_01v8_lvt"]["w"][0],
                    tech.MODEL_LIMITS["pfet_01v8"]["w"][0]),
    "first INV_1": (0.64, 1.94),
}

SUPPLY = "vdd"


# -----------------------------------------------------------------------------
# Variants
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Variant:
    widths: str
    wn: float
    wp: float
    ln: float
    lp: float

    @property
    def name(self):
        return (f"wn{round(self.wn * 100)}_wp{round(self.wp * 100)}"
                f"_ln{round(self.ln * 100)}_lp{round(self.lp * 100)}")


def fits_pitch(length):
    """True where a gate of this length fits the site's contacted poly pitch."""
    pitch = tech.RULES["licon.1"] + 2 * tech.RULES["licon.11"] + length
    return pitch <= tech.SITE_W + 1e-9


def variant(widths, wn, wp, ln, lp):
    """A chain inverter, its devices held to the sizing table's rules."""
    for device, w, l in (("nfet", wn, ln), ("pfet", wp, lp)):
        sizing.check("chain", device, {"device": device, "w": w, "l": l, "nf": 1,
                                       "why": "chain study"})
    return Variant(widths, wn, wp, ln, lp)


def width_sets(sizes=None):
    """The study's widths, and INV_1's from the sizing table where they differ."""
    sizes = sizing.load() if sizes is None else sizes
    found = dict(WIDTHS)
    cell = sizes.get("INV_1")
    if cell:
        drawn = (cell["MN"].w * cell["MN"].nf, cell["MP"].w * cell["MP"].nf)
        if drawn not in found.values():
            found["INV_1"] = drawn
    return found


def variants(sizes=None):
    return [variant(name, wn, wp, ln, lp)
            for (name, (wn, wp)), ln, lp in itertools.product(
                width_sets(sizes).items(), PULL_DOWN_LENGTHS, PULL_UP_LENGTHS)]


# -----------------------------------------------------------------------------
# Hand estimates
# -----------------------------------------------------------------------------

def node_capacitance(item):
    """Fan-out gates and the driver's own drains, by hand."""
    return DEVICE_C * (FANOUT + 1) * (item.wn + item.wp)


def hand_delay(item, up_per_um, down_per_um, vdd):
    """Stage delay in a chain of equal stages, (C x VDD / 2) (1 / I_up + 1 / I_down).

    Near threshold a stage's current grows tenfold for every 60 to 90 mV of
    gate drive, so its output hardly moves until its input has nearly finished
    its ramp. The input ramps linearly over C x VDD / I of the driver before,
    whose mid-point is half of it, and the output then swings half the supply
    in C x VDD / 2I. One edge of a stage follows the other edge of its driver,
    so rise and fall take the same sum.
    """
    up = item.wp * checked(up_per_um, "pull-up on current")
    down = item.wn * checked(down_per_um, "pull-down on current")
    return node_capacitance(item) * vdd / 2 * (1 / up + 1 / down)


def hand_leakage(item, off_current_per_um, vdd, input_high):
    """Stage leakage through its off device, off current per um times width."""
    width = item.wp if input_high else item.wn
    return vdd * width * checked(off_current_per_um, "off current")


def within_hand(simulated, hand, bounds=HAND_BOUNDS):
    value = checked(simulated, "simulated figure") / checked(hand, "hand figure")
    return bounds[0] <= value <= bounds[1], value


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def chain_lines(item):
    """Five stages, each node loaded by the next stage and two copies."""
    name = item.name
    lines = [f".subckt inv_{name} a y vpwr vgnd",
             f"xn y a vgnd vgnd {tech.DEVICES['nfet']} w={item.wn:g} l={item.ln:g} "
             f"{spice.junctions(item.wn)}",
             f"xp y a vpwr vpwr {tech.DEVICES['pfet']} w={item.wp:g} l={item.lp:g} "
             f"{spice.junctions(item.wp)}",
             ".ends",
             f"vs_{name} s_{name} 0 {{vdd}}"]
    node = "in"
    for stage in range(1, STAGES + 1):
        supply = f"s_{name}" if stage == MEASURED else SUPPLY
        out = f"n{stage}_{name}"
        lines.append(f"x{stage}_{name} {node} {out} {supply} 0 inv_{name}")
        copies = FANOUT - 1 if stage < STAGES else FANOUT
        for copy in range(copies):
            lines.append(f"xl{stage}{copy}_{name} {out} f{stage}{copy}_{name} {SUPPLY} 0 "
                         f"inv_{name}")
        node = out
    return lines


def deck(entry, items, header=None):
    header = spice.header(entry) if header is None else header
    lines = [f"* ROLV fan-out-3 chain, {entry['name']}", header, "",
             f"v{SUPPLY} {SUPPLY} 0 {{vdd}}", "vin in 0 pwl(0 0 1 0)", ""]
    for item in items:
        lines += chain_lines(item) + [""]
    return "\n".join(lines + [".end", ""])


def node(item, stage):
    return f"n{stage}_{item.name}"


def supply_current(item):
    return f"i(vs_{item.name})"


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def settled(values, vdd, high, rail=RAIL):
    return abs(float(values) / vdd - (1.0 if high else 0.0)) <= rail


def edges(time, driver, output, vdd):
    """Delay, 20-80% slew and points on the edge of the measured stage, both edges.

    The input pulse rises first, so the stage's input (stage 2's output) rises
    and its output falls, then the reverse.
    """
    found, after = {}, float(time[0])
    for rises in (False, True):
        t_in = bench.crossing(time, driver, bench.DELAY_LEVEL * vdd, not rises, after)
        first, second = ((bench.SLEW_LOW, bench.SLEW_HIGH) if rises
                         else (bench.SLEW_HIGH, bench.SLEW_LOW))
        t_first = bench.crossing(time, output, first * vdd, rises, after)
        t_out = bench.crossing(time, output, bench.DELAY_LEVEL * vdd, rises, t_first)
        t_second = bench.crossing(time, output, second * vdd, rises, t_out)
        points = int(np.count_nonzero((time > t_first) & (time < t_second)))
        found["rise" if rises else "fall"] = {
            "delay": t_out - t_in, "slew": t_second - t_first, "input_time": t_in,
            "points": points}
        after = t_second
    return found


def stage_energy(time, current, vdd, leak_low, leak_high, t_up, t_down):
    """Supply energy of the measured stage less its leakage, over one pulse.

    The stage's input is low before t_up and after t_down, high between.
    """
    total = vdd * float(np.trapezoid(current, time))
    start, end = float(time[0]), float(time[-1])
    if not start <= t_up < t_down <= end:
        raise StudyError(f"input edges at {t_up:g} and {t_down:g} s lie outside the window")
    leaked = leak_low * ((t_up - start) + (end - t_down)) + leak_high * (t_down - t_up)
    return total - leaked


def measure_variant(waves, vdd, half, leakage):
    """Figures of one chain from its columns, or None and the reason to run again.

    Columns: time, stage 2 output, stage 3 output, stage 5 output, stage 3
    supply current. The input rises at the start and falls at half.
    """
    time, driver, output, last, current = (waves[:, column] for column in range(5))
    before = max(int(np.searchsorted(time, half)) - 1, 0)
    checks = {"stage 3 before the fall": settled(output[before], vdd, False),
              "stage 5 before the fall": settled(last[before], vdd, STAGES % 2 == 0),
              "stage 3 at the end": settled(output[-1], vdd, True),
              "stage 5 at the end": settled(last[-1], vdd, STAGES % 2 == 1)}
    failed = [name for name, passed in checks.items() if not passed]
    if failed:
        return None, "unsettled: " + ", ".join(failed)
    found = edges(time, driver, output, vdd)
    coarse = [edge for edge in ("rise", "fall") if found[edge]["points"] < EDGE_POINTS]
    if coarse:
        return None, "coarse: " + ", ".join(
            f"{edge} has {found[edge]['points']} points" for edge in coarse)
    energy = stage_energy(time, -current, vdd, checked(leakage["low"], "leakage", False),
                          checked(leakage["high"], "leakage", False),
                          found["fall"]["input_time"], found["rise"]["input_time"])
    return {"rise": {key: found["rise"][key] for key in ("delay", "slew", "points")},
            "fall": {key: found["fall"][key] for key in ("delay", "slew", "points")},
            "switching": checked(energy, "switching energy")}, None


def on_currents(item, corner):
    """On current per um of the variant's pull-up and pull-down at one corner."""
    return (figure(corner, "on", "pfet_01v8", f"{item.lp:g}"),
            figure(corner, "on", "nfet_01v8_lvt", f"{item.ln:g}"))


def estimates(items, corner):
    """Hand stage delay of each variant, and the ramp of its stronger device alone."""
    found = {}
    for item in items:
        up, down = on_currents(item, corner)
        capacitance = node_capacitance(item) * corner["vdd"]
        found[item.name] = {"stage": hand_delay(item, up, down, corner["vdd"]),
                            "fastest": capacitance / max(item.wp * up, item.wn * down)}
    return found


def retry(reason, half, step, widened, refined):
    """The next window and step after a run that measured nothing."""
    if reason.startswith("unsettled"):
        if widened == EXTENSIONS:
            raise StudyError(reason)
        return 2 * half, step, widened + 1, refined
    if reason.startswith("coarse"):
        if refined == EXTENSIONS:
            raise StudyError(reason)
        return half, step / 4, widened, refined + 1
    raise StudyError(f"no rule to run again for: {reason}")


def measure(job):
    """One variant at one corner in its own session: leakage in both states, one pulse."""
    entry, devices, item = job
    vdd = float(entry["vdd"])
    hand = estimates([item], devices)[item.name]
    half = HALF_WINDOW * hand["stage"]
    ramp = hand["fastest"]
    step = half / POINTS
    start = spice.cpu_seconds()
    with spice.Session(RUN / entry["name"] / item.name) as session:
        session.load(deck(entry, [item]))
        leakage = {}
        for state, level in (("low", 0.0), ("high", vdd)):
            session.send(f"alter @vin[pwl] = [ 0 {level:g} 1 {level:g} ]")
            session.analyse("op")
            (value,) = session.values(supply_current(item))
            leakage[state] = checked(-vdd * value, f"{item.name} leakage", False)

        # A chain that has not settled doubles both halves; an edge with too
        # few points quarters the step. Each happens at most EXTENSIONS times.
        runs, widened, refined = 0, 0, 0
        while True:
            runs += 1
            session.send(f"alter @vin[pwl] = [ 0 0 {ramp:.6e} 0 {2 * ramp:.6e} {vdd:g} "
                         f"{half:.6e} {vdd:g} {half + ramp:.6e} 0 ]")
            session.analyse(f"tran {step:.6e} {2 * half:.6e} 0 {step:.6e}")
            waves = session.waves(node(item, MEASURED - 1), node(item, MEASURED),
                                  node(item, STAGES), supply_current(item))
            found, reason = measure_variant(waves, vdd, half, leakage)
            if found is not None:
                break
            try:
                half, step, widened, refined = retry(reason, half, step, widened, refined)
            except StudyError as error:
                raise StudyError(f"{item.name} at {entry['name']}: {error} after {runs} runs") \
                    from None
    found.update(leakage=leakage, hand=hand, half_window=half, step=step, runs=runs,
                 cpu_s=spice.cpu_seconds() - start)
    return entry, item.name, found


def run(device_corners, jobs=None, sizes=None):
    """Every variant at every corner; device_corners are the device study's readings."""
    items = variants(sizes)
    corners = spice.corners()
    missing = [entry["name"] for entry in corners if entry["name"] not in device_corners]
    if missing:
        raise StudyError(f"no device readings for {', '.join(missing)}")
    tasks = [(entry, device_corners[entry["name"]], item) for entry in corners for item in items]
    found = {entry["name"]: {**entry, "variants": {}} for entry in corners}
    for entry, name, result in spice.run_all(measure, tasks, jobs):
        found[entry["name"]]["variants"][name] = result
    for corner in found.values():
        corner["cpu_s"] = sum(result["cpu_s"] for result in corner["variants"].values())
    return {"variants": [{"name": item.name, "widths": item.widths, "wn": item.wn,
                          "wp": item.wp, "ln": item.ln, "lp": item.lp} for item in items],
            "corners": found}


# -----------------------------------------------------------------------------
# Judgement
# -----------------------------------------------------------------------------

def operation_energy(switching, leakage):
    """Energy of one clock: ACTIVITY full cycles of the output, and a period's leakage."""
    return (ACTIVITY * checked(switching, "switching energy", False)
            + checked(leakage, "leakage", False) * PERIOD)


def slower(found):
    """The slower output edge of a variant: (edge, delay)."""
    rise = checked(figure(found, "rise", "delay"), "rise delay")
    fall = checked(figure(found, "fall", "delay"), "fall delay")
    return ("rise", rise) if rise >= fall else ("fall", fall)


def lowest_energy(rows, corner):
    """The drawable variant of least energy per operation at corner within budget.

    rows: name -> {"in_budget": bool, "drawable": bool, "energy": {corner: J}}.
    A tie goes to the first.
    """
    best = None
    for name, row in rows.items():
        if not (row["in_budget"] and row["drawable"]):
            continue
        energy = checked(figure(row, "energy", corner), f"{name} energy at {corner}")
        if best is None or energy < best[1]:
            best = (name, energy)
    if best is None:
        raise StudyError(f"no drawable variant meets the {TIMING_CORNER} budget")
    return best


def summary(chain, devices):
    """Per variant: delays, energies, budget; the picks, the L trade and hand checks."""
    corners = chain.get("corners")
    if not corners or TIMING_CORNER not in corners:
        raise StudyError("the chain figures lack the timing corner")
    rows = {}
    for spec in chain["variants"]:
        name = spec["name"]
        row = {"energy": {}, "share": {}, "leakage": {}, "switching": {}}
        for corner_name, corner in corners.items():
            found = corner["variants"].get(name)
            if found is None:
                raise StudyError(f"no figures for {name} at {corner_name}")
            mean = (figure(found, "leakage", "low", positive=False)
                    + figure(found, "leakage", "high", positive=False)) / 2
            energy = operation_energy(figure(found, "switching"), mean)
            row["energy"][corner_name] = energy
            row["leakage"][corner_name] = mean
            row["switching"][corner_name] = figure(found, "switching")
            row["share"][corner_name] = mean * PERIOD / energy
        edge, delay = slower(corners[TIMING_CORNER]["variants"][name])
        row.update(slow_edge=edge, slow_delay=delay, in_budget=delay <= BUDGET,
                   drawable=fits_pitch(spec["ln"]) and fits_pitch(spec["lp"]))
        rows[name] = row
    picks = {name: lowest_energy(rows, name)[0] for name in corners if name != TIMING_CORNER}
    return {"rows": rows, "picks": picks, "trade": length_trade(chain, rows),
            "hand": hand_checks(chain, devices)}


def length_trade(chain, rows):
    """Pull-up L 0.18 against 0.15 at equal widths and pull-down: ss delay and leakage."""
    by = {(spec["widths"], spec["ln"], spec["lp"]): spec["name"] for spec in chain["variants"]}
    short, long = PULL_UP_LENGTHS
    trades = []
    for (widths, ln, lp), name in by.items():
        if lp != short or (widths, ln, long) not in by:
            continue
        other = by[(widths, ln, long)]
        trades.append({
            "short": name, "long": other,
            "slowdown": rows[other]["slow_delay"] / rows[name]["slow_delay"],
            "leakage": {corner: rows[name]["leakage"][corner] / rows[other]["leakage"][corner]
                        for corner in rows[name]["leakage"]},
            "energy": {corner: rows[name]["energy"][corner] / rows[other]["energy"][corner]
                       for corner in rows[name]["energy"]}})
    if not trades:
        raise StudyError("no pair of pull-up lengths to compare")
    return trades


def driving(item, rises):
    """The device that moves a stage output in the given sense, and its length."""
    return ("pfet_01v8", item.lp) if rises else ("nfet_01v8_lvt", item.ln)


def hand_checks(chain, devices):
    corners = chain["corners"]
    specs = {spec["name"]: spec for spec in chain["variants"]}
    found = {}

    spec = specs.get(HAND_DELAY["variant"])
    if spec is None:
        raise StudyError(f"no variant {HAND_DELAY['variant']} for the hand delay")
    item = Variant(spec["widths"], spec["wn"], spec["wp"], spec["ln"], spec["lp"])
    corner = HAND_DELAY["corner"]
    up, down = on_currents(item, lookup(devices, corner))
    hand = hand_delay(item, up, down, figure(corners, corner, "vdd"))
    simulated = figure(corners, corner, "variants", item.name, HAND_DELAY["edge"], "delay")
    agrees, value = within_hand(simulated, hand)
    found["delay"] = {**HAND_DELAY, "capacitance": node_capacitance(item), "up_per_um": up,
                      "down_per_um": down, "hand": hand, "simulated": simulated,
                      "ratio": value, "agrees": agrees}

    spec = specs.get(HAND_LEAKAGE["variant"])
    if spec is None:
        raise StudyError(f"no variant {HAND_LEAKAGE['variant']} for the hand leakage")
    item = Variant(spec["widths"], spec["wn"], spec["wp"], spec["ln"], spec["lp"])
    corner = HAND_LEAKAGE["corner"]
    high = HAND_LEAKAGE["input"] == "high"
    # a high input turns the pull-up off
    device, length = driving(item, high)
    off = figure(devices, corner, "off", "none", device, f"{length:g}", "source", "locked")
    hand = hand_leakage(item, off, figure(corners, corner, "vdd"), high)
    simulated = figure(corners, corner, "variants", item.name, "leakage",
                       HAND_LEAKAGE["input"])
    agrees, value = within_hand(simulated, hand)
    found["leakage"] = {**HAND_LEAKAGE, "device": device, "off_per_um": off, "hand": hand,
                        "simulated": simulated, "ratio": value, "agrees": agrees}
    return found


def require_hand(derived):
    """Stops the study where a hand check misses its bounds."""
    for kind, check in derived["hand"].items():
        if not check["agrees"]:
            raise StudyError(f"chain {kind}: simulated / hand = {check['ratio']:.3g}, outside "
                             f"{HAND_BOUNDS[0]} to {HAND_BOUNDS[1]}")


# -----------------------------------------------------------------------------
# Document section
# -----------------------------------------------------------------------------

def fj(value):
    return significant(checked(value, "energy", False) / 1e-15)


def section(chain, derived, number):
    """The chain's section of the device study, as Markdown paragraphs."""
    corners = chain["corners"]
    specs = {spec["name"]: spec for spec in chain["variants"]}
    rows_ = derived["rows"]
    out = []

    def say(*paragraphs):
        for paragraph in paragraphs:
            out.extend([paragraph, ""])

    widths = ", ".join(f"{name} ({wn:g} and {wp:g} um)" for name, (wn, wp) in
                       dict.fromkeys((spec["widths"], (spec["wn"], spec["wp"]))
                                     for spec in chain["variants"]))
    say(f"## {number}. Fan-out-3 chain")
    say(f"Each variant is a chain of {STAGES} inverters, and every node is loaded by the next "
        f"stage and {FANOUT - 1} copies of it, so each stage drives {FANOUT} inputs. Stage "
        f"{MEASURED} has its own supply source, and its delay, slew, supply energy and leakage "
        f"are those of the variant. The chains are schematics of `nfet_01v8_lvt` and "
        f"`pfet_01v8` with the drain junctions that Magic extracts from the template "
        f"(ad = {tech.DRAIN_LENGTH:g} W) and no wiring. The widths (nfet and pfet, per "
        f"finger) are "
        f"{widths}, each with pull-down L {' and '.join(f'{l:g}' for l in PULL_DOWN_LENGTHS)} "
        f"and pull-up L {' and '.join(f'{l:g}' for l in PULL_UP_LENGTHS)}. L = 0.35 does not "
        f"fit the site's contacted poly pitch of 0.46 um and is shown for the trade only.")
    say(f"Each variant has one ngspice session at each corner, which reads its leakage at "
        f"two operating points and then applies one input pulse. Each half of the pulse "
        f"lasts {HALF_WINDOW} of the variant's hand stage delays (section {number}.4) and "
        f"holds {POINTS} time steps. Where the stage 3 or stage 5 output does not end within "
        f"{RAIL:.0%} of its rail, both halves are doubled, and where a measured 20-80% edge "
        f"holds fewer than {EDGE_POINTS} time points, the step is quartered, each at most "
        f"{EXTENSIONS} times. Switching energy is the supply energy of one rise and one fall "
        f"of the stage output less its leakage over the same time, and leakage is the mean "
        f"over both input states.")
    say(f"The energy per operation is taken at the planning clock of {CLOCK / 1e3:g} kHz. It "
        f"is {ACTIVITY:g} times the switching energy, the share of clocks in which random data "
        f"takes a node from 0 to 1 and back, plus the leakage over one period "
        f"({si(PERIOD, 's')}). The timing budget of a fan-out-3 stage at "
        f"{corner_label(corners[TIMING_CORNER])} is {si(BUDGET, 's')}, a {PATH_STAGES}th of "
        f"that period, for ten logic stages on the carry path and two latch writes.")

    say(f"### {number}.1 Delay and energy")
    say("The stage delays, switching energy, leakage and energy per operation of every "
        "variant at each corner are as follows. Widths are nfet/pfet in um and L is "
        "pull-down/pull-up.")
    table_rows = []
    for corner_name, corner in corners.items():
        for name, spec in specs.items():
            found = corner["variants"][name]
            row = rows_[name]
            table_rows.append([corner_label(corner), label_of(spec),
                               si(found["rise"]["delay"], "s"), si(found["fall"]["delay"], "s"),
                               fj(row["switching"][corner_name]),
                               si(row["leakage"][corner_name], "W"),
                               fj(row["energy"][corner_name]),
                               f"{row['share'][corner_name]:.0%}"])
    say(table(["Corner", "Variant", "Rise delay", "Fall delay", "Switching (fJ)", "Leakage",
               "Energy per op (fJ)", "Leakage share"], table_rows,
              ["l", "l", "r", "r", "r", "r", "r", "r"]))

    say(f"### {number}.2 Choice of size")
    say(f"Each variant's slower stage delay at {corner_label(corners[TIMING_CORNER])} is set "
        f"against the budget below, beside its energy per operation at the other corners.")
    others = [name for name in corners if name != TIMING_CORNER]
    table_rows = [[label_of(specs[name]), f"{row['slow_edge']} {si(row['slow_delay'], 's')}",
                   "meets" if row["in_budget"] else "misses"]
                  + [fj(row["energy"][corner]) for corner in others]
                  for name, row in rows_.items()]
    say(table(["Variant", f"Slower edge, {corner_label(corners[TIMING_CORNER])}", "Budget"]
              + [f"Energy per op, {corner_label(corners[corner])} (fJ)" for corner in others],
              table_rows, ["l", "l", "l"] + ["r"] * len(others)))
    picks = derived["picks"]
    say("Among the variants within the budget that fit the pitch, the least energy per "
        "operation is taken by "
        + " and ".join(f"{label_of(specs[pick])} at {corner_label(corners[corner])}"
                       for corner, pick in picks.items()) + ".")

    say(f"### {number}.3 Pull-up length")
    say(f"Each L = 0.18 pull-up is set against the L = 0.15 pull-up of the same widths and "
        f"pull-down below. The slow-down is the ratio of the slower stage delays at "
        f"{corner_label(corners[TIMING_CORNER])}, and the leakage and energy columns divide "
        f"the L = 0.15 figure by the L = 0.18 one.")
    table_rows = []
    for trade in derived["trade"]:
        spec = specs[trade["short"]]
        table_rows.append([f"{spec['wn']:g}/{spec['wp']:g}", f"{spec['ln']:g}",
                           ratio(trade["slowdown"])]
                          + [ratio(trade["leakage"][corner]) for corner in corners]
                          + [ratio(trade["energy"][corner]) for corner in others])
    say(table(["Widths", "Pull-down L", "ss slow-down"]
              + [f"Leakage cut, {corner_label(corners[corner])}" for corner in corners]
              + [f"Energy cut, {corner_label(corners[corner])}" for corner in others],
              table_rows, ["l", "r"] + ["r"] * (1 + len(corners) + len(others))))

    say(f"### {number}.4 Hand checks")
    delay, leak = derived["hand"]["delay"], derived["hand"]["leakage"]
    say(f"One delay and one leakage are set against a hand calculation, and the study stops "
        f"if simulated / hand falls outside {HAND_BOUNDS[0]} to {HAND_BOUNDS[1]}, which a "
        f"factor of 2 cannot meet. The hand delay is (C x VDD / 2) (1 / I_up + 1 / I_down), "
        f"with C the gates of {FANOUT} loads and the driver's own drains at "
        f"{DEVICE_C * 1e15:g} fF per um of width and I the on currents of section 2 times "
        f"the widths. Near threshold a stage's current grows tenfold for every 60 to 90 mV "
        f"of gate drive, so its output hardly moves until its input has nearly finished its "
        f"ramp. The input ramps over C x VDD / I of the driver before, half of which lies "
        f"past its mid-point, and the output then swings half the supply in C x VDD / 2I. "
        f"One edge of a stage follows the other edge of its driver, so rise and fall take "
        f"the same sum. The hand leakage is VDD times the off device's width times its "
        f"source-terminal off current of section 3. The two checks are as follows.")
    spec = specs[delay["variant"]]
    say(table(["Figure", "Variant", "Corner", "Hand", "Simulated", "Ratio", "Verdict"], [
        [f"{delay['edge']} delay", label_of(spec), corner_label(corners[delay["corner"]]),
         si(delay["hand"], "s"), si(delay["simulated"], "s"), ratio(delay["ratio"]),
         "agrees" if delay["agrees"] else "disagrees"],
        [f"leakage, input {leak['input']}", label_of(specs[leak["variant"]]),
         corner_label(corners[leak["corner"]]), si(leak["hand"], "W"),
         si(leak["simulated"], "W"), ratio(leak["ratio"]),
         "agrees" if leak["agrees"] else "disagrees"]],
        ["l", "l", "l", "r", "r", "r", "l"]))
    say(f"The hand delay takes C = {si(delay['capacitance'], 'F')}, "
        f"{si(delay['up_per_um'], 'A')} per um for the pull-up and "
        f"{si(delay['down_per_um'], 'A')} per um for the pull-down, and the hand leakage "
        f"{si(leak['off_per_um'], 'A')} per um of `{leak['device']}`.")
    return out


def label_of(spec):
    return f"{spec['wn']:g}/{spec['wp']:g}, L {spec['ln']:g}/{spec['lp']:g}"
