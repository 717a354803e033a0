#!/usr/bin/env python3
import argparse
import os
import re
import sys

SUBCKT = "encoder_net"
SUPPLY_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}  # may be left open
PORT_NAMES = {"clk": "clk_dig"}
SUBCKT_PORTS = ["rst_n", "clk_dig"] + [f"t{k}" for k in range(31)] + [f"code{k}" for k in range(5)]

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
REFERENCE = re.compile(rf"^\s*({IDENTIFIER})\s*(?:\[\s*(\d+)\s*(?::\s*(\d+)\s*)?\])?\s*$")
DECLARATION = re.compile(r"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(([^()]*)\)")


class NetlistError(Exception):
    pass


# KIT CELLS

def read_kit_pins_text(text, source="kit cell SPICE"):
    """Pin order of every .subckt, by cell name."""
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"{source}: no .subckt lines")
    return pins


def read_kit_pins(path):
    with open(path) as handle:
        return read_kit_pins_text(handle.read(), str(path))


# VERILOG NETLIST

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def unescape(name):
    return name[1:] if name.startswith("\\") else name


class Module:
    def __init__(self):
        self.name = None
        self.ports = []        # names in header order
        self.directions = {}   # port name -> input or output
        self.ranges = {}       # net name -> (msb, lsb) or None for a scalar
        self.instances = []    # (cell, instance, {pin: bit or None})
        self.aliases = []      # (bit, bit)


