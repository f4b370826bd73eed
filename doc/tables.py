# Result tables of the documents

import csv
import json
import os
import re
import sys
from decimal import Decimal, InvalidOperation, ROUND_HALF_UP

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow_cold", "fast_hot")
HEADER = ["row", "where", "value", "unit", "netlist"]
SHOWN_UNITS = {"uV": "µV", "deg": "°", "ohm": "Ω"}
JOINED_UNITS = {"%", "°"}
FLOOR = "quantisation floor"

# Stands for the run's name while a table is compared with its committed copy
PLACEHOLDER = "\x00run\x00"

ROW_TEXT = re.compile(r"(?P<figure>\S+)(?: (?P<unit>\S+))? \((?P<kind>at least|at most) "
                      r"(?P<limit>[-+0-9.eE]+)\) at (?P<where>.+?)(?:; (?P<count>\d+) values from .+)?")
STRETCH_NOTE = re.compile(r"stretch row (\w+), [^:]+: (.+)")
FAULT_TEXT = re.compile(r"caught by (?P<check>\w+):(?P<target>[^:]+): (?P<rest>.+)")
LOG_LINE = re.compile(r"(\w+) = (.*)")

# Words for the bench settings in a row's where, as prefix and unit
SETTINGS = {
    "temp": ("", "°C"),
    "lo_dbm": ("LO ", "dBm"),
    "iref_pause_ns": ("IREF away for ", "ns"),
    "iref_delay_ns": ("IREF ", "ns late"),
    "iref_ua": ("IREF at ", "µA"),
}


class TableError(Exception):
    pass


def number(text, origin):
    try:
        value = Decimal(text.strip())
    except InvalidOperation:
        raise TableError(f"{origin}: '{text}' is not a number")
    if not value.is_finite():
        raise TableError(f"{origin}: '{text}' is not a number")
    return value


def digits(value, places, sign=False):
    rounded = Decimal(value).quantize(Decimal(1).scaleb(-places), rounding=ROUND_HALF_UP)
    if rounded == 0:
        rounded = abs(rounded)
    text = f"{rounded:f}"
    return "+" + text if sign and rounded > 0 else text


def shown_unit(unit):
    return SHOWN_UNITS.get(unit, unit)


def quantity(value, unit, places, sign=None):
    text = digits(value, places, unit == "dBm" if sign is None else sign)
    unit = shown_unit(unit)
    if not unit:
        return text
    return text + unit if unit in JOINED_UNITS else f"{text} {unit}"


class Point:
    def __init__(self, corner, settings, note, value):
        self.corner = corner
        self.settings = settings
        self.note = note
        self.value = value


def parse_where(text, origin):
    match = re.fullmatch(r"([a-z][a-z0-9_]*)(?:, (.+)|((?: [a-z_]+=[^ =]+)*))", text)
    if not match:
        raise TableError(f"{origin}: where '{text}' cannot be read")
    settings = dict(item.split("=", 1) for item in (match.group(3) or "").split())
    return match.group(1), settings, match.group(2) or ""


def read_values(path):
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing")
    points, units = {}, {}
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0] != HEADER:
        raise TableError(f"{path}: header is not {','.join(HEADER)}")
    for line, record in enumerate(records[1:], start=2):
        origin = f"{path} line {line}"
        if len(record) != len(HEADER):
            raise TableError(f"{origin}: {len(record)} fields, expected {len(HEADER)}")
        row, where, text, unit, _ = record
        corner, settings, note = parse_where(where, origin)
        point = Point(corner, settings, note, number(text, f"{origin}, row {row}"))
        points.setdefault(row, []).append(point)
        if units.setdefault(row, unit) != unit:
            raise TableError(f"{origin}: row {row} in {unit} after {units[row]}")
    print(f"tables: read {path}")
    return points, units


def read_json(path):
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing")
    try:
        with open(path) as handle:
            return json.load(handle)
    except ValueError as error:
        raise TableError(f"{path} cannot be parsed: {error}")


