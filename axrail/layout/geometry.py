import json
from dataclasses import astuple, dataclass, field

import klayout.db as kdb

# Layer names are ihp-gdsfactory's; LEF uses the routing layer's own name
LEF_LAYER = {"Metal1drawing": "Metal1", "Metal2drawing": "Metal2"}
PIN_LAYER = {"Metal1drawing": "Metal1pin", "Metal2drawing": "Metal2pin"}
TEXT_LAYER = {"Metal1drawing": "Metal1text", "Metal2drawing": "Metal2text"}
BOUNDARY_LAYER = "prBoundaryboundary"
DBU = 0.001     # um; every drawn coordinate lies on this grid


def um(value):
    return round(value, 4)


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box {self}")

    def mirrored(self, axis_x):
        return Box(um(2 * axis_x - self.x1), self.y0, um(2 * axis_x - self.x0), self.y1)

    @property
    def centre(self):
        return um((self.x0 + self.x1) / 2), um((self.y0 + self.y1) / 2)


@dataclass
class Pin:
    name: str
    direction: str          # INPUT, OUTPUT, INOUT
    use: str                # SIGNAL, POWER, GROUND
    layer: str
    boxes: list


@dataclass
class CellLayout:
    name: str
    width: float
    height: float
    lef_class: str = "CORE"
    shapes: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)        # (layer, Box) -> net, where the drawing knows it

    def add(self, layer, box, net=None):
        self.shapes.setdefault(layer, []).append(box)
        if net is not None:
            self.nets[(layer, box)] = net

    def add_pin(self, pin):
        for box in pin.boxes:
            self.add(pin.layer, box, pin.name)
            self.add(PIN_LAYER[pin.layer], box)
        self.pins.append(pin)

    def labels(self):
        for pin in self.pins:
            box = pin.boxes[0]
            yield TEXT_LAYER[pin.layer], pin.name, box.centre


# MERGING
def region(boxes):
    """The boxes in database units; a box off the grid or not a box at all is refused."""
    result = kdb.Region()
    for box in boxes:
        if not isinstance(box, Box):
            raise ValueError(f"{box!r} is not a box")
        units = [round(value / DBU) for value in astuple(box)]
        if any(abs(unit * DBU - value) > 1e-9 for unit, value in zip(units, astuple(box))):
            raise ValueError(f"{box} is off the {DBU} um grid")
        result.insert(kdb.Box(*units))
    return result


def slabs(polygon):
    """Rectangles of horizontal bands, each grown upwards while the band above repeats its span."""
    edges = sorted({edge.p1.y for edge in polygon.each_edge()} | {edge.p2.y for edge in polygon.each_edge()})
    left, right = polygon.bbox().left, polygon.bbox().right
    shape = kdb.Region(polygon)
    rectangles = []
    open_spans = {}
    for bottom, top in zip(edges, edges[1:]):
        band = shape & kdb.Region(kdb.Box(left, bottom, right, top))
        spans = {(piece.bbox().left, piece.bbox().right) for piece in band.each()}
        for span in sorted(set(open_spans) - spans):
            rectangles.append((span[0], open_spans.pop(span), span[1], bottom))
        for span in spans:
            open_spans.setdefault(span, bottom)
    for span, bottom in open_spans.items():
        rectangles.append((span[0], bottom, span[1], edges[-1]))
    return rectangles


def rectangles(boxes):
    """Non-overlapping rectangles covering exactly the union of the boxes, in a fixed order."""
    transpose = kdb.Trans(kdb.Trans.M45)
    result = []
    for polygon in region(boxes).merged().each():
        across = slabs(polygon)
        upright = [(y0, x0, y1, x1) for x0, y0, x1, y1 in slabs(polygon.transformed(transpose))]
        result += upright if len(upright) < len(across) else across
    result.sort(key=lambda item: (item[1], item[0], item[3], item[2]))
    return [Box(um(x0 * DBU), um(y0 * DBU), um(x1 * DBU), um(y1 * DBU)) for x0, y0, x1, y1 in result]


# SERIALISATION
def dump(cell):
    """The drawn cell as JSON, each layer's shapes in drawing order."""
    return json.dumps({
        "name": cell.name, "width": cell.width, "height": cell.height, "lef_class": cell.lef_class,
        "shapes": {layer: [astuple(box) for box in boxes] for layer, boxes in cell.shapes.items()},
        "pins": [{**vars(pin), "boxes": [astuple(box) for box in pin.boxes]} for pin in cell.pins],
        "nets": [[layer, astuple(box), net] for (layer, box), net in cell.nets.items()],
    }) + "\n"


def load(text):
    """A cell written by dump; anything else is refused."""
    try:
        data = json.loads(text)
        cell = CellLayout(data["name"], data["width"], data["height"], data["lef_class"])
        for layer, boxes in data["shapes"].items():
            cell.shapes[layer] = [Box(*box) for box in boxes]
        for pin in data["pins"]:
            cell.pins.append(Pin(pin["name"], pin["direction"], pin["use"], pin["layer"],
                                 [Box(*box) for box in pin["boxes"]]))
        for layer, box, net in data["nets"]:
            cell.nets[(layer, Box(*box))] = net
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"not a drawn cell: {error!r}") from None
    return cell