def bits_of(module, text):
    """Bits of a net reference, a concatenation or a part select, msb first."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        bits = []
        for part in split_top(text[1:-1]):
            bits.extend(bits_of(module, part))
        return bits
    match = REFERENCE.match(text)
    if not match:
        raise NetlistError(f"cannot read net reference '{text}'")
    name = unescape(match.group(1))
    if name not in module.ranges:
        raise NetlistError(f"undeclared net '{name}'")
    declared = module.ranges[name]
    if match.group(2) is None:
        if declared is None:
            return [(name, None)]
        msb, lsb = declared
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]
    if declared is None:
        raise NetlistError(f"bit select of scalar net '{name}'")
    high = int(match.group(2))
    low = int(match.group(3)) if match.group(3) is not None else high
    top, bottom = max(declared), min(declared)
    if not (bottom <= low <= top and bottom <= high <= top):
        raise NetlistError(f"select {text} outside the range of '{name}'")
    step = -1 if high >= low else 1
    return [(name, index) for index in range(high, low + step, step)]


def split_top(text):
    parts, depth, current = [], 0, ""
    for character in text:
        if character == "," and depth == 0:
            parts.append(current)
            current = ""
            continue
        depth += character == "{"
        depth -= character == "}"
        current += character
    parts.append(current)
    return [part for part in parts if part.strip()]


def parse_verilog(text):
    text = strip_comments(text)
    if "endmodule" not in text:
        raise NetlistError("no endmodule: netlist truncated")
    module = Module()
    body = text[: text.rindex("endmodule")]
    statements = [statement.strip() for statement in body.split(";")]
    if statements and statements[-1] == "":
        statements.pop()
    elif statements:
        raise NetlistError(f"statement without ';': '{statements[-1][:60]}'")

    for statement in statements:
        if not statement:
            continue
        if module.name is None:
            match = re.match(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", statement, re.S)
            if not match:
                raise NetlistError(f"expected a module header, found '{statement[:60]}'")
            module.name = unescape(match.group(1))
            module.ports = [unescape(port.strip()) for port in match.group(2).split(",") if port.strip()]
            continue
        if statement.startswith("module"):
            raise NetlistError("more than one module: flatten the netlist")

        match = DECLARATION.match(statement)
        if match:
            kind, msb, lsb, names = match.groups()
            declared = None if msb is None else (int(msb), int(lsb))
            for name in names.split(","):
                name = unescape(name.strip())
                if not re.fullmatch(r"\S+", name):
                    raise NetlistError(f"cannot read declaration '{statement[:60]}'")
                if name in module.ranges and module.ranges[name] != declared:
                    raise NetlistError(f"'{name}' declared twice with different ranges")
                module.ranges[name] = declared
                if kind != "wire":
                    module.directions[name] = kind
            continue

        if statement.startswith("assign"):
            match = re.match(r"^assign\s+(.+?)\s*=\s*(.+)$", statement, re.S)
            if not match:
                raise NetlistError(f"cannot read '{statement[:60]}'")
            left, right = match.groups()
            if re.search(r"\d+'[bhdo]", right) or re.search(r"[~&|^?]", right):
                raise NetlistError(f"assign is not a plain connection: '{statement[:60]}'")
            left_bits, right_bits = bits_of(module, left), bits_of(module, right)
            if len(left_bits) != len(right_bits):
                raise NetlistError(f"width mismatch in '{statement[:60]}'")
            module.aliases.extend(zip(left_bits, right_bits))
            continue

        match = INSTANCE.match(statement)
        if match:
            cell, instance, connections = match.groups()
            pins = {}
            leftover = CONNECTION.sub("", connections).replace(",", "").strip()
            if leftover:
                raise NetlistError(f"{instance}: cannot read connections '{leftover[:60]}'")
            for pin, net in CONNECTION.findall(connections):
                pin = unescape(pin)
                if pin in pins:
                    raise NetlistError(f"{instance}: pin {pin} connected twice")
                if not net.strip():
                    pins[pin] = None
                    continue
                if re.search(r"\d+'[bhdo]", net):
                    raise NetlistError(f"{instance}: constant on pin {pin}, map it to a tie cell")
                bits = bits_of(module, net)
                if len(bits) != 1:
                    raise NetlistError(f"{instance}: pin {pin} takes {len(bits)} bits")
                pins[pin] = bits[0]
            module.instances.append((unescape(cell), unescape(instance), pins))
            continue

        raise NetlistError(f"cannot read statement '{statement[:60]}'")

    if module.name is None:
        raise NetlistError("no module found")
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port '{port}' has no direction")
    return module


# NODE NAMES

def port_node(name, index):
    base = PORT_NAMES.get(name, name)
    return base if index is None else f"{base}{index}"


def internal_node(name, index):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"
    return f"n_{base}" if index is None else f"n_{base}_{index}"


def assign_nodes(module):
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in module.aliases:
        parent[find(left)] = find(right)

    port_bits = {}
    for port in module.ports:
        for bit in bits_of(module, port):
            root = find(bit)
            if root in port_bits:
                raise NetlistError(f"ports {port_bits[root]} and {port_node(*bit)} are shorted")
            port_bits[root] = port_node(*bit)

    names, taken = {}, set(port_bits.values()) | set(SUPPLY_PINS.values())

    def node(bit):
        root = find(bit)
        if root not in names:
            if root in port_bits:
                names[root] = port_bits[root]
            else:
                name = internal_node(*root)
                while name in taken:
                    name += "_"
                taken.add(name)
                names[root] = name
        return names[root]

    return node


# SPICE

def write_spice(module, kit_pins, source, kit_path=None):
    node = assign_nodes(module)
    found = [port_node(*bit) for port in module.ports for bit in bits_of(module, port)]
    if sorted(found) != sorted(SUBCKT_PORTS) or len(set(found)) != len(found):
        missing = sorted(set(SUBCKT_PORTS) - set(found))
        extra = sorted(set(found) - set(SUBCKT_PORTS))
        raise NetlistError(f"ports differ from {SUBCKT}: missing {missing}, extra {extra}")

    lines = [
        f"* Generated by scripts/encoder_netlist.py from {source}, the Yosys netlist",
        "* of rtl/encoder.sv on sky130_fd_sc_hd. Do not edit.",
    ]
    if kit_path:
        lines.append(f".include {kit_path}")
    lines += ["", f".subckt {SUBCKT} " + " ".join(SUBCKT_PORTS) + " vddd vss"]

    for cell, instance, pins in module.instances:
        if cell not in kit_pins:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's cell SPICE")
        unknown = set(pins) - set(kit_pins[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in kit_pins[cell]:
            if pin in SUPPLY_PINS:
                if pin in pins:
                    raise NetlistError(f"{instance}: supply pin {pin} connected in the netlist")
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(internal_node(f"open_{instance}_{pin}", None))
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        name = re.sub(r"[^A-Za-z0-9_]", "_", instance)
        lines.append(f"X{name} " + " ".join(nodes) + f" {cell}")

    lines += [f".ends {SUBCKT}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Convert the Yosys netlist of the encoder into a subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys netlist (write_verilog)")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--no-include", action="store_true",
                        help="leave the .include of the kit's cell SPICE out")
    arguments = parser.parse_args(argv)

    try:
        kit_pins = read_kit_pins(arguments.kit)
        with open(arguments.netlist) as handle:
            module = parse_verilog(handle.read())
        if module.name != "encoder":
            raise NetlistError(f"top module is {module.name}, not encoder")
        text = write_spice(module, kit_pins, arguments.netlist,
                           None if arguments.no_include else arguments.kit)
    except (NetlistError, OSError) as error:
        print(f"encoder_netlist: {error}", file=sys.stderr)
        return 1

    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"encoder_netlist: {len(module.instances)} cells written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
