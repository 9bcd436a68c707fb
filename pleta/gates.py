"""The flow's gate netlist of the SAR logic as the SPICE subcircuit pleta_logic, on the kit's cells."""

import re

from .netlist import join_continuations
from .waveform import MeasurementError

SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}
# Output pin names of sg13g2_stdcell. An output may be left open (a clock
# tree's dummy load), an input never.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}
CONSTANTS = {"1'b0": "VSS", "1'h0": "VSS", "1'b1": "VDDD", "1'h1": "VDDD"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)\s*(,|$)")
DECLARATION = re.compile(r"^(input|output|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)$", re.DOTALL)

# Logic ports in the converter: the analog controls go to the wrapper's kit
# inverters (a_* nodes), the pins straight out.
PORT_NODES = {"CLK": "CLK", "RST_N": "RST_N", "TEST": "TEST", "CAL": "CAL", "Q": "Q",
              "SMPB": "gate_smpb", "SMPT": "gate_smpt", "CLKC": "a_clkc", "TESTEN": "a_testen",
              "DONE": "DONE", "CMP": "CMP", "TRIM[7]": "gate_trim7", "TRIMH": "a_trimh"}
for _bit in range(10):
    PORT_NODES[f"DP[{_bit}]"] = f"a_dp{_bit}"
    PORT_NODES[f"DN[{_bit}]"] = f"gate_dn{_bit}"
    PORT_NODES[f"DOUT[{_bit}]"] = f"DOUT{_bit}"
for _bit in range(7):
    PORT_NODES[f"TRIM[{_bit}]"] = f"a_trim{_bit}"

# The wrapper's cells take SMPB, SMPT and TRIM7 inverted, as d_cosim sent
# them, so one kit inverter each restores that polarity.
POLARITY = (("a_smpb_n", "gate_smpb"), ("a_smpt_n", "gate_smpt"), ("a_trim7_n", "gate_trim7"))


class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.widths = {}
        self.directions = {}
        self.instances = []
        self.assigns = []


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def statements(text):
    """Statements of one module, split at semicolons outside escaped names."""
    body = strip_comments(text)
    if len(re.findall(r"\bendmodule\b", body)) != 1:
        raise MeasurementError("the gate netlist must hold exactly one module")
    body = re.sub(r"\bendmodule\b", ";", body)
    parts, current, index = [], [], 0
    while index < len(body):
        character = body[index]
        if character == "\\":
            end = index
            while end < len(body) and not body[end].isspace():
                end += 1
            current.append(body[index:end])
            index = end
            continue
        if character == ";":
            parts.append("".join(current).strip())
            current = []
        else:
            current.append(character)
        index += 1
    if "".join(current).strip():
        raise MeasurementError(f"unterminated statement: {''.join(current).strip()[:60]}")
    return [part for part in parts if part]


