import argparse
import json
import re
import sys
from pathlib import Path

from axrail import ROOT
from axrail.layout import netlist
from axrail.models import characterise



class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, index_1, index_2, values, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({row(index_1)});",
             f"{pad}  index_2 ({row(index_2)});",
             f"{pad}  values ( \\"]
    lines += [f"{pad}    {row(values_row)}{', ' if k < len(values) - 1 else ''}\\" for k, values_row in enumerate(values)]
    lines[-1] = lines[-1].rstrip("\\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def scalar(name, value, indent):
    pad = " " * indent
    return [f"{pad}{name} (scalar) {{", f'{pad}  values ("{number(value)}");', f"{pad}}}"]


def cell_area(name, lef_folder):
    path = Path(lef_folder) / f"{name}.lef"
    if not path.is_file():
        raise LibertyError(f"{path}: missing, it gives the area")
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text())
    if not match:
        raise LibertyError(f"{path}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


def template(data):
    return f"delay_template_{len(data['index_1'])}x{len(data['index_2'])}"


def header(library, corner, data, lines):
    thresholds = data["thresholds"]
    lines += [f"library ({library}) {{",
              "  delay_model : table_lookup;",
              "  time_unit : \"1ns\";",
              "  voltage_unit : \"1V\";",
              "  current_unit : \"1uA\";",
              "  leakage_power_unit : \"1pW\";",
              "  pulling_resistance_unit : \"1kohm\";",
              "  capacitive_load_unit (1, pf);",
              "  nom_process : 1;",
              f"  nom_voltage : {number(corner['vdd'])};",
              f"  nom_temperature : {number(corner['temp'])};",
              f"  voltage_map (VDD, {number(corner['vdd'])});",
              "  voltage_map (VSS, 0);",
              f"  default_operating_conditions : {corner['name']};",
              f"  operating_conditions ({corner['name']}) {{",
              "    process : 1;",
              f"    voltage : {number(corner['vdd'])};",
              f"    temperature : {number(corner['temp'])};",
              "  }"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {number(thresholds['delay'] * 100)};",
                  f"  output_threshold_pct_{edge} : {number(thresholds['delay'] * 100)};",
                  f"  slew_lower_threshold_pct_{edge} : {number(thresholds['slew_low'] * 100)};",
                  f"  slew_upper_threshold_pct_{edge} : {number(thresholds['slew_high'] * 100)};"]
    lines += ["  slew_derate_from_library : 1;",
              f"  default_max_transition : {number(max(data['index_1']))};",
              "  default_input_pin_cap : 0;",
              "  default_output_pin_cap : 0;",
              "  default_inout_pin_cap : 0;",
              "  default_fanout_load : 1;",
              "  default_leakage_power_density : 0;",
              "  default_cell_leakage_power : 0;",
              f"  lu_table_template ({template(data)}) {{",
              "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({row(data['index_1'])});",
              f"    index_2 ({row(data['index_2'])});",
              "  }"]


def cell_group(circuit, data, area, dont_use=False):
    leakage = data["leakage"]
    lines = [f"  cell ({circuit.name}) {{",
             f"    area : {number(area)};"]
    if dont_use:
        lines.append("    dont_use : true;")
    lines.append(f"    cell_leakage_power : {number(sum(value for _, value in leakage) / len(leakage))};")
    for when, value in leakage:
        condition = [f'      when : "{when}";'] if when else []
        lines += ["    leakage_power () {"] + condition + [f"      value : {number(value)};", "    }"]
    lines += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]

    for port in circuit.ports:
        direction = circuit.directions[port]
        if port in ("VDD", "VSS"):
            continue
        lines += [f"    pin ({port}) {{", f"      direction : {direction.lower()};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if port in data["capacitance"]:
            capacitance = data["capacitance"][port]
            lines += [f"      capacitance : {number(max(capacitance.values()))};",
                      f"      rise_capacitance : {number(capacitance['rise'])};",
                      f"      fall_capacitance : {number(capacitance['fall'])};"]
        if direction == "OUTPUT":
            lines += [f'      function : "{circuit.functions[port]}";',
                      f"      max_capacitance : {number(max(data['index_2']))};"]
            if port in circuit.three_state:
                lines.append(f'      three_state : "{circuit.three_state[port]}";')
            arcs = [arc for arc in data["arcs"] if arc["pin"] == port]
            for arc in arcs:
                lines += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                          f"        timing_sense : {arc['sense']};", f"        timing_type : {arc['kind']};"]
                if arc["when"]:
                    lines += [f'        when : "{arc["when"]}";', f'        sdf_cond : "{arc["when"]}";']
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    if name in arc["tables"]:
                        index_2 = arc.get("index_2", {}).get(name, data["index_2"])
                        lines += table(name, template(data), data["index_1"], index_2, arc["tables"][name], 8)
                lines.append("      }")
            for arc in arcs:
                if not arc["energy"]:
                    continue
                lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
                if arc["when"]:
                    lines.append(f'        when : "{arc["when"]}";')
                for edge in ("rise", "fall"):
                    if edge in arc["energy"]:
                        lines += scalar(f"{edge}_power", arc["energy"][edge], 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def render(circuit, data, area, generator):
    lines = [f"/* {generator} */"]
    header(f"{circuit.name}_{data['corner']['name']}", data["corner"], data, lines)
    lines += cell_group(circuit, data, area)
    lines.append("}")
    return "\n".join(lines) + "\n"


def render_library(library, members, generator):
    """One library of every cell at a corner, for tools that read a whole library (ABC, OpenROAD).

    A dual-rail cell only works under its precharge protocol, so it is dont_use: a mapper must never
    pick it for ordinary logic."""
    if not members:
        raise LibertyError(f"{library}: no cells")
    first = members[0][1]
    for circuit, data, _ in members[1:]:
        for key in ("corner", "thresholds", "index_1", "index_2"):
            if data[key] != first[key]:
                raise LibertyError(f"{circuit.name}: its {key} differs from {members[0][0].name}'s")
    lines = [f"/* {generator} */"]
    header(library, first["corner"], first, lines)
    for circuit, data, area in sorted(members, key=lambda member: member[0].name):
        lines += cell_group(circuit, data, area, dont_use=bool(circuit.pairs))
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m axrail.models.liberty")
    parser.add_argument("out", type=Path, help="folder that receives CORNER/CELL.lib and axrail_CORNER.lib")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--char", type=Path, default=Path("build/char"), help="characterisation results")
    parser.add_argument("--lef", type=Path, default=ROOT / "views" / "lef")
    args = parser.parse_args(argv)

    failed = 0
    corners = {}
    for name in args.cells:
        for corner in [corner.name for corner in characterise.corners()]:
            path = args.char / corner / f"{name}.json"
            target = args.out / corner / f"{name}.lib"
            target.unlink(missing_ok=True)
            if not path.is_file():
                print(f"axrail.models.liberty: {name}: no characterisation at {corner} ({path})", file=sys.stderr)
                failed += 1
                continue
            try:
                circuit = netlist.read_cell(ROOT / "cells", name)
                data = json.loads(path.read_text())
                area = cell_area(name, args.lef)
                generator = (f"Generated by axrail.models.liberty from the ngspice runs of axrail.models.characterise on the "
                             f"netlist that signoff extract wrote for {name}, at {corner}; do not edit.")
                text = render(circuit, data, area, generator)
            except (LibertyError, netlist.NetlistError, KeyError, ValueError) as error:
                print(f"axrail.models.liberty: {name} at {corner}: {error}", file=sys.stderr)
                failed += 1
                continue
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(text)
            corners.setdefault(corner, []).append((circuit, data, area))

    # The whole library at each corner, written only when every cell made it
    for corner, members in sorted(corners.items()):
        target = args.out / f"axrail_{corner}.lib"
        target.unlink(missing_ok=True)
        if failed:
            continue
        generator = (f"Generated by axrail.models.liberty from the ngspice runs of axrail.models.characterise on the netlists "
                     f"that signoff extract wrote, every cell at {corner}; do not edit.")
        try:
            target.write_text(render_library(f"axrail_{corner}", members, generator))
        except (LibertyError, KeyError) as error:
            print(f"axrail.models.liberty: axrail_{corner}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
