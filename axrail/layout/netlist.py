import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PIN_DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str               # nmos or pmos
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float            # um, all fingers
    length: float           # um
    fingers: int = 1


@dataclass
class Subcircuit:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)      # output -> Liberty expression
    three_state: dict = field(default_factory=dict)    # output -> condition under which it floats
    order: list = field(default_factory=list)          # columns from left to right, each a tuple of devices


def value(text, where):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"{where}: {text!r} is not a value")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(fields, where):
    if len(fields) < 6:
        raise NetlistError(f"{where}: a MOS device needs four nets and a model")
    name, drain, gate, source, body, model = fields[:6]
    if model not in MODELS:
        raise NetlistError(f"{where}: unknown device model {model!r}")
    params = {}
    for item in fields[6:]:
        key, sep, text = item.partition("=")
        if not sep or not text:
            raise NetlistError(f"{where}: {item!r} is not a parameter")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}")
    fingers = int(value(params.get("ng", "1"), where))
    multiplier = int(value(params.get("m", "1"), where))
    if fingers < 1 or multiplier != 1:
        raise NetlistError(f"{where}: {name} needs ng >= 1 and m = 1")
    return Device(name=name, kind=MODELS[model], model=model, drain=drain, gate=gate, source=source, body=body,
                  width=round(value(params["w"], where) * 1e6, 4), length=round(value(params["l"], where) * 1e6, 4),
                  fingers=fingers)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: missing")
    circuits = {}
    current = None
    for number, raw in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        where = f"{path}:{number}"
        line = raw.strip()
        lowered = line.lower()
        if not line:
            continue
        if lowered.startswith("*.pininfo"):
            if current is None:
                raise NetlistError(f"{where}: PININFO outside a subcircuit")
            for item in line.split()[1:]:
                pin, _, code = item.partition(":")
                if pin not in current.ports or code not in PIN_DIRECTIONS:
                    raise NetlistError(f"{where}: {item!r} is not a pin direction")
                current.directions[pin] = PIN_DIRECTIONS[code]
            continue
        if lowered.startswith("*.function") or lowered.startswith("*.threestate"):
            if current is None:
                raise NetlistError(f"{where}: {line.split()[0]} outside a subcircuit")
            output, sep, expression = line.split(None, 1)[1].partition("=") if len(line.split()) > 1 else ("", "", "")
            output, expression = output.strip(), expression.strip()
            if not sep or output not in current.ports or not expression:
                raise NetlistError(f"{where}: {line!r} is not OUTPUT = EXPRESSION")
            target = current.functions if lowered.startswith("*.function") else current.three_state
            target[output] = expression
            continue
        if lowered.startswith("* pair"):
            if current is None:
                raise NetlistError(f"{where}: pair hint outside a subcircuit")
            nets = line.split()[2:]
            if len(nets) != 2:
                raise NetlistError(f"{where}: a pair names two nets")
            current.pairs.append(tuple(nets))
            continue
        if lowered.startswith("*.order"):
            if current is None:
                raise NetlistError(f"{where}: ORDER outside a subcircuit")
            if current.order:
                raise NetlistError(f"{where}: a second ORDER")
            current.order = [tuple(item.split("/")) for item in line.split()[1:]]
            if not current.order or any(not all(item) for item in current.order):
                raise NetlistError(f"{where}: {line!r} is not a list of DEVICE or NMOS/PMOS columns")
            continue
        if line.startswith("*"):
            continue
        fields = line.split()
        if lowered.startswith(".subckt"):
            if current is not None or len(fields) < 2:
                raise NetlistError(f"{where}: unexpected .subckt")
            current = Subcircuit(fields[1], fields[2:])
        elif lowered.startswith(".ends"):
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            missing = [port for port in current.ports if port not in current.directions]
            if missing:
                raise NetlistError(f"{where}: no PININFO direction for {', '.join(missing)}")
            check_order(current, where)
            circuits[current.name] = current
            current = None
        elif current is not None and fields[0][0].upper() in "XM":
            current.devices.append(parse_device(fields, where))
        else:
            raise NetlistError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise NetlistError(f"{path}: {current.name} has no .ends")
    return circuits


def check_order(circuit, where):
    """An ORDER names each device once, in columns of at most one NMOS and one PMOS."""
    if not circuit.order:
        return
    kinds = {device.name: device.kind for device in circuit.devices}
    named = [name for column in circuit.order for name in column]
    for name in named:
        if name not in kinds:
            raise NetlistError(f"{where}: ORDER names {name}, which is not a device")
    repeated = sorted({name for name in named if named.count(name) > 1})
    if repeated:
        raise NetlistError(f"{where}: ORDER names {', '.join(repeated)} twice")
    left = [name for name in kinds if name not in named]
    if left:
        raise NetlistError(f"{where}: ORDER leaves out {', '.join(left)}")
    for column in circuit.order:
        if len(column) > 2 or len({kinds[name] for name in column}) != len(column):
            raise NetlistError(f"{where}: ORDER column {'/'.join(column)} is not one NMOS and one PMOS")


def read_cell(folder, name):
    path = Path(folder) / f"{name}.sp"
    circuits = read(path)
    if name not in circuits:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return circuits[name]
