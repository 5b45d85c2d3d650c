# -----------------------------------------------------------------------------
# rolv/sizing.py : reads and checks cells/sizing.toml
# -----------------------------------------------------------------------------

import pathlib
import tomllib
from dataclasses import dataclass, replace

from rolv import tech

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "cells" / "sizing.toml"

DEVICE_MODELS = {"nfet": "nfet_01v8_lvt", "pfet": "pfet_01v8"}

# widest finger that each diffusion band of the template holds
BAND = {
    "nfet": tech.snap(tech.N_TOP - tech.N_BOT),
    "pfet": tech.snap(tech.P_TOP - tech.P_BOT),
}
KEYS = {"device", "w", "l", "nf", "why"}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    cell: str
    name: str
    device: str
    w: float
    l: float
    nf: int
    why: str

    @property
    def model(self):
        return tech.DEVICES[self.device]


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def check(cell, name, entry):
    where = f"{cell}.{name}"
    if not isinstance(entry, dict):
        raise SizingError(f"{where}: expected a table")
    missing = KEYS - entry.keys()
    if missing:
        raise SizingError(f"{where}: missing {', '.join(sorted(missing))}")
    unknown = entry.keys() - KEYS
    if unknown:
        raise SizingError(f"{where}: unknown key {', '.join(sorted(unknown))}")

    device = entry["device"]
    if device not in DEVICE_MODELS:
        raise SizingError(f"{where}: device must be nfet or pfet, not {device!r}")
    w = _number(where, "w", entry["w"])
    l = _number(where, "l", entry["l"])
    nf = entry["nf"]
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise SizingError(f"{where}: nf must be a whole number of at least 1, not {nf!r}")

    limits = tech.MODEL_LIMITS[DEVICE_MODELS[device]]
    for key, value in (("w", w), ("l", l)):
        low, high = limits[key]
        if not low <= value <= high:
            raise SizingError(
                f"{where}: {key} = {value} um lies outside the {DEVICE_MODELS[device]} "
                f"model's range {low} to {high} um")
        if abs(value - tech.snap(value)) > 1e-9:
            raise SizingError(f"{where}: {key} = {value} um is off the 5 nm grid")
    if w > BAND[device]:
        raise SizingError(
            f"{where}: w = {w} um is wider than the template's {device} band of {BAND[device]} um")

    why = entry["why"]
    if not isinstance(why, str) or not why.strip():
        raise SizingError(f"{where}: why must give the reason for the size")
    return Transistor(cell, name, device, w, l, nf, why.strip())


def load(path=TABLE):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: sizing table not found") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    if not table:
        raise SizingError(f"{path}: no cells")

    sizes = {}
    for cell, devices in table.items():
        if not isinstance(devices, dict) or not devices:
            raise SizingError(f"{path}: {cell} has no transistors")
        if "like" in devices:
            continue
        sizes[cell] = {name: check(cell, name, entry) for name, entry in devices.items()}

    # a cell drawn with another's devices names it, and holds nothing else
    own = dict(sizes)
    for cell, devices in table.items():
        if "like" not in devices:
            continue
        other = devices["like"]
        if set(devices) != {"like"}:
            raise SizingError(f"{path}: {cell} takes the sizes of another cell and holds nothing else")
        if other not in own:
            raise SizingError(f"{path}: {cell} is like {other!r}, which has no sizes of its own")
        sizes[cell] = {name: replace(device, cell=cell) for name, device in own[other].items()}
    return sizes
