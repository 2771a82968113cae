# ==================================================================
# edges.py  Register clock edges of a netlist against the RTL
# ==================================================================

import argparse
import json
import re
import sys

# fine-grained flop types of yosys, with the clock polarity as the first letter
FLOP = re.compile(r"^\$_(?:DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE)_([NP])")
COARSE = {"$dff", "$dffe", "$adff", "$adffe", "$sdff", "$sdffe", "$sdffce", "$dffsr", "$dffsre",
          "$aldff", "$aldffe", "$ff", "$_FF_"}


class EdgeError(Exception):
    pass


def registers(design, top):
    """Names of each register's output bit, its edge and its clock net, from yosys JSON."""
    modules = design.get("modules", {})
    if top not in modules:
        raise EdgeError(f"no module {top}")
    module = modules[top]

    names = {}
    for name, net in module.get("netnames", {}).items():
        if name.startswith("$"):
            continue
        bits = net["bits"]
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 and offset == 0 else f"{name}[{offset + index}]"
            names.setdefault(bit, set()).add(label)

    ports = {bit: port for port, entry in module.get("ports", {}).items() for bit in entry["bits"]}
    drivers = {}
    for cell in module.get("cells", {}).values():
        if cell["type"] in ("$_NOT_", "$_BUF_"):
            drivers[cell["connections"]["Y"][0]] = (cell["type"] == "$_NOT_", cell["connections"]["A"][0])

    # The kit's Liberty gives a falling-edge cell as a rising-edge
    # register behind an inverter, so the clock is traced back through
    # inverters and buffers to its port.
    def trace(bit):
        inverted = False
        for _ in range(len(drivers) + 1):
            if bit in ports:
                return ports[bit], inverted
            if bit not in drivers:
                return "an internal net", inverted
            flip, bit = drivers[bit]
            inverted ^= flip
        raise EdgeError("a loop of inverters and buffers")

    found = []
    unnamed = 0
    for cell in module.get("cells", {}).values():
        kind = cell["type"]
        if "LATCH" in kind:
            raise EdgeError(f"latch {kind} in {top}")
        match = FLOP.match(kind)
        if not match:
            if kind in COARSE:
                raise EdgeError(f"register {kind} is not fine-grained")
            continue
        output = cell["connections"]["Q"][0]
        if output not in names:
            unnamed += 1
            continue
        clock, inverted = trace(cell["connections"]["C"][0])
        falling = (match.group(1) == "N") ^ inverted
        found.append((names[output], "falling" if falling else "rising", clock))
    return found, unnamed


def compare(gold, gate):
    """Differences between two register lists, one line each."""
    problems = []
    if len(gold) != len(gate):
        problems.append(f"{len(gold)} registers in the RTL, {len(gate)} in the netlist")
    for names, edge, clock in gold + gate:
        if clock != "clk":
            problems.append(f"register {'/'.join(sorted(names)) or '?'} is clocked by {clock}")
    for names, edge, _ in gold:
        label = "/".join(sorted(names)) or "?"
        partners = [entry for entry in gate if entry[0] & names]
        if len(partners) != 1:
            problems.append(f"register {label} has {len(partners)} partners in the netlist")
        elif partners[0][1] != edge:
            problems.append(f"register {label} takes the {edge} edge in the RTL, the {partners[0][1]} in the netlist")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the clock edge of every register")
    parser.add_argument("gold", help="yosys JSON of the RTL, flattened and mapped to fine-grained cells")
    parser.add_argument("gate", help="yosys JSON of the netlist, treated the same way")
    parser.add_argument("--top", default="daysine_seq")
    args = parser.parse_args(argv)

    try:
        with open(args.gold) as file:
            gold, hidden = registers(json.load(file), args.top)
        with open(args.gate) as file:
            gate, shadows = registers(json.load(file), args.top)
    except (OSError, ValueError, KeyError, IndexError, EdgeError) as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    if not gold or hidden:
        print(f"edges: {len(gold)} named and {hidden} unnamed registers in the RTL", file=sys.stderr)
        return 1

    problems = compare(gold, gate)
    for line in problems:
        print(f"edges: {line}")
    # A cell with both set and reset gives its inverted output a register
    # of its own, which has no name outside the cell.
    print(f"edges: {len(gold)} registers, {len(problems)} differences, {shadows} unnamed registers in the netlist")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
