from dataclasses import astuple

from axrail.layout import antenna
from axrail.layout.geometry import LEF_LAYER, rectangles


def fmt(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def fmt_area(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def cdl(circuit, header):
    lines = [f"* {header}", f".SUBCKT {circuit.name} {' '.join(circuit.ports)}"]
    codes = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}
    lines.append("*.PININFO " + " ".join(f"{port}:{codes[circuit.directions[port]]}" for port in circuit.ports))
    for device in circuit.devices:
        name = device.name if device.name[0].upper() == "M" else "M" + device.name[1:]
        lines.append(f"{name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                     f"m=1 w={fmt(device.width)}u l={fmt(device.length)}u ng={device.fingers}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def lef_rect(box, indent=8):
    return " " * indent + f"RECT {fmt(box.x0)} {fmt(box.y0)} {fmt(box.x1)} {fmt(box.y1)} ;"


def pin_ports(cell, pin):
    """The pin's shapes and all other metal of its net, by LEF layer, so the router may reach any of it."""
    ports = {}
    for box in pin.boxes:
        ports.setdefault(LEF_LAYER[pin.layer], []).append(box)
    for (layer, box), net in sorted(cell.nets.items(), key=lambda item: (item[0][0], astuple(item[0][1]))):
        if net == pin.name and layer in LEF_LAYER and box not in ports.get(LEF_LAYER[layer], []):
            ports.setdefault(LEF_LAYER[layer], []).append(box)
    return ports


def antenna_lines(gate_area, diffusion_area):
    # A zero figure is left out, as the kit's LEF does for its antenna diode's input
    lines = []
    if diffusion_area:
        lines.append(f"    ANTENNADIFFAREA {fmt_area(diffusion_area)} LAYER Metal1 ;")
    if gate_area:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {fmt_area(gate_area)} LAYER Metal1 ;"]
    return lines


def lef(cell, site, header):
    lines = [f"# {header}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", f"  CLASS {cell.lef_class} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell.name} 0 0 ;", f"  SIZE {fmt(cell.width)} BY {fmt(cell.height)} ;",
             "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    figures = antenna.areas(cell)
    covered = set()
    for pin in cell.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += antenna_lines(*figures.get(pin.name, (0, 0)))
        lines.append("    PORT")
        for name, boxes in pin_ports(cell, pin).items():
            lines.append(f"      LAYER {name} ;")
            lines += [lef_rect(box) for box in rectangles(boxes)]
            covered.update((name, box) for box in boxes)
        lines += ["    END", f"  END {pin.name}"]

    # Other nets' metal, and every Via1 cut, so the router keeps its own vias clear of them
    obstructions = {}
    for layer, name in {**LEF_LAYER, "Via1drawing": "Via1"}.items():
        boxes = [box for box in cell.shapes.get(layer, []) if (name, box) not in covered]
        if boxes:
            obstructions[name] = list(dict.fromkeys(boxes))
    if obstructions:
        lines.append("  OBS")
        for name, boxes in obstructions.items():
            lines.append(f"    LAYER {name} ;")
            lines += [lef_rect(box, indent=6) for box in rectangles(boxes)]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def site_lef(slice_, header):
    return "\n".join([f"# {header}", "VERSION 5.8 ;", "", f"SITE {slice_.site}", "  CLASS CORE ;",
                      f"  SYMMETRY {slice_.symmetry} ;", f"  SIZE {fmt(slice_.site_width)} BY {fmt(slice_.height)} ;",
                      f"END {slice_.site}", "", "END LIBRARY"]) + "\n"


def layout_source(cell, header):
    lines = [f"# {header}", "import gdsfactory as gf", "from ihp.tech import LAYER", "", "SHAPES = ("]
    for layer in sorted(cell.shapes):
        for box in cell.shapes[layer]:
            lines.append(f'    ("{layer}", ({fmt(box.x0)}, {fmt(box.y0)}, {fmt(box.x1)}, {fmt(box.y1)})),')
    lines += [")", "", "LABELS = ("]
    for layer, text, (x, y) in cell.labels():
        lines.append(f'    ("{layer}", "{text}", ({fmt(x)}, {fmt(y)})),')
    lines += [")", "", "", "@gf.cell", f"def {cell.name}() -> gf.Component:",
              "    component = gf.Component()",
              "    for layer, (x0, y0, x1, y1) in SHAPES:",
              "        component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=getattr(LAYER, layer))",
              "    for layer, text, position in LABELS:",
              "        component.add_label(text, position=position, layer=getattr(LAYER, layer))",
              "    return component"]
    return "\n".join(lines) + "\n"
