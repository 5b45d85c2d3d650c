# -----------------------------------------------------------------------------
# rolv/study/output_capacitance.py : INV_1 output capacitance against its energy
# -----------------------------------------------------------------------------

import math
import sys

from rolv import spice
from rolv.sizing import ROOT

DECK = ROOT / "benches" / "output_capacitance.sp"
NETLIST = ROOT / "build" / "extracted" / "INV_1.spice"
FREQUENCY = 1e9


def deck(corner):
    text = DECK.read_text().replace("{vdd}", f"{corner['vdd']:g}")
    title, body = text.split("\n", 1)
    return "\n".join((title, spice.header(corner), f".include {NETLIST}", body))


def main():
    print(f"run: {spice.run_name('output-capacitance')}")
    for corner in spice.corners():
        with spice.Session(ROOT / "build" / "study" / "output_capacitance" / corner["name"]) as session:
            session.load(deck(corner))
            session.send(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            high, low = session.values("imag(i(vy_high))", "imag(i(vy_low))")
        # the source's current flows out of the node, so the charging current is its negative
        omega = 2 * math.pi * FREQUENCY
        c_high, c_low = -high / omega, -low / omega
        energy = (c_high + c_low) / 2 * corner["vdd"] ** 2
        print(f"{corner['name']}: C_Y {c_high * 1e15:.3f} fF with Y high, "
              f"{c_low * 1e15:.3f} fF with Y low, C_Y VDD^2 {energy * 1e15:.3f} fJ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