class Row:
    def __init__(self, name, text, stretch, figure, points, unit, origin):
        match = ROW_TEXT.fullmatch(text)
        if not match:
            raise TableError(f"{origin}: text of row {name} cannot be read: '{text}'")
        self.name = name
        self.kind = "min" if match.group("kind") == "at least" else "max"
        self.limit_text = match.group("limit")
        self.limit = number(self.limit_text, f"{origin}, limit of row {name}")
        self.count = int(match.group("count")) if match.group("count") else None
        self.stretch = stretch
        self.figure = figure
        self.points = points
        self.unit = unit

    def worst_of(self, points):
        pick = min if self.kind == "min" else max
        return pick(point.value for point in points)

    def missed(self, value):
        return value < self.limit if self.kind == "min" else value > self.limit

    def limit_quantity(self):
        text = self.limit_text
        if self.unit == "dBm" and not text.startswith(("-", "+")):
            text = "+" + text
        unit = shown_unit(self.unit)
        if not unit:
            return text
        return text + unit if unit in JOINED_UNITS else f"{text} {unit}"

    def limit_phrase(self):
        return ("at least " if self.kind == "min" else "at most ") + self.limit_quantity()

    def varying(self, points):
        keys = []
        for point in points:
            for key in point.settings:
                if key not in keys and len({other.settings.get(key) for other in points}) > 1:
                    keys.append(key)
        return keys


class Worst:
    def __init__(self, row, points):
        self.row = row
        self.value = row.worst_of(points)
        self.at = [point for point in points if point.value == self.value]
        self.among = points

    def missed(self):
        return self.row.missed(self.value)

    def shown(self, places, sign=None):
        text = quantity(self.value, self.row.unit, places, sign)
        return text + ", missed" if self.missed() else text

    def where(self):
        return describe(self.at, self.row.varying(self.among))


def describe(points, keys):
    corners = [corner for corner in CORNERS if any(point.corner == corner for point in points)]
    corners += sorted({point.corner for point in points} - set(CORNERS))
    parts, alike = [" and ".join(corners)], []
    for key in keys:
        found = []
        for point in points:
            if key in point.settings and point.settings[key] not in found:
                found.append(point.settings[key])
        prefix, unit = SETTINGS.get(key, (key + " ", ""))
        if key == "lo_dbm":
            found = [value if value.startswith("-") or value == "0" else "+" + value for value in found]
        text = f"{prefix}{' and '.join(found)} {unit}".rstrip()
        if len(found) > 1:
            alike.append(text + " alike")
        elif found:
            parts.append(text)
    notes = []
    for point in points:
        if point.note and point.note not in notes:
            notes.append(point.note)
    return ", ".join(parts + alike + notes)


class Config:
    def __init__(self, folder):
        self.name = os.path.basename(os.path.normpath(folder))
        self.values_path = os.path.join(folder, "spec", "values.csv")
        self.report_path = os.path.join(folder, "report.json")
        self.points, self.units = read_values(self.values_path)
        report = read_json(self.report_path)
        try:
            self.verdict = report["verdict"]
            spec = report["checks"]["spec"]
            self.texts = {item["name"]: (item["text"], False) for item in spec["items"]}
            for note in spec.get("notes", []):
                match = STRETCH_NOTE.fullmatch(note)
                if match:
                    self.texts[match.group(1)] = (match.group(2), True)
            self.faults = [(item["name"], item["status"], item["text"])
                           for item in report["checks"]["faults"]["items"]]
            self.figures = report["figures"]
        except (KeyError, TypeError) as error:
            raise TableError(f"{self.report_path} lacks {error}")
        print(f"tables: read {self.report_path}")
        self.rows = {}

    def row(self, name):
        if name in self.rows:
            return self.rows[name]
        if name not in self.points:
            raise TableError(f"{self.values_path}: no row {name}")
        if name not in self.texts:
            raise TableError(f"{self.report_path}: no row {name}")
        if "spec." + name not in self.figures:
            raise TableError(f"{self.report_path}: no figure spec.{name}")
        text, stretch = self.texts[name]
        points = self.points[name]
        row = Row(name, text, stretch, self.figures["spec." + name], points, self.units[name],
                  self.report_path)

        # Hold the folder to the report's count of values and every corner
        if row.count is None and len(points) != 1:
            raise TableError(f"{self.values_path}: row {name} has {len(points)} values, "
                             f"{self.report_path} gives one")
        if row.count is not None:
            for corner in CORNERS:
                if not any(point.corner == corner for point in points):
                    raise TableError(f"{self.values_path}: row {name} has no value at {corner}")
            if len(points) != row.count:
                raise TableError(f"{self.values_path}: row {name} has {len(points)} values, "
                                 f"{self.report_path} counts {row.count}")

        # Cross-check the worst with the figure that signoff judged
        worst = float(row.worst_of(points))
        try:
            figure = float(row.figure)
        except (TypeError, ValueError):
            raise TableError(f"{self.report_path}: figure spec.{name} is not a number")
        if abs(worst - figure) > 1e-9 * max(1.0, abs(figure)):
            raise TableError(f"row {name}: the worst of {self.values_path} is {worst}, "
                             f"{self.report_path} judged {figure}")
        self.rows[name] = row
        return row

    def worst(self, name, corners=None, **settings):
        row = self.row(name)
        points = [point for point in row.points
                  if (corners is None or point.corner in corners)
                  and all(point.settings.get(key) == str(value) for key, value in settings.items())]
        condition = " ".join(f"{key}={value}" for key, value in settings.items())
        for corner in corners or []:
            if not any(point.corner == corner for point in points):
                raise TableError(f"{self.values_path}: row {name} has no value at {corner} {condition}".rstrip())
        if not points:
            raise TableError(f"{self.values_path}: row {name} has no value at {condition}")
        return Worst(row, points)

    def extremes(self, name):
        row = self.row(name)
        least = min(point.value for point in row.points)
        greatest = max(point.value for point in row.points)
        return ((least, [point for point in row.points if point.value == least]),
                (greatest, [point for point in row.points if point.value == greatest]))

    def at(self, name, corner):
        points = [point for point in self.row(name).points if point.corner == corner]
        if not points:
            raise TableError(f"{self.values_path}: row {name} has no value at {corner}")
        if len(points) > 1:
            raise TableError(f"{self.values_path}: row {name} has {len(points)} values at {corner}")
        return points[0].value


