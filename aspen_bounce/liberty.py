"""Liberty writer for the characterised sg13g2_io pads."""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

UNIT_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)

NUMBER_ATTRIBUTES = (
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
)

LEVEL_GROUPS = ("operating_conditions", "input_voltage", "output_voltage")

PG_PINS = (
    ("iovdd", "primary_power"),
    ("iovss", "primary_ground"),
    ("vdd", "primary_power"),
    ("vss", "primary_ground"),
)

TIME_PREFIXES = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
VOLTAGE_PREFIXES = {"mV": 1e-3, "V": 1.0}

TEMPLATE_VARIABLES = {
    "input_net_transition": "time",
    "input_transition_time": "time",
    "related_pin_transition": "time",
    "constrained_pin_transition": "time",
    "input_noise_width": "time",
    "input_noise_height": "voltage",
    "total_output_net_capacitance": "capacitance",
}

# Noise tables hold volts and the other tables of a timing group hold times
VOLTAGE_TABLE_PREFIXES = ("noise_immunity_", "propagated_noise_")

CELL_KEYS = {"cell", "corner", "area", "comment", "pins"}
PIN_KEYS = {
    "name", "direction", "is_pad", "function", "three_state", "voltage", "power", "ground",
    "capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance",
    "timing",
}
TIMING_KEYS = {"related_pin", "timing_sense", "timing_type", "template", "index_1", "index_2", "tables"}

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def number(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


# Header from the kit

def _plain(value, where: str):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, bool):
        raise ValueError(f"{where}: unexpected value {value!r}")
    if isinstance(value, (int, float)):
        return float(value)
    if isinstance(value, str):
        return value
    raise ValueError(f"{where}: unexpected value {value!r}")


def _plain_number(value, where: str) -> float:
    value = _plain(value, where)
    if not isinstance(value, float) or not math.isfinite(value):
        raise ValueError(f"{where}: expected a number, found {value!r}")
    return value


def _index_list(value, where: str) -> list[float]:
    if not isinstance(value, list) or len(value) != 1:
        raise ValueError(f"{where}: expected one quoted list, found {value!r}")
    text = _plain(value[0], where)
    try:
        return [float(item) for item in str(text).split(",")]
    except ValueError:
        raise ValueError(f"{where}: unparsed index {text!r}") from None


def _one(library, key: str, where: str):
    values = library.get_attributes(key)
    if len(values) != 1:
        raise ValueError(f"{where}: expected one {key}, found {len(values)}")
    return values[0]


def read_header(kit_lib: Path) -> dict:
    kit_lib = Path(kit_lib)
    where = str(kit_lib)
    try:
        library = parse_liberty(kit_lib.read_text())
    except LibertyParserError as error:
        raise ValueError(f"{where}: {error}") from None
    if library.group_name != "library":
        raise ValueError(f"{where}: top group is {library.group_name}, not library")
    header: dict = {}

    header["delay_model"] = _plain(_one(library, "delay_model", where), f"{where}: delay_model")
    for key in UNIT_ATTRIBUTES:
        header[key] = _plain(_one(library, key, where), f"{where}: {key}")
    load_unit = _one(library, "capacitive_load_unit", where)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise ValueError(f"{where}: capacitive_load_unit is {load_unit!r}")
    header["capacitive_load_unit"] = (
        _plain_number(load_unit[0], f"{where}: capacitive_load_unit"),
        str(_plain(load_unit[1], f"{where}: capacitive_load_unit")),
    )
    for key in NUMBER_ATTRIBUTES:
        header[key] = _plain_number(_one(library, key, where), f"{where}: {key}")

    header["voltage_map"] = []
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise ValueError(f"{where}: voltage_map entry {entry!r}")
        header["voltage_map"].append(
            (str(_plain(entry[0], f"{where}: voltage_map")),
             _plain_number(entry[1], f"{where}: voltage_map"))
        )
    if not header["voltage_map"]:
        raise ValueError(f"{where}: no voltage_map")

    for kind in LEVEL_GROUPS:
        header[kind] = {}
        for group in library.get_groups(kind):
            name = str(_plain(group.args[0], f"{where}: {kind}"))
            if group.groups:
                raise ValueError(f"{where}: {kind} ({name}) holds groups")
            header[kind][name] = {
                attribute.name: _plain_number(attribute.value, f"{where}: {kind} ({name}) {attribute.name}")
                for attribute in group.attributes
            }
        if not header[kind]:
            raise ValueError(f"{where}: no {kind} group")
    default_conditions = _plain(
        _one(library, "default_operating_conditions", where), f"{where}: default_operating_conditions"
    )
    if default_conditions not in header["operating_conditions"]:
        raise ValueError(f"{where}: default_operating_conditions {default_conditions} is not defined")
    header["default_operating_conditions"] = default_conditions

    header["lu_table_template"] = {}
    for group in library.get_groups("lu_table_template"):
        name = str(_plain(group.args[0], f"{where}: lu_table_template"))
        template = {}
        for attribute in group.attributes:
            field = f"{where}: lu_table_template ({name}) {attribute.name}"
            if attribute.name.startswith("variable_"):
                template[attribute.name] = str(_plain(attribute.value, field))
            elif attribute.name.startswith("index_"):
                template[attribute.name] = _index_list(attribute.value, field)
            else:
                raise ValueError(f"{field}: unexpected attribute")
        header["lu_table_template"][name] = template
    if not header["lu_table_template"]:
        raise ValueError(f"{where}: no lu_table_template")

    return header


