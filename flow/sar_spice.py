"""Type the flow's final SAR netlist out as a SPICE subcircuit of the kit's standard cells."""

import argparse
import os
import re
import sys
from pathlib import Path

PORTS = ["clk", "en", "ecg", "ready", "cmp", "code4", "code3", "code2", "code1", "code0",
         "reset", "strobe", "done"]
SUPPLIES = {"VDD": "dvdd", "VSS": "vss"}
CELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+|\S")
SPEF_UNITS = {"PF": 1e-12, "FF": 1e-15}


class NetlistError(Exception):
    pass


def kit_cells(spice_text):
    """{cell: (pins, lines)} from the kit's cell netlist."""
    cells = {}
    lines = spice_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            end = next(i for i in range(index, len(lines)) if lines[i].strip().lower().startswith(".ends"))
            cells[words[1]] = (words[2:], lines[index:end + 1])
    return cells


def kit_outputs(verilog_text):
    """{cell: set of output pins} from the kit's Verilog models."""
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\(.*?\bendmodule\b", verilog_text, re.S):
        pins = set()
        for names in re.findall(r"\boutput\s+([^;]+);", match.group(0)):
            pins.update(name.strip() for name in names.split(","))
        outputs[match.group(1)] = pins
    return outputs


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = TOKEN.findall(text)
    statement = []
    for token in tokens:
        if token == "endmodule":
            yield statement + [token]
            statement = []
        elif token == ";":
            yield statement
            statement = []
        else:
            statement.append(token)
    if statement:
        raise NetlistError(f"netlist ends inside a statement: {' '.join(statement[:8])}")


def net_name(tokens):
    """A net as written in a connection: a name, an escaped name or one bit of a bus."""
    if not tokens:
        return None
    name = tokens[0].lstrip("\\")
    if len(tokens) == 1 and not name[0].isdigit():
        return name
    if len(tokens) == 4 and tokens[1] == "[" and tokens[2].isdigit() and tokens[3] == "]":
        return f"{name}[{tokens[2]}]"
    raise NetlistError(f"connection {''.join(tokens)} is not a net")


def parse_instance(words):
    """cell name ( .PIN(net), ... ) as (cell, name, {pin: net})."""
    cell, name = words[0], words[1].lstrip("\\")
    body = words[2:]
    if not body or body[0] != "(" or body[-1] != ")":
        raise NetlistError(f"instance {name} of {cell} has no pin list")
    body = body[1:-1]
    pins = {}
    index = 0
    while index < len(body):
        if body[index] == ",":
            index += 1
            continue
        if body[index] != "." or index + 2 >= len(body) or body[index + 2] != "(":
            raise NetlistError(f"instance {name}: unexpected {' '.join(body[index:index + 4])}")
        pin = body[index + 1]
        close = body.index(")", index + 3)
        pins[pin] = net_name(body[index + 3:close])
        index = close + 1
    return cell, name, pins


def read_netlist(text):
    """Ports and instances of the one module in a flat gate-level netlist."""
    module = None
    ports = []
    instances = []
    for words in statements(text):
        if not words:
            continue
        keyword = words[0]
        if keyword == "module":
            if module:
                raise NetlistError("the netlist holds more than one module")
            module = words[1]
        elif keyword in ("input", "output"):
            width = None
            rest = words[1:]
            if rest[0] == "[":
                high, low = int(rest[1]), int(rest[3])
                width = range(min(high, low), max(high, low) + 1)
                rest = rest[5:]
            for name in (word for word in rest if word != ","):
                ports += [f"{name}[{bit}]" for bit in width] if width else [name]
        elif keyword == "wire":
            continue
        elif keyword == "endmodule":
            break
        elif keyword.startswith("sg13g2_"):
            instances.append(parse_instance(words))
        else:
            raise NetlistError(f"unexpected statement: {' '.join(words[:8])}")
    if not module:
        raise NetlistError("no module found")
    return module, ports, instances


def read_spef(text):
    """Total capacitance of each net in farads, by net name."""
    unit = None
    names = {}
    loads = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            scale = SPEF_UNITS.get(words[2].upper())
            if scale is None:
                raise NetlistError(f"unknown SPEF capacitance unit {words[2]}")
            unit = float(words[1]) * scale
        elif len(words) == 2 and re.fullmatch(r"\*\d+", words[0]) and not loads:
            names[words[0]] = words[1].replace("\\", "")
        elif words[0] == "*D_NET":
            if unit is None:
                raise NetlistError("SPEF has no *C_UNIT before its nets")
            name = names.get(words[1], words[1].replace("\\", ""))
            loads[name] = float(words[2]) * unit
    if not loads:
        raise NetlistError("SPEF holds no *D_NET")
    return loads


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_node(name):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    return f"{match.group(1)}{match.group(2)}" if match else name


def write_subcircuit(netlist_text, spef_text, cells, outputs, source):
    module, ports, instances = read_netlist(netlist_text)
    nodes = {port: port_node(port) for port in ports}
    if sorted(nodes.values()) != sorted(PORTS):
        raise NetlistError(f"module {module} has ports {' '.join(sorted(nodes.values()))}, "
                           f"expected {' '.join(sorted(PORTS))}")

    # internal nodes keep their names, made legal and checked for clashes
    taken = {node.lower() for node in nodes.values()} | {node for node in SUPPLIES.values()}

    def node_of(net):
        if net not in nodes:
            node = spice_name(net)
            if node.lower() in taken:
                raise NetlistError(f"net {net} clashes with another node as {node}")
            taken.add(node.lower())
            nodes[net] = node
        return nodes[net]

    used = {}
    lines = [f"* sar_cells: generated by flow/sar_spice.py from {source}, do not edit",
             f".subckt sar_cells {' '.join(PORTS)} dvdd vss"]
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} of instance {name} has no subcircuit in the kit")
        order, _ = cells[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {name} of {cell} has unknown pins {' '.join(sorted(unknown))}")
        connected = []
        for pin in order:
            if pin in SUPPLIES:
                connected.append(SUPPLIES[pin])
            elif pins.get(pin):
                connected.append(node_of(pins[pin]))
            elif pin in outputs.get(cell, ()):
                connected.append(node_of(f"{name}/{pin}"))
            else:
                raise NetlistError(f"input {pin} of instance {name} ({cell}) is not connected")
        lines.append(f"x{spice_name(name)} {' '.join(connected)} {cell}")
        used[cell] = cells[cell][1]

    lines += ["", "* extracted wire capacitance"]
    for index, (net, farads) in enumerate(sorted(read_spef(spef_text).items())):
        if net not in nodes:
            raise NetlistError(f"SPEF net {net} is not in the netlist")
        if farads > 0:
            lines.append(f"xw{index} {nodes[net]} vss cparasitic c={farads:.4g}")
    lines += [".ends sar_cells", "", f"* standard cells copied from the kit's {CELL_SPICE}"]
    for cell in sorted(used):
        lines += used[cell]
    return "\n".join(lines) + "\n", len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 flow/sar_spice.py", description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("spef", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise NetlistError("PDK_ROOT is not set")
        cells = kit_cells((Path(kit) / CELL_SPICE).read_text())
        outputs = kit_outputs((Path(kit) / CELL_VERILOG).read_text())
        text, count = write_subcircuit(args.netlist.read_text(), args.spef.read_text(),
                                       cells, outputs, args.netlist.name)
    except (NetlistError, OSError, ValueError, IndexError) as error:
        sys.exit(f"sar_spice: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"sar_spice: {count} cells written to {args.output}")


if __name__ == "__main__":
    main()
