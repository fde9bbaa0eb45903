import re
from dataclasses import dataclass, field
from pathlib import Path

# Scale of each unit to fF, ohm, ns and H
UNITS = {
    "*C_UNIT": {"PF": 1e3, "FF": 1.0},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "*T_UNIT": {"NS": 1.0, "PS": 1e-3},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", *UNITS)
DIRECTIONS = ("I", "O", "B")
SECTIONS = ["*NAME_MAP", "*POWER_NETS", "*GROUND_NETS", "*PORTS"]
PARTS = {"*CONN": "start", "*CAP": "*CONN", "*RES": "*CAP"}       # each part of a net and the one before it
ATTRIBUTES = {"*C": (2,), "*L": (1,), "*S": (2, 4), "*D": (1,)}
TOKEN = re.compile(r'"[^"]*"|\S+')

# A printed value carries six significant digits
PRINTED = 1e-5


class SpefError(Exception):
    pass


@dataclass
class Connection:
    kind: str               # P for a port, I for an instance pin
    node: str
    direction: str
    attributes: dict = field(default_factory=dict)
    instance: str = None
    pin: str = None


@dataclass
class Capacitor:
    index: int
    node: str
    other: str              # None for a ground capacitor
    value: float            # fF
    line: int


@dataclass
class Resistor:
    index: int
    first: str
    second: str
    value: float            # ohm
    line: int


@dataclass
class Net:
    name: str
    total: float            # fF, as the D_NET line gives it
    line: int
    connections: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    internal: list = field(default_factory=list)

    @property
    def ground(self):
        return sum(cap.value for cap in self.capacitors if cap.other is None)

    @property
    def coupling(self):
        return sum(cap.value for cap in self.capacitors if cap.other is not None)

    @property
    def wire(self):
        return self.ground + self.coupling

    @property
    def drivers(self):
        """Input ports and instance outputs on the net."""
        return [conn for conn in self.connections
                if (conn.kind == "P" and conn.direction == "I") or (conn.kind == "I" and conn.direction == "O")]


@dataclass
class Parasitics:
    path: Path
    design: str
    divider: str
    delimiter: str
    units: dict
    names: dict
    ports: dict             # name -> direction
    nets: dict
    owners: dict = field(default_factory=dict)

    def net(self, name):
        if name not in self.nets:
            raise SpefError(f"{self.path}: no net {name}")
        return self.nets[name]

    def owner(self, node):
        if node in self.owners:
            return self.owners[node]
        prefix, sep, _ = node.rpartition(self.delimiter)
        return prefix if sep and prefix in self.nets else None

    def couplings(self):
        """Each coupling capacitor once, as (net, capacitor) of the net that lists it first. Both nets
        list a coupling, and the two entries must agree."""
        seen, found = {}, []
        for net in self.nets.values():
            for cap in net.capacitors:
                if cap.other is None:
                    continue
                key = frozenset((cap.node, cap.other))
                if key in seen:
                    first = seen[key]
                    if abs(first.value - cap.value) > PRINTED * max(first.value, cap.value):
                        raise SpefError(f"{self.path}:{cap.line}: {cap.node} to {cap.other} is "
                                        f"{cap.value:g} fF here and {first.value:g} fF at line {first.line}")
                    continue
                seen[key] = cap
                found.append((net, cap))
        return found


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise SpefError(f"{where}: {text!r} is not a number") from None


class Reader:
    def __init__(self, path):
        self.path = Path(path)
        self.header = {}
        self.names = {}
        self.ports = {}
        self.nets = {}
        self.net = None
        self.section = "header"
        self.seen = set()
        self.delimiter = ":"
        self.number = 0

    @property
    def where(self):
        return f"{self.path}:{self.number}"

    def name(self, token):
        """A name or node with its *N index replaced through the name map."""
        if token.startswith("*"):
            index, sep, rest = token.partition(self.delimiter)
            if index not in self.names:
                raise SpefError(f"{self.where}: {index} is not in the name map")
            return self.names[index] + sep + unescape(rest)
        return unescape(token)

    # HEADER
    def header_line(self, fields):
        keyword = fields[0]
        if keyword in self.header:
            raise SpefError(f"{self.where}: a second {keyword}")
        if keyword in UNITS:
            if len(fields) != 3 or fields[2].upper() not in UNITS[keyword]:
                raise SpefError(f"{self.where}: {' '.join(fields)} is not a unit ({', '.join(UNITS[keyword])})")
            scale = number(fields[1], self.where)
            if scale <= 0:
                raise SpefError(f"{self.where}: {keyword} needs a positive multiplier")
            self.header[keyword] = scale * UNITS[keyword][fields[2].upper()]
        elif len(fields) < 2:
            raise SpefError(f"{self.where}: {keyword} has no value")
        else:
            self.header[keyword] = " ".join(field.strip('"') for field in fields[1:])
        if keyword == "*DELIMITER":
            self.delimiter = self.header[keyword]

    def enter(self, section):
        if self.section == "header":
            missing = [keyword for keyword in HEADER if keyword not in self.header]
            if missing:
                raise SpefError(f"{self.where}: the header has no {', '.join(missing)}")
        if section == "nets":
            missing = [keyword for keyword in ("*NAME_MAP", "*PORTS") if keyword not in self.seen]
            if missing:
                raise SpefError(f"{self.where}: a net before {' and '.join(missing)}")
        elif any(SECTIONS.index(seen) >= SECTIONS.index(section) for seen in self.seen):
            raise SpefError(f"{self.where}: {section} out of place")
        self.seen.add(section)
        self.section = section

    # NET
    def connection(self, fields):
        kind = fields[0][1:]
        if len(fields) < 3 or fields[2] not in DIRECTIONS:
            raise SpefError(f"{self.where}: {' '.join(fields)} is not *{kind} NODE DIRECTION")
        node = self.name(fields[1])
        conn = Connection(kind, node, fields[2])
        if kind == "I":
            conn.instance, sep, conn.pin = node.rpartition(self.delimiter)
            if not sep or not conn.instance or not conn.pin:
                raise SpefError(f"{self.where}: {fields[1]} is not INSTANCE{self.delimiter}PIN")
        elif node not in self.ports:
            raise SpefError(f"{self.where}: {node} is not in *PORTS")
        conn.attributes = self.attributes(fields[3:])
        return conn

    def attributes(self, rest):
        """Coordinates, load, slews and driving cell of a connection or a port, by their letters."""
        found = {}
        while rest:
            key, rest = rest[0], rest[1:]
            if key not in ATTRIBUTES or key[1:] in found:
                raise SpefError(f"{self.where}: {key!r} is not an attribute of a connection")
            count = 0
            while count < len(rest) and not rest[count].startswith("*"):
                count += 1
            if count not in ATTRIBUTES[key]:
                raise SpefError(f"{self.where}: {key} takes {' or '.join(map(str, ATTRIBUTES[key]))} values")
            values = rest[:count]
            found[key[1:]] = values[0] if key == "*D" else [number(value, self.where) for value in values]
            rest = rest[count:]
        return found

    def capacitor(self, fields):
        if len(fields) not in (3, 4) or not fields[0].isdigit():
            raise SpefError(f"{self.where}: {' '.join(fields)!r} is not INDEX NODE [NODE] VALUE")
        nodes = [self.name(token) for token in fields[1:-1]]
        value = number(fields[-1], self.where) * self.header["*C_UNIT"]
        return Capacitor(int(fields[0]), nodes[0], nodes[1] if len(nodes) == 2 else None, value, self.number)

    def resistor(self, fields):
        if len(fields) != 4 or not fields[0].isdigit():
            raise SpefError(f"{self.where}: {' '.join(fields)!r} is not INDEX NODE NODE VALUE")
        value = number(fields[-1], self.where) * self.header["*R_UNIT"]
        return Resistor(int(fields[0]), self.name(fields[1]), self.name(fields[2]), value, self.number)

    def net_line(self, fields):
        keyword, net = fields[0], self.net
        if keyword in PARTS:
            if self.section != PARTS[keyword] or len(fields) != 1:
                raise SpefError(f"{self.where}: {keyword} out of place in net {net.name}")
            self.section = keyword
        elif keyword == "*END":
            if self.section != "*RES" or len(fields) != 1:
                missing = next(part for part, before in PARTS.items() if before == self.section)
                raise SpefError(f"{self.where}: net {net.name} ends with no {missing}")
            self.close_net()
        elif self.section == "*CONN" and keyword in ("*P", "*I"):
            net.connections.append(self.connection(fields))
        elif self.section == "*CONN" and keyword == "*N" and len(fields) >= 2:
            self.attributes(fields[2:])
            net.internal.append(self.name(fields[1]))
        elif self.section == "*CAP":
            net.capacitors.append(self.capacitor(fields))
        elif self.section == "*RES":
            net.resistors.append(self.resistor(fields))
        else:
            raise SpefError(f"{self.where}: cannot read {' '.join(fields)!r} in net {net.name}")

    def close_net(self):
        net = self.net
        for kind in ("capacitors", "resistors"):
            indices = [item.index for item in getattr(net, kind)]
            if len(set(indices)) != len(indices):
                raise SpefError(f"{self.where}: net {net.name} repeats an index among its {kind}")
        entries = sum(abs(cap.value) for cap in net.capacitors)
        if abs(net.wire - net.total) > PRINTED * (entries + abs(net.total)):
            raise SpefError(f"{self.path}:{net.line}: net {net.name} gives {net.total:g} fF, its entries "
                            f"add up to {net.wire:g} fF")
        self.nets[net.name] = net
        self.net = None
        self.section = "nets"

    # FILE
    def read(self):
        if not self.path.is_file():
            raise SpefError(f"{self.path}: no such file")
        lines = self.path.read_text(encoding="utf-8").splitlines()
        for self.number, raw in enumerate(lines, 1):
            fields = TOKEN.findall(raw.split("//", 1)[0])
            if not fields:
                continue
            keyword = fields[0]
            if self.net is not None:
                self.net_line(fields)
            elif keyword in HEADER and self.section == "header":
                self.header_line(fields)
            elif keyword in SECTIONS and len(fields) == 1:
                self.enter(keyword)
            elif keyword == "*D_NET":
                self.enter("nets")
                if len(fields) != 3:
                    raise SpefError(f"{self.where}: {raw.strip()!r} is not *D_NET NET TOTAL")
                name = self.name(fields[1])
                if name in self.nets:
                    raise SpefError(f"{self.where}: a second net {name}")
                self.net = Net(name, number(fields[2], self.where) * self.header["*C_UNIT"], self.number)
                self.section = "start"
            elif self.section == "*NAME_MAP":
                if len(fields) != 2 or not re.fullmatch(r"\*\d+", keyword) or keyword in self.names:
                    raise SpefError(f"{self.where}: {raw.strip()!r} is not a name map entry")
                self.names[keyword] = unescape(fields[1])
            elif self.section == "*PORTS":
                if len(fields) < 2 or fields[1] not in DIRECTIONS:
                    raise SpefError(f"{self.where}: {raw.strip()!r} is not PORT DIRECTION")
                self.attributes(fields[2:])
                self.ports[self.name(keyword)] = fields[1]
            elif self.section in ("*POWER_NETS", "*GROUND_NETS") and not keyword.startswith("*"):
                continue
            else:
                raise SpefError(f"{self.where}: cannot read {raw.strip()!r}")
        if self.net is not None:
            raise SpefError(f"{self.where}: the file ends inside net {self.net.name}, opened at line {self.net.line}")
        if not self.nets:
            raise SpefError(f"{self.path}: no *D_NET")
        return self.finish()

    def finish(self):
        parasitics = Parasitics(self.path, self.header["*DESIGN"], self.header["*DIVIDER"], self.delimiter,
                                {keyword[1:]: self.header[keyword] for keyword in UNITS}, self.names, self.ports,
                                self.nets)
        for net in self.nets.values():
            for conn in net.connections:
                if conn.node in parasitics.owners:
                    raise SpefError(f"{self.path}:{net.line}: {conn.node} is on net {net.name} and on "
                                    f"net {parasitics.owners[conn.node]}")
                parasitics.owners[conn.node] = net.name
        unwired = [port for port in self.ports if port not in parasitics.owners]
        if unwired:
            raise SpefError(f"{self.path}: no net for port {', '.join(unwired)}")
        for net in self.nets.values():
            check_nodes(parasitics, net)
        return parasitics


def check_nodes(parasitics, net):
    """Ground capacitors and resistors stay on their own net, and a coupling capacitor joins it to
    another net."""
    for cap in net.capacitors:
        where = f"{parasitics.path}:{cap.line}"
        owners = [parasitics.owner(node) for node in (cap.node, cap.other) if node is not None]
        if None in owners:
            node = cap.node if owners[0] is None else cap.other
            raise SpefError(f"{where}: {node} is on no net")
        if cap.other is None and owners[0] != net.name:
            raise SpefError(f"{where}: {cap.node} is on net {owners[0]}, not {net.name}")
        if cap.other is not None and owners.count(net.name) != 1:
            raise SpefError(f"{where}: {cap.node} to {cap.other} does not join net {net.name} to another")
    for res in net.resistors:
        for node in (res.first, res.second):
            if parasitics.owner(node) != net.name:
                raise SpefError(f"{parasitics.path}:{res.line}: {node} is not on net {net.name}")


def read(path):
    return Reader(path).read()