# Unit conversion

def _scale(text: str, prefixes: dict, what: str) -> float:
    match = re.fullmatch(r"\s*([0-9]+(?:\.[0-9]*)?)\s*([A-Za-z]+)\s*", str(text))
    if not match or match.group(2) not in prefixes or float(match.group(1)) <= 0:
        raise ValueError(f"unknown {what} {text!r}")
    return float(match.group(1)) * prefixes[match.group(2)]


def library_value(value: float, quantity: str, header) -> float:
    if quantity == "time":
        scale = _scale(header["time_unit"], TIME_PREFIXES, "time_unit")
    elif quantity == "voltage":
        scale = _scale(header["voltage_unit"], VOLTAGE_PREFIXES, "voltage_unit")
    elif quantity == "capacitance":
        unit = header["capacitive_load_unit"]
        if (not isinstance(unit, (list, tuple)) or len(unit) != 2
                or str(unit[1]).lower() not in CAPACITANCE_UNITS
                or isinstance(unit[0], bool) or not isinstance(unit[0], (int, float)) or unit[0] <= 0):
            raise ValueError(f"unknown capacitive_load_unit {unit!r}")
        scale = float(unit[0]) * CAPACITANCE_UNITS[str(unit[1]).lower()]
    else:
        raise ValueError(f"unknown quantity {quantity!r}")
    return value / scale


# Library header

def _template_lines(kind: str, name: str, template: dict, indices_in_si: bool, header: dict) -> list[str]:
    lines = [f"  {kind} ({name}) {{"]
    variables = {}
    for key, value in template.items():
        if key == "group":
            continue
        if key.startswith("variable_"):
            if indices_in_si and value not in TEMPLATE_VARIABLES:
                raise ValueError(f"template {name}: unknown {key} {value!r}")
            variables[key.removeprefix("variable_")] = value
            lines.append(f"    {key} : {value};")
    for key, value in template.items():
        if key == "group" or key.startswith("variable_"):
            continue
        if not key.startswith("index_") or key.removeprefix("index_") not in variables:
            raise ValueError(f"template {name}: unexpected {key}")
        points = [_finite(point, f"template {name}", key) for point in value]
        if indices_in_si:
            quantity = TEMPLATE_VARIABLES[variables[key.removeprefix("index_")]]
            points = [library_value(point, quantity, header) for point in points]
        lines.append(f'    {key} ("{", ".join(number(point) for point in points)}");')
    lines.append("  }")
    return lines