class Run:
    def __init__(self, folder):
        if not os.path.isdir(folder):
            raise TableError(f"{folder} is missing")
        self.folder = folder
        self.configs = {}
        self.logs = {}

    def config(self, name):
        if name not in self.configs:
            self.configs[name] = Config(os.path.join(self.folder, name))
        return self.configs[name]

    def log(self, corner, name):
        path = os.path.join(self.folder, "mixer", "spec", "model", corner, "command.log")
        if path not in self.logs:
            if not os.path.isfile(path):
                raise TableError(f"{path} is missing")
            figures = {}
            with open(path) as handle:
                for line, text in enumerate(handle, start=1):
                    match = LOG_LINE.fullmatch(text.strip())
                    if match:
                        figures[match.group(1)] = number(match.group(2), f"{path} line {line}, {match.group(1)}")
            self.logs[path] = figures
            print(f"tables: read {path}")
        if name not in self.logs[path]:
            raise TableError(f"{path}: no figure {name}")
        return self.logs[path][name]


# Rendering

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def rst_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lead = "   * -" if index == 0 else "     -"
            lines.append(f"{lead} {cell}" if cell else lead)
    return lines


def markers(style, table):
    if style == "md":
        return (f"<!-- begin {table}: generated by doc/tables.py from a sign-off run, do not edit by hand -->",
                f"<!-- end {table} -->")
    return (f".. begin {table}: generated by doc/tables.py from a sign-off run, do not edit by hand",
            f".. end {table}")


def block(style, table, lines):
    begin, end = markers(style, table)
    return [begin, ""] + lines + ["", end]


# README tables

MAIN_ROWS = [
    ("Conversion gain, -40 dBm", "conversion_gain", 2, "extracted core"),
    ("Conversion gain, -20 dBm per tone (function)", "function", 2, "extracted core"),
    ("Single-ended IIP2, no mismatch", "iip2_single_ended", 1, "extracted core"),
    ("IIP3", "iip3", 1, "extracted core"),
    ("Peak npn13G2 VCE, -20 dBm per tone", "vce_peak", 3, "extracted core"),
    ("Trim step", "trim_step", 4, "extracted core"),
    ("Trim range above balance (code 63)", "trim_range_up", 3, "extracted core"),
    ("Trim range below balance (code 0)", "trim_range_down", 3, "extracted core"),
    ("Supply current", "supply_current", 2, "extracted core"),
    ("IIP2 after trim, 5th percentile of 200 samples, code chosen at tt and held", "iip2_trimmed", 1, "model"),
    ("Model gain against the transistors", "model_agreement", 3, "model against extracted core"),
    ("Output offset sigma before trim", "offset_sigma", 2, "extracted core"),
    ("DSB noise figure, an estimate from .noise", "noise_figure", 1, "extracted core"),
]

