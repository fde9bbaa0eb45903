from axrail.layout.geometry import DBU, region

DEVICE_LAYERS = ("Activdrawing", "GatPolydrawing", "Contdrawing")
NEEDED = ("Metal1drawing",) + DEVICE_LAYERS


def square_um(area):
    return round(area * DBU * DBU, 6)


def reached_metal(pin, metal1, metal2, via1):
    """Metal1 joined to the pin's shapes, through Via1 and Metal2 as often as it takes."""
    seed = region(pin.boxes)
    if pin.layer == "Metal1drawing":
        reached = metal1.overlapping(seed)
    elif pin.layer == "Metal2drawing":
        reached = metal1.overlapping(via1.overlapping(metal2.overlapping(seed)))
    else:
        raise ValueError(f"{pin.name}: pin on {pin.layer}, which is not a routing layer")

    count = -1
    while reached.count() != count:
        count = reached.count()
        upper = metal2.overlapping(via1.overlapping(reached))
        reached = (reached + metal1.overlapping(via1.overlapping(upper))).merged()
    return reached


def areas(cell):
    """Gate and diffusion area in um2 for each signal input and output, from the drawn shapes."""
    pins = [pin for pin in cell.pins if pin.use == "SIGNAL" and pin.direction in ("INPUT", "OUTPUT")]
    if not pins:
        return {}
    missing = [layer for layer in NEEDED if not cell.shapes.get(layer)]
    if missing:
        raise ValueError(f"{cell.name}: no {', '.join(missing)} shapes for the antenna figures")

    layers = {layer: region(cell.shapes.get(layer, [])).merged()
              for layer in NEEDED + ("Metal2drawing", "Via1drawing")}
    activ, poly, contacts = (layers[layer] for layer in DEVICE_LAYERS)
    channels = activ & poly
    diffusion = activ - poly

    figures = {}
    for pin in pins:
        metal = reached_metal(pin, layers["Metal1drawing"], layers["Metal2drawing"], layers["Via1drawing"])
        landed = contacts.overlapping(metal)
        gate_area = square_um((channels & poly.overlapping(landed)).area())
        diffusion_area = square_um(diffusion.overlapping(landed).area())
        if pin.direction == "OUTPUT" and not diffusion_area:
            raise ValueError(f"{cell.name}: output {pin.name} reaches no diffusion")
        if not gate_area and not diffusion_area:
            raise ValueError(f"{cell.name}: input {pin.name} reaches no gate and no diffusion")
        figures[pin.name] = (gate_area, diffusion_area)
    return figures