def header_text(header: dict, name: str, date: str, templates: dict | None = None) -> str:
    """Library group without cells.

    Extra templates map a name to {"group": kind, "variable_N": ..., "index_N": [...]}
    with index values in SI units, as in the cell JSON.
    """
    match = re.fullmatch(r"aspen_bounce_([A-Za-z0-9_]+)", name)
    if not match:
        raise ValueError(f"library name {name!r} is not aspen_bounce_CORNER")
    corner = match.group(1)
    if not date or any(character in date for character in '"\\\n'):
        raise ValueError(f"date {date!r} can't be written")
    comment = (f"aspen-bounce characterisation of sg13g2_io pads, corner {corner}, "
               "ngspice on netlist/sg13g2_io.sp")

    lines = [f"library ({name}) {{"]
    lines.append(f'  comment : "{comment}";')
    lines.append(f'  date : "{date}";')
    lines.append(f"  delay_model : {header['delay_model']};")

    # units
    for key in UNIT_ATTRIBUTES:
        lines.append(f'  {key} : "{header[key]}";')
    multiplier, unit = header["capacitive_load_unit"]
    lines.append(f"  capacitive_load_unit ({number(multiplier)}, {unit});")

    # thresholds and nominal point
    for key in NUMBER_ATTRIBUTES:
        lines.append(f"  {key} : {number(header[key])};")

    # supplies and levels
    for supply, voltage in header["voltage_map"]:
        lines.append(f"  voltage_map ({supply}, {number(voltage)});")
    for kind in LEVEL_GROUPS:
        for group_name, attributes in header[kind].items():
            lines.append(f"  {kind} ({group_name}) {{")
            for key, value in attributes.items():
                lines.append(f"    {key} : {number(value)};")
            lines.append("  }")
    lines.append(f"  default_operating_conditions : {header['default_operating_conditions']};")

    # templates
    for template_name, template in header["lu_table_template"].items():
        lines += _template_lines("lu_table_template", template_name, template, False, header)
    for template_name, template in (templates or {}).items():
        if template_name in header["lu_table_template"]:
            raise ValueError(f"template {template_name} is already in the kit header")
        kind = template.get("group")
        if not isinstance(kind, str) or not kind.endswith("_template"):
            raise ValueError(f"template {template_name}: group kind {kind!r}")
        lines += _template_lines(kind, template_name, template, True, header)

    lines.append("}")
    return "\n".join(lines) + "\n"


# Cell group

def _require(record, key: str, where: str):
    if not isinstance(record, dict):
        raise ValueError(f"{where}: expected an object, found {type(record).__name__}")
    if record.get(key) is None:
        raise ValueError(f"{where}: missing field {key}")
    return record[key]