OWN_ROWS = [
    ("Largest sg13_lv terminal-pair voltage, supply ramped from 0 V, LO at -3 and +3 dBm, -40 and 125 °C",
     "lv_pair_lo_range", {}, 3),
    ("The same with IREF absent", "lv_pair_bias_off", {}, 3),
    ("The same with IREF 300 ns after the supply", "lv_pair_late_reference", {}, 3),
    ("The same with IREF away for 30 or 400 ns, supply up", "lv_pair_reference_pause", {}, 3),
    ("The same with -20 dBm per tone", "lv_pair_twotone", {}, 3),
    ("Largest npn13G2 VCE while the device carries over 10 µA an instance, supply ramped from 0 V, "
     "LO at +3 dBm, -40 and 125 °C", "quad_vce_power_up", {}, 3),
    ("The same with IREF 300 ns after the supply", "quad_vce_late_reference", {}, 3),
    ("The same with IREF away for 400 ns, supply up", "quad_vce_reference_pause", {"iref_pause_ns": 400}, 3),
    ("The same with IREF away for 30 ns, supply up", "quad_vce_reference_pause", {"iref_pause_ns": 30}, 3),
    ("LO amplitude at the quad bases, -3 dBm of LO against 0 dBm", "lo_limiting_low", {}, 3),
    ("LO amplitude at the quad bases, +3 dBm of LO against 0 dBm", "lo_limiting_high", {}, 3),
    ("Trim step at -40 and 125 °C", "trim_step_temperature", {}, 4),
    ("Trim reach: half the change of the differential IM2 from code 0 to code 63, no mismatch, "
     "transistors (`benches/twotone_pair.sp`)", "trim_reach", {}, 3),
    ("Model's half span of the trim against the transistors'", "trim_vector_magnitude", {}, 2),
    ("Improvement of the 5th-percentile IIP2 by the trim, model, code chosen and held at tt",
     "trim_improvement_tt", {}, 1),
    ("The same with the code held at every corner, also a goal", "trim_improvement", {}, 2),
    ("Sigma of a switching pair's VBE offset, 40 mismatch copies of the extracted core in the model bench's "
     "block runs (sigmas only)", "switch_offset_sigma", {}, 3),
    ("The same referred to an LO amplitude of 0.40 V, LO at -3 dBm", "switch_offset_sigma_low_lo", {}, 3),
]

# Planted faults by configuration, with the places of the reading
FAULTS = {
    ("mixer", "quad_units_lumped"): 2,
    ("mixer", "tails_on_reference"): 3,
    ("mixer_core", "trim_bits_exchanged"): 4,
    ("mixer_core", "quad_base_crossed"): None,
}

# Names of signoff's checks in a reading
CHECKS = {"lvs": "LVS", "drc": "DRC"}


def stretch_label(label, row):
    return label + " (stretch)" if row.stretch else label


def also_at_tt(mixer, name, settings, places):
    worst = mixer.worst(name, corners=["tt"], **settings)
    return f" ({worst.shown(places)}, at tt)"


def readme_rows(run, name):
    mixer, core = run.config("mixer"), run.config("mixer_core")
    rows = []
    for label, row_name, places, view in MAIN_ROWS:
        worst = mixer.worst(row_name)
        if row_name == "trim_step":
            own = core.worst(row_name).shown(places)
            view += ", the same in the core's own configuration" if own == worst.shown(places) \
                else f", {own} in the core's own configuration"
        rows.append([stretch_label(label, worst.row), worst.row.limit_phrase(), worst.shown(places),
                     worst.where(), view])
    caption = (f"The specification's rows in {name}, where signoff's verdict was {mixer.verdict} "
               f"for mixer and {core.verdict} for mixer_core:")
    return [caption, ""] + markdown_table(["Row", "Limit", "Worst", "Corner", "View"], rows)


