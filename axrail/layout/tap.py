import math

from axrail.layout.geometry import BOUNDARY_LAYER, Box, CellLayout, Pin, um


def contact_row(rules, x0, x1, y):
    """Contacts centred on y across a tie from x0 to x1."""
    size, space, margin = rules["Cnt.a"], rules["Cnt.b"], rules["Cnt.c"]
    count = math.floor((x1 - x0 - 2 * margin + space) / (size + space) + 1e-9)
    if count < 1:
        raise ValueError(f"a tie {x1 - x0:.3f} um wide holds no contact")
    span = count * size + (count - 1) * space
    left = rules.snap_down((x0 + x1 - span) / 2)
    return [Box(um(left + k * (size + space)), um(y - size / 2), um(left + k * (size + space) + size), um(y + size / 2))
            for k in range(count)]


def rails(cell, slice_):
    half = slice_.rail_width / 2
    cell.add_pin(Pin("VDD", "INOUT", "POWER", "Metal1drawing",
                     [Box(0, um(slice_.height - half), cell.width, um(slice_.height + half))]))
    cell.add_pin(Pin("VSS", "INOUT", "GROUND", "Metal1drawing", [Box(0, um(-half), cell.width, um(half))]))


def wells(cell, slice_):
    cell.add("NWelldrawing", Box(0, slice_.nwell_edge, cell.width, slice_.nwell_top))
    cell.add("pSDdrawing", Box(0, slice_.nwell_edge, cell.width, slice_.psd_top))
    cell.add(BOUNDARY_LAYER, Box(0, 0, cell.width, slice_.height))


def draw(slice_):
    rules = slice_.rules

    # The NWell stops at the cell's sides, so each tie keeps NW.e from them
    margin = rules["NW.e"]
    tie_width = max(rules["Cnt.a"] + 2 * rules["Cnt.c"], rules["Act.d"] / slice_.tie_height)
    sites = math.ceil((tie_width + 2 * margin) / slice_.site_width - 1e-9)
    width = um(sites * slice_.site_width)

    cell = CellLayout(slice_.tap_cell, width, slice_.height, lef_class="CORE WELLTAP")
    rails(cell, slice_)
    wells(cell, slice_)

    half = slice_.tie_height / 2
    for y in (0.0, slice_.height):
        tie = Box(um(margin), um(y - half), um(width - margin), um(y + half))
        cell.add("Activdrawing", tie)
        for contact in contact_row(rules, tie.x0, tie.x1, y):
            cell.add("Contdrawing", contact)

    # Substrate tie under VSS gets a full-width pSD band
    cell.add("pSDdrawing", Box(0, um(-slice_.tap_psd), width, slice_.tap_psd))
    return cell


def draw_fill(slice_, name, sites):
    """Rails, wells and implants only, so a row stays continuous across gaps."""
    cell = CellLayout(name, um(sites * slice_.site_width), slice_.height, lef_class="CORE SPACER")
    rails(cell, slice_)
    wells(cell, slice_)
    return cell
