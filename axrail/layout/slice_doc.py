from axrail.layout.writers import fmt


def render(slice_, header):
    r = slice_.rules
    tie = fmt(slice_.tie_height)
    reach = ((slice_.tap_pitch / 2) ** 2 + slice_.height ** 2) ** 0.5
    length = r["Gat.a"]
    rows = [
        ("site", f"`{slice_.site}`, {fmt(slice_.site_width)} x {fmt(slice_.height)} um, SYMMETRY {slice_.symmetry}",
         "template"),
        ("height", f"{slice_.track_count} Metal2 tracks at {fmt(slice_.track_pitch)} um, "
                   f"{fmt(slice_.track_wire)} um wire", "template, held to M2.a, M2.b and M2.c"),
        ("rails", f"{slice_.rail_layer}, {fmt(slice_.rail_width)} um wide, centred on y = 0 (VSS) "
                  f"and y = {fmt(slice_.height)} (VDD)", "template"),
        ("pin columns", f"x = {fmt(slice_.column_offset)} + {fmt(slice_.site_width)} k", "template"),
        ("pin tracks", f"y = {fmt(slice_.track_pitch)} j for j = {slice_.pin_tracks[0]} to {slice_.pin_tracks[-1]}",
         "template"),
        ("tap ties", f"{tie} um high, centred on each rail line", "template, held to Cnt.a and Cnt.c"),
        ("NMOS diffusion", f"y = {fmt(slice_.n_bound)} to {fmt(slice_.n_top)} um, largest finger "
                           f"{fmt(slice_.n_finger)} um",
         f"lower bound: largest of Gat.c + Gat.b/2, {tie}/2 + Act.b and {tie}/2 + pSD.c1 + pSD.j"),
        ("PMOS diffusion", f"y = {fmt(slice_.p_bottom)} to {fmt(slice_.height - slice_.p_bound)} um, largest finger "
                           f"{fmt(slice_.p_finger)} um",
         f"upper bound: largest of Gat.c + Gat.b/2, {tie}/2 + Act.b and {tie}/2 + pSD.d1 + pSD.i"),
        ("NWell edge", f"y = {fmt(slice_.nwell_edge)} um", "NW.d and pSD.j below, NW.c and pSD.i above; "
                                                           "the height left is split by the template's P to N share"),
        ("NWell top", f"y = {fmt(slice_.nwell_top)} um", f"VDD line + {tie}/2 + NW.e"),
        ("pSD in logic cells", f"y = {fmt(slice_.nwell_edge)} to {fmt(slice_.psd_top)} um",
         f"NWell edge; VDD line - {tie}/2 - pSD.d1"),
        ("pSD band of the tap cell", f"y = -{fmt(slice_.tap_psd)} to {fmt(slice_.tap_psd)} um", f"{tie}/2 + pSD.c1"),
        (f"gate pitch at L = {fmt(length)} um", f"{fmt(slice_.contacted_pitch(length))} um contacted, "
                                                f"{fmt(slice_.uncontacted_pitch(length))} um uncontacted",
         "L + 2 Cnt.f + Cnt.a; L + Gat.b"),
        ("taps", f"`{slice_.tap_cell}` at most {fmt(slice_.tap_pitch)} um apart and at each row end; "
                 f"logic cells are tapless", f"worst reach to a tie {reach:.2f} um, within LU.a and LU.b"),
    ]

    lines = [f"<!-- {header} -->", "# The Axrail slice", "",
             f"Every Axrail cell sits on the site `{slice_.site}`. Rows are flipped about each rail, so the "
             "NWell, pSD and diffusion edges are the same in every cell, and a gate end or a tap tie in the "
             "neighbouring row can sit at the same x in every flip.", "",
             "The values below are computed from the slice template and the kit's rule values whenever the "
             "views are built, so they are written nowhere else.", "",
             "| item | value | from |", "|---|---|---|"]
    lines += [f"| {item} | {text} | {source} |" for item, text, source in rows]
    return "\n".join(lines) + "\n"