def readme_own_rows(run, name):
    mixer = run.config("mixer")
    rows = []
    for label, row_name, settings, places in OWN_ROWS:
        worst = mixer.worst(row_name, **settings)
        shown = worst.shown(places)
        if settings and worst.missed():
            shown += also_at_tt(mixer, row_name, settings, places)
        rows.append([stretch_label(label, worst.row), worst.row.limit_phrase(), shown, worst.where()])
    caption = f"The project's own rows in {name}, on the extracted core unless the row names the model:"
    return [caption, ""] + markdown_table(["Own row", "Limit", "Worst", "Where"], rows)


def readme_faults(run, name):
    rows = []
    listed = set()
    for config_name in ("mixer", "mixer_core"):
        config = run.config(config_name)
        for fault, status, text in config.faults:
            if (config_name, fault) not in FAULTS:
                raise TableError(f"{config.report_path}: fault {fault} has no place in the faults table")
            listed.add((config_name, fault))
            rows.append([f"`{fault}`", config_name] + fault_reading(config, fault, status, text,
                                                                    FAULTS[(config_name, fault)]))
    for config_name, fault in FAULTS:
        if (config_name, fault) not in listed:
            raise TableError(f"{run.config(config_name).report_path}: no fault {fault}")
    caption = f"The planted faults (tests/faults/) in {name}:"
    return [caption, ""] + markdown_table(["Fault", "Configuration", "Caught by", "Reading"], rows)


def fault_reading(config, fault, status, text, places):
    match = FAULT_TEXT.fullmatch(text)
    if status != "pass" or not match:
        return ["not caught", text]
    check, target, rest = match.group("check", "target", "rest")
    if check != "spec":
        return [f"{CHECKS.get(check, check)} of {target}", rest.split(";")[0]]
    row = config.row(target)
    reading = ROW_TEXT.fullmatch(rest)
    if not reading or places is None:
        raise TableError(f"{config.report_path}: reading of fault {fault} cannot be read: '{rest}'")
    value = number(reading.group("figure"), f"{config.report_path}, fault {fault}")
    where = parse_where(reading.group("where"), f"{config.report_path}, fault {fault}")
    point = Point(*where, value)
    return [f"row {target}", quantity(value, row.unit, places) + " at " + describe([point], row.varying(row.points))]


def pair(first, second, places, unit):
    return f"{digits(first, places, unit == 'dBm')}, {quantity(second, unit, places)}"


def readme_model(run, name):
    mixer = run.config("mixer")
    rows = [
        ["IIP2 after trim, 5th percentile"] + [
            trimmed(corner, quantity(mixer.at("iip2_trimmed", corner), "dBm", 1)) for corner in CORNERS],
        ["IIP2 with every code at 32, 5th percentile"] + [
            quantity(run.log(corner, "iip2_untrimmed_p5_dbm"), "dBm", 1) for corner in CORNERS],
        ["Improvement by the trim"] + [
            quantity(mixer.at("trim_improvement", corner), "dB", 1) for corner in CORNERS],
        ["Model gain, transistor gain (-20 dBm per tone)"] + [
            pair(run.log(corner, "cg_model_db"), run.log(corner, "cg_transistor_db"), 2, "dB")
            for corner in CORNERS],
        ["Half span of the trim, model and transistors"] + [
            pair(run.log(corner, "model_span_uv"), mixer.at("trim_reach", corner), 3, "uV")
            for corner in CORNERS],
        ["Sigma of a pair's VBE offset, of the load ratio, of the transconductance ratio"] + [
            sigmas(run, corner) for corner in CORNERS],
    ]
    caption = f"The model bench's figures in {name}, with every parameter measured on the extracted core:"
    return [caption, ""] + markdown_table(["Model figure", *CORNERS], rows)


def trimmed(corner, text):
    return f"{text} ({FLOOR})" if corner == "tt" else text


def sigmas(run, corner):
    return ", ".join([quantity(run.log(corner, "sigma_dvbe_mv"), "mV", 2),
                      quantity(run.log(corner, "sigma_dr_pct"), "%", 3),
                      quantity(run.log(corner, "sigma_dgm_pct"), "%", 3)])


# Datasheet tables