def parse_verilog(text):
    module = None
    for statement in statements(text):
        words = statement.split(None, 1)
        if words[0] == "module":
            match = re.match(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", statement, re.DOTALL)
            if not match or module is not None:
                raise MeasurementError(f"unparsed module header: {statement[:60]}")
            module = Module(match.group(1), [name.strip() for name in match.group(2).split(",")])
            continue
        if module is None:
            raise MeasurementError(f"statement before the module header: {statement[:60]}")
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, msb, lsb, names = declaration.groups()
            width = None if msb is None else (int(msb), int(lsb))
            for name in (name.strip() for name in names.split(",")):
                if not re.fullmatch(IDENTIFIER, name):
                    raise MeasurementError(f"unparsed declaration: {statement[:60]}")
                module.widths[name] = width
                if kind != "wire":
                    module.directions[name] = kind
            continue
        if words[0] == "assign":
            match = re.match(r"^assign\s+(.+?)\s*=\s*(.+)$", statement, re.DOTALL)
            if not match:
                raise MeasurementError(f"unparsed assign: {statement[:60]}")
            module.assigns.append((match.group(1).strip(), match.group(2).strip()))
            continue
        instance = INSTANCE.match(statement)
        if not instance:
            raise MeasurementError(f"unparsed statement: {statement[:60]}")
        cell, name, body = instance.groups()
        pins, position = {}, 0
        body = body.strip()
        while position < len(body):
            connection = CONNECTION.match(body, position)
            if not connection:
                raise MeasurementError(f"unparsed connection in {name}: {body[position:position + 40]}")
            if connection.group(1) in pins:
                raise MeasurementError(f"{name}: pin {connection.group(1)} connected twice")
            pins[connection.group(1)] = connection.group(2)
            position = connection.end()
            while position < len(body) and body[position].isspace():
                position += 1
        module.instances.append((cell, name, pins))
    if module is None:
        raise MeasurementError("no module in the gate netlist")
    missing = [port for port in module.ports if port not in module.directions]
    if missing:
        raise MeasurementError(f"ports without a direction: {', '.join(missing)}")
    return module


def kit_ports(text):
    """Port order of every subcircuit in the kit's cell netlist."""
    ports = {}
    for line in join_continuations(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise MeasurementError("no subcircuits in the kit's cell netlist")
    return ports


def port_bits(module):
    bits = []
    for port in module.ports:
        width = module.widths.get(port)
        if width is None:
            bits.append(port)
        else:
            step = 1 if width[1] >= width[0] else -1
            bits.extend(f"{port}[{bit}]" for bit in range(width[0], width[1] + step, step))
    return bits


class Nodes:
    """SPICE node names for the nets of the netlist: ports by the given map, the rest made unique."""

    def __init__(self, module, port_nodes):
        self.module = module
        self.names = {}
        self.used = {name.lower() for name in (*port_nodes.values(), *SUPPLIES.values())}
        self.alias = {}
        bits = port_bits(module)
        extra = sorted(set(port_nodes) - set(bits))
        missing = sorted(set(bits) - set(port_nodes))
        if extra or missing:
            raise MeasurementError(f"logic ports differ: missing {missing}, unknown {extra}")
        self.names.update(port_nodes)

    def key(self, expression):
        expression = expression.strip()
        if expression in CONSTANTS:
            return expression
        match = NET.match(expression)
        if not match:
            raise MeasurementError(f"unsupported net expression: {expression}")
        name, bit = match.groups()
        if name not in self.module.widths:
            raise MeasurementError(f"undeclared net: {name}")
        width = self.module.widths[name]
        if bit is None and width is not None and width[0] != width[1]:
            raise MeasurementError(f"whole bus {name} on a single pin")
        if bit is None:
            return name if width is None else f"{name}[{width[0]}]"
        if width is None:
            raise MeasurementError(f"bit select on scalar net {name}")
        low, high = sorted(width)
        if not low <= int(bit) <= high:
            raise MeasurementError(f"bit {bit} outside {name}")
        return f"{name}[{int(bit)}]"

    def root(self, key):
        while key in self.alias:
            key = self.alias[key]
        return key

    def join(self, left, right):
        left, right = self.root(left), self.root(right)
        if left == right:
            return
        fixed = [key for key in (left, right) if key in CONSTANTS or key in self.names]
        if len(fixed) == 2:
            raise MeasurementError(f"assign joins two fixed nodes {left} and {right}")
        if fixed and fixed[0] == left:
            self.alias[right] = left
        else:
            self.alias[left] = right

    def node(self, key):
        key = self.root(key)
        if key in CONSTANTS:
            return CONSTANTS[key]
        if key not in self.names:
            base = "n_" + re.sub(r"[^A-Za-z0-9]", "_", key.lstrip("\\")).strip("_")
            name, count = base, 1
            while name.lower() in self.used:
                count += 1
                name = f"{base}_{count}"
            self.names[key] = name
            self.used.add(name.lower())
        return self.names[key]


def gate_lines(module, kit, port_nodes):
    """One instance line a cell of the netlist, ports in the kit's order."""
    nodes = Nodes(module, port_nodes)
    for left, right in module.assigns:
        nodes.join(nodes.key(left), nodes.key(right))
    lines, driven, names = [], set(), set()
    for cell, name, pins in module.instances:
        if cell not in kit:
            raise MeasurementError(f"cell {cell} of {name} is not in the kit's netlist")
        unknown = sorted(set(pins) - set(kit[cell]))
        if unknown:
            raise MeasurementError(f"{name}: pins {unknown} are not ports of {cell}")
        connected = []
        for port in kit[cell]:
            if port in SUPPLIES and port not in pins:
                connected.append(SUPPLIES[port])
            elif port in pins and pins[port]:
                connected.append(nodes.node(nodes.key(pins[port])))
            elif port in OUTPUT_PINS:
                connected.append(nodes.node(f"{name}/{port}"))
            else:
                raise MeasurementError(f"{name}: port {port} of {cell} is not connected")
        instance = "xg_" + re.sub(r"[^A-Za-z0-9]", "_", name.lstrip("\\")).strip("_")
        while instance.lower() in names:
            instance += "_"
        names.add(instance.lower())
        lines.append(f"{instance} {' '.join(connected)} {cell}")
        driven.update(connected)
    return lines, driven


def wrapper_parts(text):
    """The wrapper's subcircuit header and its kit-cell lines; the behavioural logic is left out."""
    lines = join_continuations(text)
    headers = [line for line in lines if line.lower().startswith(".subckt pleta_logic ")]
    if len(headers) != 1:
        raise MeasurementError("the logic wrapper has no single .subckt pleta_logic line")
    cells = []
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "pleta_logic"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            model = [word for word in words if "=" not in word][-1]
            if model.startswith("sg13g2_"):
                cells.append(" ".join(words))
    if not cells:
        raise MeasurementError("the logic wrapper has no kit cells at its outputs")
    return headers[0], cells


def logic_subcircuit(verilog_text, kit_text, wrapper_text, source="the gate netlist"):
    module = parse_verilog(verilog_text)
    kit = kit_ports(kit_text)
    header, cells = wrapper_parts(wrapper_text)
    gates, driven = gate_lines(module, kit, PORT_NODES)

    inverters = [f"xg_polarity_{index} {output} {input_node} VDDD VSS sg13g2_inv_1"
                 for index, (output, input_node) in enumerate(POLARITY)]
    inputs = {word for line in cells for word in line.split()[1:] if word.startswith("a_")}
    inputs.update(input_node for _, input_node in POLARITY)
    driven.update(output for output, _ in POLARITY)
    undriven = sorted(inputs - driven)
    if undriven:
        raise MeasurementError(f"wrapper nodes without a driver: {', '.join(undriven)}")

    return "\n".join([
        f"* PLETA SAR logic on the kit's cells, written by pleta.gates from {source}",
        "", header, "", "* gates", *gates, "", "* control polarity", *inverters,
        "", "* outputs to the analog blocks, as in the behavioural wrapper", *cells,
        "", ".ends pleta_logic", ""])
