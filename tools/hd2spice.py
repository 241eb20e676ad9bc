#!/usr/bin/env python3
"""Turn a Yosys gate netlist of sky130_fd_sc_hd cells into a SPICE subcircuit of the kit's cells."""
import argparse
import os
import re
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RAILS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({IDENTIFIER})$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$")
BIT = re.compile(rf"^({IDENTIFIER})(?:\s*\[(\d+)\])?$")
SLICE = re.compile(rf"^({IDENTIFIER})\s*\[(\d+):(\d+)\]$")
LITERAL = re.compile(r"^1'[bh]([01])$")


class NetlistError(ValueError):
    pass


def kit_pins(path=CELLS):
    """Pin order of every cell in the kit's SPICE library."""
    pins = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                words = line.split()
                pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"{path} holds no subcircuits")
    return pins


def statements(text):
    """Statements of the single module in a Verilog text, comments removed."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise NetlistError("no module ... endmodule in the netlist")
    name, ports, body = found.groups()
    ports = [port.strip() for port in ports.split(",") if port.strip()]
    return name, ports, [" ".join(part.split()) for part in body.split(";") if part.strip()]


def spice_name(net):
    net = net.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


class Nets:
    """Declared nets, their bits, and the aliases that assign statements make."""

    def __init__(self):
        self.width = {}
        self.parent = {}

    def declare(self, name, high=None, low=None):
        self.width[name] = None if high is None else (int(high), int(low))

    def bit(self, text):
        literal = LITERAL.match(text)
        if literal:
            return CONSTANTS[literal.group(1)]
        match = BIT.match(text)
        if not match:
            raise NetlistError(f"'{text}' is not a net or a bit of one")
        name, index = match.groups()
        if name not in self.width:
            raise NetlistError(f"net '{name}' is not declared")
        bounds = self.width[name]
        if bounds is None:
            if index is not None:
                raise NetlistError(f"'{name}' is a single bit, not '{text}'")
            return name
        if index is None:
            raise NetlistError(f"'{name}' is a bus and needs a bit index")
        if not min(bounds) <= int(index) <= max(bounds):
            raise NetlistError(f"'{text}' is outside the bus")
        return f"{name}[{index}]"

    def expand(self, text):
        """Bits of an expression (a net, a bit, a slice, a literal or a concatenation of them), MSB first."""
        text = text.strip()
        if text.startswith("{"):
            if not text.endswith("}"):
                raise NetlistError(f"'{text}' is an unclosed concatenation")
            return [bit for part in text[1:-1].split(",") for bit in self.expand(part)]
        sliced = SLICE.match(text)
        if sliced:
            name, high, low = sliced.groups()
            step = -1 if int(high) >= int(low) else 1
            return [self.bit(f"{name}[{index}]") for index in range(int(high), int(low) + step, step)]
        if text in self.width and self.width[text] is not None:
            return self.bits(text)
        return [self.bit(text)]

    def bits(self, name):
        bounds = self.width[name]
        if bounds is None:
            return [name]
        high, low = bounds
        step = -1 if high >= low else 1
        return [f"{name}[{index}]" for index in range(high, low + step, step)]

    def find(self, bit):
        while self.parent.get(bit, bit) != bit:
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first


def convert(text, pins, ports=None, name=None):
    """SPICE text of one subcircuit for a Yosys netlist."""
    module, verilog_ports, body = statements(text)
    nets = Nets()
    directions = {}
    instances = []
    assigns = []
    for statement in body:
        declared = DECLARATION.match(statement)
        if declared:
            kind, high, low, net = declared.groups()
            nets.declare(net, high, low)
            if kind != "wire":
                directions[net] = kind
            continue
        if statement.startswith("assign "):
            match = ASSIGN.match(statement)
            if not match:
                raise NetlistError(f"cannot read '{statement}'")
            assigns.append(match.groups())
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise NetlistError(f"cannot read '{statement[:60]}'")
        instances.append(match.groups())

    for port in verilog_ports:
        if port not in directions:
            raise NetlistError(f"port '{port}' has no direction")

    for left, right in assigns:
        left, right = nets.expand(left), nets.expand(right)
        if len(left) != len(right):
            raise NetlistError(f"assign of {len(right)} bits to {len(left)}")
        for first, second in zip(left, right):
            nets.join(first, second)

    # Port bits keep their own names, so an alias resolves to the port.
    port_bits = {}
    for port in verilog_ports:
        for bit in nets.bits(port):
            match = BIT.match(bit)
            port_bits[bit] = (match.group(1) + (match.group(2) or "")).upper()
    names = {}
    for bit, spice in port_bits.items():
        root = nets.find(bit)
        if root in names and root not in CONSTANTS.values():
            raise NetlistError(f"ports {names[root]} and {spice} are the same net")
        names[root] = spice
    for bit in port_bits:
        if nets.find(bit) in CONSTANTS.values():
            raise NetlistError(f"port bit {bit} is tied to a constant")

    def resolve(bit):
        root = nets.find(bit)
        if root in CONSTANTS.values():
            return root
        return names.get(root) or spice_name(root)

    subckt_ports = ports or ["VDD", "VSS"] + list(port_bits.values())
    missing = set(port_bits.values()) - set(subckt_ports)
    if missing:
        raise NetlistError(f"ports {sorted(missing)} are not in the subcircuit's port list")

    lines = [f"* {name or module + '_hd'}: {module} in sky130_fd_sc_hd cells ({len(instances)} cells)",
             f".subckt {name or module + '_hd'} {' '.join(subckt_ports)}"]
    used = {}
    for cell, instance, connections in instances:
        if cell not in pins:
            raise NetlistError(f"{instance}: '{cell}' is not a sky130_fd_sc_hd cell")
        connected = {}
        for pin, expression in CONNECTION.findall(connections):
            if pin in connected:
                raise NetlistError(f"{instance}: pin {pin} is connected twice")
            connected[pin] = expression
        leftover = CONNECTION.sub("", connections).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"{instance}: cannot read '{leftover[:40]}'")
        nodes = []
        for pin in pins[cell]:
            if pin in RAILS:
                nodes.append(RAILS[pin])
            elif pin not in connected:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is not connected")
            elif connected[pin] == "":
                nodes.append(spice_name(f"{instance}_{pin}_open"))
            else:
                nodes.append(resolve(nets.bit(connected[pin])))
        extra = set(connected) - set(pins[cell])
        if extra:
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(extra)}")
        label = "X" + spice_name(instance).strip("_")
        used[label] = used.get(label, 0) + 1
        if used[label] > 1:
            raise NetlistError(f"instance {instance} appears twice")
        lines.append(f"{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name or module + '_hd'}")
    return "\n".join(lines) + "\n", sorted({cell for cell, _, _ in instances})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("--name")
    parser.add_argument("--ports", nargs="+", help="subcircuit port order (default: VDD VSS, then the module's)")
    parser.add_argument("--cells", default=CELLS, help="the kit's SPICE library")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            spice, cells = convert(handle.read(), kit_pins(args.cells), args.ports, args.name)
    except (NetlistError, OSError) as error:
        sys.exit(f"hd2spice: {error}")
    with open(args.out, "w") as handle:
        handle.write(spice)
    print(f"wrote {args.out}: {spice.count(chr(10)) - 3} cells of {len(cells)} kinds")
    for cell in cells:
        print(f"  {cell}")


if __name__ == "__main__":
    main()
