import tomllib
from dataclasses import dataclass
from pathlib import Path

from axrail.layout import rules as rule_reader

TEMPLATE = Path(__file__).with_name("slice.toml")


class SliceError(Exception):
    pass


def under(value, limit):
    return value < limit - 1e-9


@dataclass(frozen=True)
class Slice:
    site: str
    site_width: float
    symmetry: str
    height: float
    track_pitch: float
    track_count: int
    track_wire: float
    rail_layer: str
    rail_width: float
    column_offset: float
    pin_tracks: tuple
    tie_height: float
    n_bound: float          # lowest NMOS diffusion above the VSS line
    p_bound: float          # lowest PMOS diffusion below the VDD line
    nwell_edge: float
    n_finger: float         # largest NMOS finger width
    p_finger: float         # largest PMOS finger width
    n_top: float            # highest NMOS diffusion
    p_bottom: float         # lowest PMOS diffusion
    nwell_top: float
    psd_top: float          # upper pSD edge of logic cells
    tap_psd: float          # half-height of the tap cell's pSD band on the VSS line
    tap_pitch: float
    tap_cell: str
    rules: rule_reader.RuleTable

    def column_x(self, column):
        return round(self.column_offset + column * self.site_width, 6)

    def track_y(self, track):
        return round(track * self.track_pitch, 6)

    @property
    def longest_gate(self):
        """Longest gate that fits between contacts one site apart either side."""
        r = self.rules
        return round(2 * (self.site_width - r["Cnt.f"] - r["Cnt.a"] / 2), 6)

    def contacted_pitch(self, length):
        return self.rules.snap_up(length + 2 * self.rules["Cnt.f"] + self.rules["Cnt.a"])

    def uncontacted_pitch(self, length):
        return self.rules.snap_up(length + self.rules["Gat.b"])


def read_template(path=TEMPLATE):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SliceError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SliceError(f"{path}: garbled ({error})") from None


def item(template, section, key):
    try:
        return template[section][key]
    except KeyError:
        raise SliceError(f"slice template: no {section}.{key}") from None


def build(table=None, template=None):
    table = table if table is not None else rule_reader.load()
    template = template if template is not None else read_template()
    r = table.__getitem__

    pitch = item(template, "tracks", "pitch")
    count = item(template, "tracks", "count")
    wire = item(template, "tracks", "wire")
    height = round(pitch * count, 6)
    if under(wire, r("M2.a")) or under(wire, r("V1.a") + 2 * r("M2.c")) or under(pitch - wire, r("M2.b")):
        raise SliceError(f"tracks: a {wire} um wire at {pitch} um breaks M2.a, M2.b or M2.c")

    tie = item(template, "wells", "tie_height")
    if under(tie, r("Cnt.a") + 2 * r("Cnt.c")):
        raise SliceError(f"wells.tie_height: {tie} um cannot hold a contact (Cnt.a, Cnt.c)")

    # Diffusion bound at each rail line: a flipped neighbour row may hold a gate end or a tap tie at the same x
    gate_end = r("Gat.c") + r("Gat.b") / 2
    tie_space = tie / 2 + r("Act.b")
    n_bound = table.snap_up(max(gate_end, tie_space, tie / 2 + r("pSD.c1") + r("pSD.j")))
    p_bound = table.snap_up(max(gate_end, tie_space, tie / 2 + r("pSD.d1") + r("pSD.i")))

    n_gap = max(r("NW.d"), r("pSD.j"))
    p_gap = max(r("NW.c"), r("pSD.i"))
    available = height - n_bound - p_bound - n_gap - p_gap
    ratio = item(template, "wells", "p_to_n")
    n_finger = table.snap_down(available / (1 + ratio))
    p_finger = table.snap_down(available - n_finger)
    if under(min(n_finger, p_finger), r("Act.a")):
        raise SliceError(f"slice height {height} um leaves no room for diffusion")
    nwell_edge = round(n_bound + n_finger + n_gap, 6)

    tap_psd = round(tie / 2 + r("pSD.c1"), 6)
    if under(2 * tap_psd, r("pSD.a")):
        raise SliceError(f"tap pSD band {2 * tap_psd} um is under pSD.a")
    if under(nwell_edge - tie / 2, r("NW.f")):
        raise SliceError("substrate tie too close to the NWell edge (NW.f)")

    tap_pitch = item(template, "taps", "pitch")
    # A cell midway between taps, at the far edge of its row, must reach a tie within LU.a and LU.b
    reach = ((tap_pitch / 2) ** 2 + height ** 2) ** 0.5
    if under(min(r("LU.a"), r("LU.b")), reach):
        raise SliceError(f"taps.pitch: {tap_pitch} um puts diffusion {reach:.2f} um from a tie (LU.a, LU.b)")

    return Slice(
        site=item(template, "site", "name"),
        site_width=item(template, "site", "width"),
        symmetry=item(template, "site", "symmetry"),
        height=height,
        track_pitch=pitch,
        track_count=count,
        track_wire=wire,
        rail_layer=item(template, "rails", "layer"),
        rail_width=item(template, "rails", "width"),
        column_offset=item(template, "pins", "column_offset"),
        pin_tracks=tuple(range(item(template, "pins", "first_track"), item(template, "pins", "last_track") + 1)),
        tie_height=tie,
        n_bound=n_bound,
        p_bound=p_bound,
        nwell_edge=nwell_edge,
        n_finger=n_finger,
        p_finger=p_finger,
        n_top=round(n_bound + n_finger, 6),
        p_bottom=round(height - p_bound - p_finger, 6),
        nwell_top=round(height + tie / 2 + r("NW.e"), 6),
        psd_top=round(height - tie / 2 - r("pSD.d1"), 6),
        tap_psd=tap_psd,
        tap_pitch=tap_pitch,
        tap_cell=item(template, "taps", "cell"),
        rules=table,
    )
