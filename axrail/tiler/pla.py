import re
from dataclasses import dataclass, field
from pathlib import Path

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
TYPES = ("f", "fr")


class PlaError(Exception):
    pass


@dataclass
class Pla:
    inputs: list
    outputs: list
    kind: str = "f"
    path: Path = None
    on: dict = field(default_factory=dict)      # output -> cubes, each a string of 0, 1 and -
    off: dict = field(default_factory=dict)     # output -> cubes, type fr only


def read(path):
    """A Berkeley PLA of type f (the on-set) or fr (the on- and off-sets), with no don't-care."""
    path = Path(path)
    if not path.is_file():
        raise PlaError(f"{path}: missing")
    header = {}
    rows = []
    ended = False
    for number, raw in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        where = f"{path}:{number}"
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if ended:
            raise PlaError(f"{where}: text after .e")
        if line.startswith("."):
            keyword, *values = line.split()
            if keyword in (".e", ".end"):
                ended = True
                continue
            if keyword not in (".i", ".o", ".ilb", ".ob", ".p", ".type"):
                raise PlaError(f"{where}: unknown keyword {keyword}")
            if keyword in header:
                raise PlaError(f"{where}: a second {keyword}")
            if rows:
                raise PlaError(f"{where}: {keyword} after the first row")
            header[keyword] = (values, where)
            continue
        rows.append((line.split(), where))

    inputs, outputs, kind = names(header, path)
    pla = Pla(inputs, outputs, kind, path, {name: [] for name in outputs}, {name: [] for name in outputs})
    for fields, where in rows:
        if len(fields) != 2:
            raise PlaError(f"{where}: a row is an input cube and an output part")
        cube, part = fields
        if len(cube) != len(inputs) or set(cube) - set("01-"):
            raise PlaError(f"{where}: {cube!r} is not a cube of {len(inputs)} inputs in 0, 1 and -")
        if len(part) != len(outputs):
            raise PlaError(f"{where}: {part!r} does not give {len(outputs)} outputs")
        for name, value in zip(outputs, part):
            if value == "1":
                pla.on[name].append(cube)
            elif value == "0":
                if kind == "fr":
                    pla.off[name].append(cube)
            elif value in "-~2":
                raise PlaError(f"{where}: output {name} is a don't-care, which type {kind} does not allow")
            else:
                raise PlaError(f"{where}: {value!r} is not an output value")
    if ".p" in header:
        values, where = header[".p"]
        if len(values) != 1 or not values[0].isdigit() or int(values[0]) != len(rows):
            raise PlaError(f"{where}: .p {' '.join(values)} but {len(rows)} rows")
    return pla


def names(header, path):
    for keyword in (".i", ".o"):
        if keyword not in header:
            raise PlaError(f"{path}: no {keyword}")
    counts = {}
    for keyword in (".i", ".o"):
        values, where = header[keyword]
        if len(values) != 1 or not values[0].isdigit() or int(values[0]) < 1:
            raise PlaError(f"{where}: {keyword} takes a count of at least 1")
        counts[keyword] = int(values[0])
    inputs = [f"x{index}" for index in range(counts[".i"])]
    outputs = [f"f{index}" for index in range(counts[".o"])]
    for keyword, default, count in ((".ilb", inputs, counts[".i"]), (".ob", outputs, counts[".o"])):
        if keyword not in header:
            continue
        values, where = header[keyword]
        if len(values) != count:
            raise PlaError(f"{where}: {keyword} names {len(values)} where the header gives {count}")
        bad = [value for value in values if not NAME.match(value)]
        if bad:
            raise PlaError(f"{where}: {bad[0]!r} is not a name")
        default[:] = values
    if len(set(inputs + outputs)) != len(inputs) + len(outputs):
        raise PlaError(f"{path}: a name is given twice")
    kind = "f"
    if ".type" in header:
        values, where = header[".type"]
        if len(values) != 1 or values[0] not in TYPES:
            raise PlaError(f"{where}: type {' '.join(values)}; f and fr are read")
        kind = values[0]
    return inputs, outputs, kind