def _finite(value, where: str, field: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: {field} is not a number ({value!r})")
    if not math.isfinite(value):
        raise ValueError(f"{where}: {field} is not finite ({value!r})")
    return float(value)


def _name(value, where: str, field: str) -> str:
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise ValueError(f"{where}: {field} {value!r} is not a Liberty name")
    return value


def _text(value, where: str, field: str) -> str:
    if not isinstance(value, str) or not value or any(character in value for character in '"\\\n'):
        raise ValueError(f"{where}: {field} {value!r} can't be written")
    return value


def _unknown_keys(record: dict, known: set, where: str):
    extra = sorted(set(record) - known)
    if extra:
        raise ValueError(f"{where}: unknown field {', '.join(extra)}")


def _index_points(timing: dict, key: str, quantity: str, where: str, header: dict) -> list[str]:
    points = _require(timing, key, where)
    if not isinstance(points, list) or not points:
        raise ValueError(f"{where}: {key} is empty or not a list")
    values = [library_value(_finite(point, where, key), quantity, header) for point in points]
    written = [number(value) for value in values]
    if values[0] < 0:
        raise ValueError(f"{where}: {key} starts below zero")
    if any(float(later) <= float(earlier) for earlier, later in zip(written, written[1:])):
        raise ValueError(f"{where}: {key} is not strictly increasing once written ({', '.join(written)})")
    return written


def _table_lines(table: str, rows, template: str, index_1: list[str], index_2: list[str],
                 where: str, header: dict) -> list[str]:
    where = f"{where} {table}"
    if not isinstance(rows, list) or len(rows) != len(index_1):
        count = len(rows) if isinstance(rows, list) else "no"
        raise ValueError(f"{where}: {count} rows for {len(index_1)} index_1 points")
    quantity = "voltage" if table.startswith(VOLTAGE_TABLE_PREFIXES) else "time"
    written_rows = []
    for row_number, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != len(index_2):
            count = len(row) if isinstance(row, list) else "no"
            raise ValueError(f"{where}: row {row_number} has {count} values for {len(index_2)} index_2 points")
        values = [library_value(_finite(value, where, f"row {row_number}"), quantity, header) for value in row]
        written_rows.append(", ".join(number(value) for value in values))

    lines = [f"{table} ({template}) {{",
             f'  index_1 ("{", ".join(index_1)}");',
             f'  index_2 ("{", ".join(index_2)}");',
             "  values ( \\"]
    for row_number, row in enumerate(written_rows):
        end = ", \\" if row_number < len(written_rows) - 1 else " \\"
        lines.append(f'    "{row}"{end}')
    lines += ["  );", "}"]
    return lines


def _timing_tables(timing, pin_names: set, where: str, header: dict) -> tuple[tuple, dict]:
    _require(timing, "tables", where)
    _unknown_keys(timing, TIMING_KEYS, where)
    related = _name(_require(timing, "related_pin", where), where, "related_pin")
    if related not in pin_names:
        raise ValueError(f"{where}: related_pin {related} is not a pin of the cell")
    where = f"{where} from {related}"
    arc = (related,) + tuple(
        None if timing.get(key) is None else _name(timing[key], where, key)
        for key in ("timing_sense", "timing_type")
    )
    template = _name(_require(timing, "template", where), where, "template")
    index_1 = _index_points(timing, "index_1", "time", where, header)
    index_2 = _index_points(timing, "index_2", "capacitance", where, header)
    tables = timing["tables"]
    if not isinstance(tables, dict) or not tables:
        raise ValueError(f"{where}: tables is empty or not an object")
    written = {}
    for table, rows in tables.items():
        _name(table, where, "table name")
        written[table] = _table_lines(table, rows, template, index_1, index_2, where, header)
    return arc, written


def _timing_lines(timings, pin_names: set, where: str, header: dict) -> list[str]:
    if not isinstance(timings, list):
        raise ValueError(f"{where}: timing is not a list")

    # Entries of one arc share a timing group, so noise tables can bring their own
    # template and index. OpenSTA warns on a timing group without delay tables.
    arcs: dict[tuple, dict] = {}
    for position, timing in enumerate(timings):
        arc, tables = _timing_tables(timing, pin_names, f"{where} timing {position}", header)
        known = arcs.setdefault(arc, {})
        for table, lines in tables.items():
            if table in known:
                raise ValueError(f"{where} timing {position} from {arc[0]}: second {table} for the same arc")
            known[table] = lines

    lines = []
    for (related, sense, kind), tables in arcs.items():
        lines += ["timing () {", f'  related_pin : "{related}";']
        if sense is not None:
            lines.append(f"  timing_sense : {sense};")
        if kind is not None:
            lines.append(f"  timing_type : {kind};")
        for table_lines in tables.values():
            lines += ["  " + line for line in table_lines]
        lines.append("}")
    return lines


def _pin_lines(pin, pin_names: set, where: str, header: dict) -> list[str]:
    name = _name(_require(pin, "name", where), where, "name")
    where = f"{where} pin {name}"
    _unknown_keys(pin, PIN_KEYS, where)
    direction = _require(pin, "direction", where)
    if direction not in ("input", "output", "inout"):
        raise ValueError(f"{where}: direction {direction!r}")
    power = _require(pin, "power", where)
    ground = _require(pin, "ground", where)
    supplies = {supply for supply, _ in PG_PINS}
    for field, supply in (("power", power), ("ground", ground)):
        if supply not in supplies:
            raise ValueError(f"{where}: {field} {supply!r} is not one of {', '.join(sorted(supplies))}")

    lines = [f"pin ({name}) {{", f"  direction : {direction};"]
    is_pad = pin.get("is_pad")
    if is_pad is not None and not isinstance(is_pad, bool):
        raise ValueError(f"{where}: is_pad {is_pad!r} is not true or false")
    if is_pad:
        lines.append("  is_pad : true;")
    for key in ("function", "three_state"):
        if pin.get(key) is not None:
            lines.append(f'  {key} : "{_text(pin[key], where, key)}";')

    voltage = pin.get("voltage")
    if voltage is not None:
        kinds = {"input": ["input_voltage"], "output": ["output_voltage"],
                 "inout": ["input_voltage", "output_voltage"]}[direction]
        for kind in kinds:
            if voltage not in header[kind]:
                raise ValueError(f"{where}: voltage {voltage!r} has no {kind} group in the header")
            lines.append(f"  {kind} : {voltage};")
    lines.append(f"  related_power_pin : {power};")
    lines.append(f"  related_ground_pin : {ground};")

    for key, quantity in (("max_transition", "time"), ("max_capacitance", "capacitance"),
                          ("capacitance", "capacitance"), ("rise_capacitance", "capacitance"),
                          ("fall_capacitance", "capacitance")):
        if pin.get(key) is not None:
            value = library_value(_finite(pin[key], where, key), quantity, header)
            lines.append(f"  {key} : {number(value)};")

    if pin.get("timing") is not None:
        lines += ["  " + line for line in _timing_lines(pin["timing"], pin_names, where, header)]
    lines.append("}")
    return lines


def cell_text(cell: dict, header: dict) -> str:
    name = _name(_require(cell, "cell", "cell JSON"), "cell JSON", "cell")
    where = f"cell {name}"
    _unknown_keys(cell, CELL_KEYS, where)
    area = _finite(_require(cell, "area", where), where, "area")
    pins = _require(cell, "pins", where)
    if not isinstance(pins, list) or not pins:
        raise ValueError(f"{where}: pins is empty or not a list")
    pin_names = set()
    for position, pin in enumerate(pins):
        pin_name = _require(pin, "name", f"{where} pin {position}")
        if pin_name in pin_names:
            raise ValueError(f"{where} pin {pin_name}: name appears twice")
        pin_names.add(pin_name)

    lines = [f"cell ({name}) {{"]
    comments = cell.get("comment") or []
    if isinstance(comments, str):
        comments = [comments]
    for comment in comments:
        if not isinstance(comment, str) or "*/" in comment or "\n" in comment:
            raise ValueError(f"{where}: comment {comment!r} can't be written")
        lines.append(f"  /* {comment} */")
    lines += ["  pad_cell : true;", f"  area : {number(area)};", "  dont_touch : true;", "  dont_use : true;"]
    for supply, kind in PG_PINS:
        lines += [f"  pg_pin ({supply}) {{", f"    pg_type : {kind};",
                  f'    voltage_name : "{supply}";', "  }"]
    for pin in pins:
        lines += ["  " + line for line in _pin_lines(pin, pin_names, where, header)]
    lines.append("}")
    return "\n".join(lines) + "\n"


# Library assembly

def merge(header_text: str, cell_texts: list[str]) -> str:
    body = header_text.rstrip()
    if not re.match(r"\s*library\s*\(", body) or not body.endswith("}"):
        raise ValueError("header is not a library group")
    if not cell_texts:
        raise ValueError("no cells to merge")
    names = set()
    groups = []
    for text in cell_texts:
        match = re.match(r"\s*cell\s*\(\s*([^)\s]+)\s*\)\s*\{", text)
        if not match or not text.rstrip().endswith("}"):
            raise ValueError(f"not a cell group: {text[:60]!r}")
        if match.group(1) in names:
            raise ValueError(f"cell {match.group(1)} appears twice")
        names.add(match.group(1))
        groups.append("\n".join("  " + line if line else line for line in text.strip().splitlines()))
    return body[:-1].rstrip() + "\n" + "\n".join(groups) + "\n}\n"


# Command line

def _write(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aspen_bounce.liberty",
                                     description="Write the aspen-bounce Liberty header, cells and library.")
    commands = parser.add_subparsers(dest="command", required=True)

    header_command = commands.add_parser("header", help="library header from the kit Liberty of the corner")
    header_command.add_argument("--kit-lib", type=Path, required=True)
    header_command.add_argument("--name", required=True, help="aspen_bounce_CORNER")
    header_command.add_argument("--date", required=True, help="YYYY-MM-DD")
    header_command.add_argument("--templates", type=Path, help="JSON file of extra template groups")
    header_command.add_argument("--out", type=Path, required=True)

    cell_command = commands.add_parser("cell", help="cell group from a characterised cell JSON")
    cell_command.add_argument("--kit-lib", type=Path, required=True)
    cell_command.add_argument("cell_json", type=Path)
    cell_command.add_argument("--out", type=Path, required=True)

    merge_command = commands.add_parser("merge", help="header and cell groups into one library")
    merge_command.add_argument("--header", type=Path, required=True)
    merge_command.add_argument("--out", type=Path, required=True)
    merge_command.add_argument("cells", type=Path, nargs="+")

    args = parser.parse_args(argv)
    try:
        if args.command == "header":
            templates = json.loads(args.templates.read_text()) if args.templates else None
            text = header_text(read_header(args.kit_lib), args.name, args.date, templates)
        elif args.command == "cell":
            text = cell_text(json.loads(args.cell_json.read_text()), read_header(args.kit_lib))
        else:
            text = merge(args.header.read_text(), [path.read_text() for path in args.cells])
    except (ValueError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    _write(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