RATINGS = [
    ("Largest sg13_lv terminal-pair voltage, supply ramp, LO at -3 and +3 dBm", "lv_pair_lo_range", {}, ""),
    ("The same with IREF absent", "lv_pair_bias_off", {}, ""),
    ("The same with IREF 300 ns late", "lv_pair_late_reference", {}, ""),
    ("The same with IREF away for 30 or 400 ns", "lv_pair_reference_pause", {}, ""),
    ("Largest npn13G2 collector-emitter voltage while the device carries over 10 µA an instance, "
     "supply ramp, LO at +3 dBm", "quad_vce_power_up", {}, " (BVCEO, minimum)"),
    ("The same with IREF 300 ns late", "quad_vce_late_reference", {}, ""),
    ("The same with IREF away for 400 ns", "quad_vce_reference_pause", {"iref_pause_ns": 400}, ""),
    ("The same with IREF away for 30 ns", "quad_vce_reference_pause",
     {"iref_pause_ns": 30}, ""),
    ("Peak npn13G2 collector-emitter voltage, two tones at -20 dBm each", "vce_peak", {}, ""),
]

# Label, row, places, columns, view
CHARACTERISTICS = [
    ("Conversion gain, one tone at -40 dBm", "conversion_gain", 2, "min typ", "extracted core"),
    ("Conversion gain, two tones at -20 dBm each", "function", 2, "min typ", "extracted core"),
    ("IIP3", "iip3", 2, "min typ", "extracted core"),
    ("Single-ended IIP2, no mismatch", "iip2_single_ended", 1, "min typ", "extracted core"),
    ("Differential IIP2 after trim, 5th percentile of 200 samples, code chosen at tt and held",
     "iip2_trimmed", 1, "min", "model"),
    ("Peak npn13G2 collector-emitter voltage, two tones at -20 dBm each", "vce_peak", 3, "typ max",
     "extracted core"),
    ("Largest trim step", "trim_step", 4, "min typ max", "extracted core"),
    ("Trim range above balance (code 63)", "trim_range_up", 3, "min typ max", "extracted core"),
    ("Trim range below balance (code 0)", "trim_range_down", 3, "min typ max", "extracted core"),
    ("Supply current", "supply_current", 2, "typ", "extracted core"),
    ("Output offset sigma before trim, 30 samples", "offset_sigma", 2, "typ", "extracted core"),
    ("Double-sideband noise figure, an estimate from .noise", "noise_figure", 1, "typ max", "extracted core"),
    ("Conversion gain of the model against the transistors", "model_agreement", 3, "typ max",
     "model against the extracted core"),
]


def datasheet_ratings(run, name):
    mixer = run.config("mixer")
    rows = []
    for label, row_name, settings, note in RATINGS:
        worst = mixer.worst(row_name, **settings)
        shown = worst.shown(3)
        if settings and worst.missed():
            shown += also_at_tt(mixer, row_name, settings, 3)
        rows.append([label, worst.row.limit_quantity() + note, shown, worst.where()])
    return rst_table(f"Internal stresses in {name}, extracted core", ["Stress", "Limit", "Worst", "Where"], rows)


def datasheet_characteristics(run, name):
    mixer = run.config("mixer")
    rows = []
    for label, row_name, places, columns, view in CHARACTERISTICS:
        row = mixer.row(row_name)
        sign = row.unit == "dBm"
        (least, least_at), (greatest, greatest_at) = mixer.extremes(row_name)
        cells, sources = {"min": "", "typ": "", "max": ""}, []
        if "min" in columns.split():
            cells["min"] = digits(least, places, sign)
            sources.append("min at " + describe(least_at, []))
        if "typ" in columns.split():
            cells["typ"] = digits(mixer.at(row_name, "tt"), places, sign)
            sources.append("typ at tt")
        if "max" in columns.split():
            cells["max"] = digits(greatest, places, sign)
            sources.append("max at " + describe(greatest_at, []))
        source = f"{view}, CI run, " + ", ".join(sources)
        if row_name == "iip2_trimmed":
            source += ", see Model"
        rows.append([label, cells["min"], cells["typ"], cells["max"], shown_unit(row.unit), source])
    return rst_table(f"Electrical characteristics from {name}",
                     ["Parameter", "Min", "Typ", "Max", "Unit", "Source"], rows, [34, 9, 9, 9, 7, 32])


