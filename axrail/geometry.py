from dataclasses import dataclass, field

# Layer names are ihp-gdsfactory's; LEF uses the routing layer's own name
LEF_LAYER = {"Metal1drawing": "Metal1", "Metal2drawing": "Metal2"}
PIN_LAYER = {"Metal1drawing": "Metal1pin", "Metal2drawing": "Metal2pin"}
TEXT_LAYER = {"Metal1drawing": "Metal1text", "Metal2drawing": "Metal2text"}
BOUNDARY_LAYER = "prBoundaryboundary"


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
