# -----------------------------------------------------------------------------
# rolv/writes.py : write and keeper rules of the latch netlists
# -----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

from rolv.library import RECORDS, storage

RAILS = ("VPWR", "VGND")
BODIES = ("VPB", "VNB")


class WriteError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str                       # "n" or "p", from the bulk

    def touches(self, net):
        return net in (self.drain, self.source)

    def other(self, net):
        return self.source if self.drain == net else self.drain


@dataclass(frozen=True)
class Stack:
    node: str
    kind: str
    near: Device                    # the device on the node
    far: Device                     # the device on the rail

    @property
    def midpoint(self):
        return self.near.other(self.node)


def devices(cell):
    found = []
    for name, nodes in cell.netlist:
        terminals = nodes.split()
        if len(terminals) != 4 or terminals[3] not in BODIES:
            raise WriteError(f"{cell.name}.{name}: cannot read {nodes!r}")
        drain, gate, source, bulk = terminals
        found.append(Device(name, drain, gate, source, "p" if bulk == "VPB" else "n"))
    return found


def inverters(found):
    """Output net of every inverter: an n and a p device with one gate, one drain,
    and sources on the rails."""
    outputs = {}
    for n in found:
        if n.kind != "n" or "VGND" not in (n.drain, n.source):
            continue
        for p in found:
            if p.kind == "p" and p.gate == n.gate and "VPWR" in (p.drain, p.source) \
                    and n.other("VGND") == p.other("VPWR"):
                outputs[n.other("VGND")] = n.gate
    return outputs


def data_nets(cell, found):
    """The data pin and every net inverted from it."""
    data = storage(cell).data
    nets = {data}
    for output, source in inverters(found).items():
        if source == data:
            nets.add(output)
    return nets


def stack_to(found, node, near):
    """The two-device stack from node through near to a rail, or None."""
    midpoint = near.other(node)
    if midpoint in RAILS:
        return None
    others = [d for d in found if d is not near and d.touches(midpoint)]
    if len(others) != 1 or others[0].kind != near.kind or others[0].other(midpoint) not in RAILS:
        return None
    return Stack(node, near.kind, near, others[0])


def written_nodes(found, data):
    """Nets reached from a rail through a data-gated device and one more device."""
    nodes = set()
    for far in found:
        if far.gate not in data:
            continue
        rail = "VPWR" if far.kind == "p" else "VGND"
        if not far.touches(rail):
            continue
        midpoint = far.other(rail)
        for near in found:
            if near is not far and near.touches(midpoint) and near.other(midpoint) not in RAILS:
                nodes.add(near.other(midpoint))
    return nodes


def faults(cell):
    """Every way the latch's writes could fight a keeper or share an enable."""
    found = devices(cell)
    data = data_nets(cell, found)
    clock = storage(cell).gate
    problems = []

    # data nets reach only gates
    driven = inverters(found)
    for device in found:
        for net in (device.drain, device.source):
            if net in data and not (net in driven and device.gate == driven[net]):
                problems.append(f"{device.name} has data net {net} on its source or drain")

    nodes = written_nodes(found, data)
    if not nodes:
        problems.append("no node is written from the data")
    outputs = inverters(found)
    owners = {}
    for node in sorted(nodes):
        stacks = []
        for device in found:
            if not device.touches(node):
                continue
            stack = stack_to(found, node, device)
            if stack is None:
                problems.append(f"{device.name} on {node} is not one of a two-device stack to a rail")
                continue
            stacks.append(stack)

        writes = [s for s in stacks if s.far.gate in data]
        keepers = [s for s in stacks if s.far.gate not in data]
        roles = {(s.kind, "write" if s in writes else "keep"): s.near.gate for s in stacks}
        if len(stacks) != 4 or len(roles) != 4:
            problems.append(f"{node} needs one write and one keeper stack of each type, "
                            f"has {sorted(roles)}")
            continue
        g, gb = roles[("n", "write")], roles[("p", "write")]
        if g == gb or roles[("p", "keep")] != g or roles[("n", "keep")] != gb:
            problems.append(f"{node}: the keeper is not cut off by the enables of its write")
        if any(s.far.gate in (g, gb) for s in keepers):
            problems.append(f"{node}: a keeper stack has the enable on the rail side")

        # one enable pair for each node, from its own inverters
        for net in (g, gb):
            if net in owners:
                problems.append(f"enable {net} serves {owners[net]} and {node}")
            owners[net] = node
        chained = (outputs.get(g) == clock and outputs.get(gb) == g) \
            or (outputs.get(gb) == clock and outputs.get(g) == gb)
        if not chained:
            problems.append(f"{node}: enables {g} and {gb} are not two inverters from {clock}")
    return problems


def check(names, records=RECORDS):
    problems = []
    for name in names:
        cell = records[name]
        if cell.role != "latch":
            raise WriteError(f"{name} is not a latch")
        problems += [f"{name}: {text}" for text in faults(cell)]
    return problems


def main(argv=None, records=RECORDS):
    parser = argparse.ArgumentParser(description="write and keeper rules of the latches")
    parser.add_argument("cells", nargs="*", help="default: every latch record")
    args = parser.parse_args(argv)
    names = args.cells or [name for name, cell in records.items() if cell.role == "latch"]
    problems = check(names, records)
    for text in problems:
        print(text, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