def datasheet_model(run, name):
    mixer = run.config("mixer")
    rows = [
        ["Differential IIP2 after trim, 5th percentile of 200 samples, code chosen at tt and held"] + [
            trimmed(corner, digits(mixer.at("iip2_trimmed", corner), 1, True)) for corner in CORNERS] + ["dBm"],
        ["Differential IIP2 with every code at 32, 5th percentile"] + [
            digits(run.log(corner, "iip2_untrimmed_p5_dbm"), 1, True) for corner in CORNERS] + ["dBm"],
        ["Improvement by the trim"] + [
            digits(mixer.at("trim_improvement", corner), 1) for corner in CORNERS] + ["dB"],
        ["Conversion gain of the model, two tones at -20 dBm"] + [
            digits(run.log(corner, "cg_model_db"), 2) for corner in CORNERS] + ["dB"],
        ["Conversion gain of the transistors, the same tones"] + [
            digits(run.log(corner, "cg_transistor_db"), 2) for corner in CORNERS] + ["dB"],
        ["Half span of the trim in differential IM2, model"] + [
            digits(run.log(corner, "model_span_uv"), 3) for corner in CORNERS] + ["µV"],
        ["Half span of the trim in differential IM2, transistors"] + [
            digits(mixer.at("trim_reach", corner), 3) for corner in CORNERS] + ["µV"],
    ]
    return rst_table(f"Model bench figures from {name}, parameters measured on the extracted core",
                     ["Figure", *CORNERS, "Unit"], rows)


# Model notes tables

def model_figures(run, name):
    mixer = run.config("mixer")

    def each(figure, places, unit):
        return [quantity(run.log(corner, figure), unit, places) for corner in CORNERS]

    def joined(*parts):
        return [", ".join(quantity(run.log(corner, figure), unit, places) for figure, places, unit in parts)
                for corner in CORNERS]

    rows = [
        ["IIP2 after trim, 5th percentile (11th lowest of 200)"] + [
            trimmed(corner, quantity(mixer.at("iip2_trimmed", corner), "dBm", 1)) for corner in CORNERS],
        ["IIP2 with every code at 32, 5th percentile"] + each("iip2_untrimmed_p5_dbm", 1, "dBm"),
        ["Improvement by the trim"] + [quantity(mixer.at("trim_improvement", corner), "dB", 1) for corner in CORNERS],
        ["Gain of the model, and of the transistors at -20 dBm per tone"] + [
            pair(run.log(corner, "cg_model_db"), run.log(corner, "cg_transistor_db"), 2, "dB")
            for corner in CORNERS],
        ["Single-ended IIP2 of the transistors, the model's input for :math:`\\alpha_2'`, "
         "and of the model built from it"] + [
            quantity(run.log(corner, "iip2_se_transistor_dbm"), "dBm", 1) + " (input), "
            + quantity(run.log(corner, "iip2_se_model_dbm"), "dBm", 1) for corner in CORNERS],
        [":math:`g_m`, :math:`\\alpha_3'`, :math:`\\alpha_2'`"] + joined(
            ("gm_ms", 2, "mS"), ("alpha3_per_v2", 2, "/V²"), ("alpha2_per_v", 3, "/V")),
        [":math:`\\varphi_2`, :math:`A_{LO}`, :math:`R_L`"] + joined(
            ("phi2_deg", 1, "deg"), ("alo_v", 3, "V"), ("rl_ohm", 0, "ohm")),
        [":math:`\\sigma(\\Delta V)`, :math:`\\sigma(\\Delta R)`, :math:`\\sigma(\\Delta g_m)`"] + [
            sigmas(run, corner) for corner in CORNERS],
    ]
    return rst_table(f"Model bench figures from {name}, core extracted", ["Figure", *CORNERS], rows)


def model_trim_vector(run, name):
    mixer = run.config("mixer")
    row = mixer.row("trim_vector_magnitude")
    ratios = []
    for corner in CORNERS:
        transistors = mixer.at("trim_reach", corner)
        if transistors == 0:
            raise TableError(f"{mixer.values_path}: row trim_reach is zero at {corner}")
        ratios.append(quantity((run.log(corner, "model_span_uv") / transistors - 1) * 100, "%", 0, True))
    rows = [
        ["Half span, transistors on the extracted core (paired deck)"] + [
            quantity(mixer.at("trim_reach", corner), "uV", 3) for corner in CORNERS],
        ["Half span, model"] + [quantity(run.log(corner, "model_span_uv"), "uV", 3) for corner in CORNERS],
        [f"Model against transistors, ``trim_vector_magnitude`` ({row.limit_phrase()})"] + [
            shown_point(row, corner, 2) for corner in CORNERS],
        ["Model's half span over the transistors'"] + ratios,
    ]
    return rst_table(f"Half span of the trim without mismatch in {name}", ["Figure", *CORNERS], rows)


def shown_point(row, corner, places):
    value = [point.value for point in row.points if point.corner == corner]
    if len(value) != 1:
        raise TableError(f"row {row.name} has {len(value)} values at {corner}")
    text = quantity(value[0], row.unit, places)
    return text + ", missed" if row.missed(value[0]) else text


DOCUMENTS = [
    ("README.md", "md", [
        ("readme-rows", readme_rows),
        ("readme-own-rows", readme_own_rows),
        ("readme-faults", readme_faults),
        ("readme-model", readme_model),
    ]),
    ("doc/datasheet.rst", "rst", [
        ("datasheet-ratings", datasheet_ratings),
        ("datasheet-characteristics", datasheet_characteristics),
        ("datasheet-model", datasheet_model),
    ]),
    ("doc/model.rst", "rst", [
        ("model-figures", model_figures),
        ("model-trim-vector", model_trim_vector),
    ]),
]


# Documents

def locate(path, lines, style, table):
    begin, end = markers(style, table)
    starts = [index for index, line in enumerate(lines) if line == begin]
    ends = [index for index, line in enumerate(lines) if line == end]
    if len(starts) != 1 or len(ends) != 1:
        word = "begin" if len(starts) != 1 else "end"
        count = len(starts) if word == "begin" else len(ends)
        raise TableError(f"{path}: {count} {word} markers of {table}, expected exactly one")
    if ends[0] < starts[0]:
        raise TableError(f"{path}: the end marker of {table} comes before its begin marker")
    return starts[0], ends[0]


def read_document(root, path):
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        raise TableError(f"{full} is missing")
    with open(full, encoding="utf-8") as handle:
        return full, handle.read().split("\n")


def generate(run, documents, root, name):
    written = {}
    for path, style, tables in documents:
        full, lines = read_document(root, path)
        for table, build in tables:
            start, stop = locate(full, lines, style, table)
            lines[start:stop + 1] = block(style, table, build(run, name))
        written[full] = "\n".join(lines)
    return written


def compare(run, documents, root):
    differences = []
    for path, style, tables in documents:
        full, lines = read_document(root, path)
        for table, build in tables:
            start, stop = locate(full, lines, style, table)
            committed = lines[start:stop + 1]
            fresh = block(style, table, build(run, PLACEHOLDER))
            for index in range(max(len(committed), len(fresh))):
                old = committed[index] if index < len(committed) else "(nothing)"
                new = fresh[index] if index < len(fresh) else "(nothing)"
                if PLACEHOLDER in new:
                    before, after = new.split(PLACEHOLDER, 1)
                    found = re.fullmatch(re.escape(before) + "(.+)" + re.escape(after), old)
                    if found:
                        continue
                    new = before + "NAME OF RUN" + after
                if old != new:
                    differences.append(f"{full}, {table}, line {start + index + 1}:\n"
                                       f"    committed: {old}\n    generated: {new}")
            print(f"tables: compared {path}, {table}")
    return differences


USAGE = """usage: python3 doc/tables.py write RUN_FOLDER "NAME OF RUN"
       python3 doc/tables.py check RUN_FOLDER"""


def main(argv, documents=DOCUMENTS, root=ROOT):
    if len(argv) == 3 and argv[0] == "write":
        folder, name = argv[1], argv[2].strip()
        if not name:
            print("tables: the name of the run is empty", file=sys.stderr)
            return 2
    elif len(argv) == 2 and argv[0] == "check":
        folder = argv[1]
    else:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        run = Run(folder)
        if argv[0] == "write":
            # Build every table before any file is touched
            for path, text in generate(run, documents, root, name).items():
                with open(path, "w", encoding="utf-8") as handle:
                    handle.write(text)
                print(f"tables: wrote {path}")
            return 0
        differences = compare(run, documents, root)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 2
    for difference in differences:
        print(difference)
    if differences:
        print(f"tables: {len(differences)} lines differ from {folder}, "
              f"run 'make tables RUN=\"...\"' and commit the documents")
        return 1
    print(f"tables: every table matches {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
