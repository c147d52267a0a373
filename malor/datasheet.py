"""Tables of the datasheet, generated from the values.csv and report.json of signoff runs and the rows of their
configurations.

Run as `python3 -m malor.datasheet --label "make signoff, DATE" RUN... OUT.md`, where each RUN is a
configuration's folder under build/signoff/ and OUT.md holds the marker lines between which the tables go.
"""

import argparse
import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

from .data import BadInput, main_guard

BEGIN = "<!-- BEGIN GENERATED TABLES"
END = "<!-- END GENERATED TABLES -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
CELL_WORDS = {"malor_tia_pair": "core", "malor_buffer": "buffer", "malor_offset_loop": "offset loop",
              "malor_bias": "bias"}
MODEL_BENCH = "model"
GATES_NOTHING = "stretch, gates nothing"
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# Figures that no row holds, per configuration: (bench, log, printed name, quantity, unit)
UNBOUNDED = {
    "malor": [
        ("dcstep", "post.log", "loop_tau_hi_us", "Offset-loop time constant, high range", "us"),
        ("dcstep", "post.log", "loop_tau_lo_us", "Offset-loop time constant, low range", "us"),
        ("dcstep", "post.log", "recover_hi_to_lo_us", "Settling to 1 mV after a change from the high to the low range",
         "us"),
        ("dcstep", "post.log", "recover_lo_to_hi_us", "Settling to 1 mV after a change from the low to the high range",
         "us"),
        ("noise", "run.log", "noise_out_uv", "Output noise of v(outp, outn), high range, 1 to 300 MHz", "uV rms"),
        ("ac", "post.log", "gd_var_hi_ps", "Group-delay variation, high range, 10 MHz to the -3 dB edge", "ps pp"),
        ("ac", "post.log", "gd_var_lo_ps", "Group-delay variation, low range, 10 MHz to the -3 dB edge", "ps pp"),
        ("eye", "post.log", "eye_hi_dj_ps", "Deterministic jitter of the PRBS7 eye at 0 V, high range, 20 uA pp", "ps pp"),
        ("eye", "post.log", "eye_lo_dj_ps", "Deterministic jitter of the PRBS7 eye at 0 V, low range, 200 uA pp",
         "ps pp"),
        ("autorange_ramps", "command.log", "found_up_ua", "I_up: mean photocurrent at which up trips, range held",
         "uA"),
        ("autorange_ramps", "command.log", "found_down_ua",
         "I_down: mean photocurrent at which down trips, range held", "uA"),
        ("autorange_ramps", "command.log", "ramps_up_ua", "Mean photocurrent at each change to the low range, "
         "ramp of 0.25 uA/us with the controller acting", "uA"),
        ("autorange_ramps", "command.log", "ramps_down_ua", "Mean photocurrent at the change to the high range, "
         "ramp of 0.25 uA/us with the controller acting", "uA"),
        ("autorange_mismatch", "command.log", "plus_up_1_at_ua", "As above, to the low range, with 15 uA more in "
         "the sink", "uA"),
        ("autorange_mismatch", "command.log", "plus_down_1_at_ua", "As above, to the high range, with 15 uA more in "
         "the sink", "uA"),
        ("autorange_mismatch", "command.log", "minus_up_1_at_ua", "As above, to the low range, with 15 uA less in "
         "the sink", "uA"),
        ("autorange_mismatch", "command.log", "minus_down_1_at_ua", "As above, to the high range, with 15 uA less "
         "in the sink", "uA"),
    ],
}


@dataclass
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    corners: list
    locked: bool
    stretch: bool = False
    samples: int | None = None
    statistic: str | None = None


@dataclass
class Configuration:
    name: str
    kind: str
    corners: list
    rows: list
    source: str


@dataclass
class Value:
    corner: str
    qualifier: str
    value: float
    unit: str


@dataclass
class Result:
    row: Row
    source: str
    values: dict = field(default_factory=dict)  # corner: [values in file order]
    worst_corner: str | None = None
    worst_value: float | None = None
    worst_margin: float | None = None
    status: str = ""


# READING
def read_toml(path):
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BadInput(f"{path}: {error}") from None


def number(settings, key, where):
    value = settings.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BadInput(f"{where}: {key} is not a number")
    return float(value)


def describe_cells(cells):
    return " and ".join(CELL_WORDS.get(cell, cell) for cell in cells)


def source_of(kind, library, drawn_cells):
    """What the figures of a configuration are simulated on, in the datasheet's words."""
    cells = library.get("cells", [])
    if kind == "analog":
        return f"extracted {describe_cells(cells)} alone"
    drawn = cells if "layout" in library else [cell for cell in cells if cell in drawn_cells]
    if not drawn:
        return "schematic"
    rest = [cell for cell in cells if cell not in drawn]
    if not rest:
        return "extracted blocks (C only), block-to-block wiring estimated"
    return f"extracted {describe_cells(drawn)} (C only), other blocks schematic"


def read_configuration(root, name):
    path = root / "signoff" / f"{name}.toml"
    own = read_toml(path)
    includes = own.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(read_toml(root / include), True, root / include) for include in includes] + [(own, False, path)]

    corners, library, drawn, kind = [], {}, set(), None
    for part, _, _ in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        library.update(part.get("library", {}))
        drawn.update(cell["name"] for cell in part.get("cell", []) if "layout" in cell)
        kind = part.get("kind", kind)
    if not corners:
        raise BadInput(f"{path} and its includes name no corner")
    if kind is None:
        raise BadInput(f"{path} and its includes give no kind")

    rows = []
    for part, locked, where in parts:
        for spec in part.get("spec", []):
            label = f"{where}, row {spec.get('name', '?')}"
            if "name" not in spec or "figure" not in spec:
                raise BadInput(f"{label}: a row lacks its name or figure")
            if "at" in spec:
                raise BadInput(f"{label}: rows swept with `at` are not tabulated")
            low, high = number(spec, "min", label), number(spec, "max", label)
            if low is None and high is None:
                raise BadInput(f"{label}: the row has no bound")
            row_corners = spec.get("corners", corners)
            if unknown := [corner for corner in row_corners if corner not in corners]:
                raise BadInput(f"{label}: unknown corner {', '.join(unknown)}")
            rows.append(Row(spec["name"], spec["figure"], low, high, spec.get("unit", ""), spec.get("about", ""),
                            list(row_corners), locked, bool(spec.get("stretch", False)), spec.get("samples"),
                            spec.get("statistic")))
    if not rows:
        raise BadInput(f"{path} and its includes hold no row")
    return Configuration(name, kind, corners, rows, source_of(kind, library, drawn))


def read_values(path):
    """{row: [Value in file order]} of a signoff values.csv."""
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise BadInput(f"{path}: its header is not {','.join(COLUMNS)}")
        values = {}
        for line, record in enumerate(reader, start=2):
            if None in record or any(record[column] is None for column in COLUMNS):
                raise BadInput(f"{path}, line {line}: not {len(COLUMNS)} fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise BadInput(f"{path}, line {line}: {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise BadInput(f"{path}, line {line}: the value is not finite")
            corner, _, qualifier = record["where"].partition(",")
            # A row held on every mismatch sample gives each sample's value at "CORNER sample N"
            corner, sample, number = corner.partition(" sample ")
            if sample:
                qualifier = f"sample {number.strip()}"
            if not corner.strip() or not record["row"]:
                raise BadInput(f"{path}, line {line}: no row or corner")
            values.setdefault(record["row"], []).append(Value(corner.strip(), qualifier.strip(), value,
                                                              record["unit"]))
    if not values:
        raise BadInput(f"{path} holds no value")
    return values


def read_report(path):
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        return report, items
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise BadInput(f"{path} cannot be read: {error}") from None


def read_pending(path):
    """[(key, reason)] of a signoff pending list."""
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    entries = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def pending_reason(pending, configuration, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatchcase(configuration, parts[0]):
            continue
        if len(parts) == 2 or fnmatchcase(row, parts[2]):
            return reason
    return None


def read_printed(path, name):
    """Every value printed as `name = number` in a testbench log, in order."""
    if not path.is_file():
        raise BadInput(f"{path} is missing")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) != name:
            continue
        try:
            found.append(float(match.group(2)))
        except ValueError:
            raise BadInput(f"{path}: {line.strip()!r} is not a number") from None
        if not math.isfinite(found[-1]):
            raise BadInput(f"{path}: {name} is not finite")
    if not found:
        raise BadInput(f"{path} prints no {name}")
    return found


# JUDGING
def margin(row, value):
    """Distance to the nearest bound, in the row's unit, positive when met."""
    distances = []
    if row.low is not None:
        distances.append(value - row.low)
    if row.high is not None:
        distances.append(row.high - value)
    return min(distances)


def row_source(row, configuration):
    if row.name.startswith("model_") or row.figure.split(".")[0] == MODEL_BENCH:
        return "model"
    return configuration.source


def judge(row, configuration, values, pending, item):
    result = Result(row, row_source(row, configuration))
    qualifier = f"{row.statistic} of {row.samples} samples" if row.statistic else ""
    for value in values:
        if value.corner not in row.corners:
            raise BadInput(f"row {row.name} has a value at {value.corner}, which it does not hold")
        if row.samples and not row.statistic:
            if value.qualifier not in {f"sample {index}" for index in range(1, row.samples + 1)}:
                raise BadInput(f"row {row.name} at {value.corner}: {value.qualifier or 'no sample'} where one of "
                               f"its {row.samples} samples was expected")
        elif value.qualifier != qualifier:
            raise BadInput(f"row {row.name} at {value.corner}: {value.qualifier or 'no statistic'} where "
                           f"{qualifier or 'no statistic'} was expected")
        if value.unit != row.unit:
            raise BadInput(f"row {row.name} at {value.corner}: unit {value.unit!r}, not {row.unit!r}")
        result.values.setdefault(value.corner, []).append(value.value)

    reason = pending_reason(pending, configuration.name, row.name)
    if missing := [corner for corner in row.corners if corner not in result.values]:
        if reason is None:
            raise BadInput(f"row {row.name} has no value at {', '.join(missing)}")

    for corner in row.corners:
        for value in result.values.get(corner, []):
            distance = margin(row, value)
            if result.worst_margin is None or distance < result.worst_margin:
                result.worst_corner, result.worst_value, result.worst_margin = corner, value, distance

    if reason is not None:
        result.status = f"open ({reason})"
    elif result.worst_margin < 0:
        result.status = "missed"
    else:
        result.status = "met"
    if item is not None and reason is None:
        if item["status"] == "pass" and result.status == "missed":
            raise BadInput(f"row {row.name} is missed here but passed in the report")
        if item["status"] != "pass" and result.status == "met":
            result.status = f"missed ({item.get('text', item['status'])})"
    if row.stretch:
        result.status += f", {GATES_NOTHING}"
    return result


def tabulate(folder, root, pending):
    """(configuration, report, [Result]) of one run folder."""
    report, items = read_report(folder / "report.json")
    name = report.get("name")
    if not isinstance(name, str) or not name:
        raise BadInput(f"{folder / 'report.json'} names no configuration")
    configuration = read_configuration(root, name)
    values = read_values(folder / "spec" / "values.csv")
    results = [judge(row, configuration, values.pop(row.name, []), pending, items.get(row.name))
               for row in configuration.rows]
    if values:
        raise BadInput(f"{folder / 'spec' / 'values.csv'} holds rows that {name} does not have: "
                       f"{', '.join(values)}")
    return configuration, report, results


# WRITING
def show(value):
    return f"{value:.4g}"


def show_margin(value):
    return f"{value:+.4g}"


def cell_text(text):
    return text.replace("|", "\\|")


def limit_text(row):
    if row.low is not None and row.high is not None:
        text = f"{show(row.low)} to {show(row.high)}"
    elif row.low is not None:
        text = f"at least {show(row.low)}"
    else:
        text = f"at most {show(row.high)}"
    return f"{text} {row.unit}".strip()


def quantity(row):
    """The about text, and of the project's own rows only up to its first explanation."""
    text = row.about.removeprefix("stretch: ")
    cut = [index for index in (text.find("; "), text.find(": ")) if index >= 28 and not row.locked]
    text = text[:min(cut)] if cut else text
    return cell_text(text[:1].upper() + text[1:]) if text else row.name


def corner_cell(result, corner):
    row = result.row
    if corner not in row.corners:
        return ""
    values = result.values.get(corner)
    if not values:
        return "open"
    worst = min(margin(row, value) for value in values)
    low, high = show(min(values)), show(max(values))
    shown = low if low == high else f"{low} to {high}"
    cell = f"{shown} ({show_margin(worst)})"
    return f"**{cell} missed**" if worst < 0 else cell


def shown_folder(folder):
    """The last three parts of a run folder (build/signoff/NAME), which name it in any checkout."""
    return "/".join(Path(folder).parts[-3:])


def configuration_tables(folder, configuration, report, results, label):
    lines = [f"### Configuration `{configuration.name}`", "",
             f"Run: {label}, in `{shown_folder(folder)}`. Verdict of the run: {report.get('verdict', 'none given')}. "
             f"Its figures come from the {configuration.source}, except those of rows whose source is the model.", ""]
    for locked, heading in ((True, "The specification's rows"), (False, "The project's own rows")):
        chosen = [result for result in results if result.row.locked == locked]
        if not chosen:
            continue
        lines += [f"#### {heading}", "",
                  "| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |",
                  "|---|---|---|---|---|---|---|---|"]
        for result in chosen:
            row = result.row
            statistic = f", {row.statistic} of {row.samples} samples" if row.statistic else ""
            if row.samples and not row.statistic and "samples" not in quantity(row):
                statistic = f", every one of {row.samples} samples"
            worst = "" if result.worst_value is None else show(result.worst_value)
            distance = "" if result.worst_margin is None else show_margin(result.worst_margin)
            lines.append(f"| `{row.name}` | {quantity(row)}{statistic} | {limit_text(row)} | {worst} | "
                         f"{result.worst_corner or ''} | {distance} | {cell_text(result.status)} | {result.source} |")
        lines += ["", "| Row | " + " | ".join(configuration.corners) + " |",
                  "|---|" + "---|" * len(configuration.corners)]
        for result in chosen:
            cells = [corner_cell(result, corner) for corner in configuration.corners]
            lines.append(f"| `{result.row.name}` | " + " | ".join(cells) + " |")
        lines.append("")

    if figures := UNBOUNDED.get(configuration.name):
        lines += ["#### Figures without a limit", "",
                  "| Figure | Quantity | Unit | " + " | ".join(configuration.corners) + " |",
                  "|---|---|---|" + "---|" * len(configuration.corners)]
        for bench, log, name, text, unit in figures:
            cells = []
            for corner in configuration.corners:
                values = read_printed(Path(folder) / "spec" / bench / corner / log, name)
                low, high = show(min(values)), show(max(values))
                cells.append(low if low == high else f"{low} to {high}")
            lines.append(f"| `{bench}.{name}` | {text} | {unit} | " + " | ".join(cells) + " |")
        lines.append("")

    checks = [(name, check) for name, check in report.get("checks", {}).items()
              if name != "spec" and check.get("status") != "n/a"]
    if checks:
        lines += ["#### Other checks of the run", "", "| Check | Status | Result |", "|---|---|---|"]
        for name, check in checks:
            texts = [f"{item['name']}: {item['text']}" for item in check.get("items", [])]
            lines.append(f"| {name} | {check['status']} | {cell_text('<br>'.join(texts))} |")
        lines.append("")
    return lines


def generate(folders, root, label):
    pending = read_pending(root / "signoff" / "pending")
    lines = []
    for folder in folders:
        configuration, report, results = tabulate(Path(folder), root, pending)
        lines += configuration_tables(folder, configuration, report, results, label)
    parts = [(key, reason) for key, reason in pending if ":" not in key]
    if parts:
        lines += ["### Parts not built yet", "", "| Item | Reason |", "|---|---|"]
        lines += [f"| `{key}` | {cell_text(reason)} |" for key, reason in parts]
        lines.append("")
    return lines


def splice(document, label, folders, lines):
    """The document with its generated part replaced."""
    begin = re.compile(re.escape(BEGIN) + r".*?-->\n", re.DOTALL)
    starts = list(begin.finditer(document))
    if len(starts) != 1 or document.count(END) != 1 or document.index(END) < starts[0].end():
        raise BadInput("the document must hold exactly one begin marker followed by one end marker")
    marker = (f"{BEGIN}: written by malor/datasheet.py from {label} "
              f"({', '.join(shown_folder(folder) for folder in folders)}); edit the text outside these markers -->\n")
    body = "\n".join(lines).rstrip("\n") + "\n"
    return document[:starts[0].start()] + marker + "\n" + body + "\n" + document[document.index(END):]


def main():
    parser = argparse.ArgumentParser(prog="python3 -m malor.datasheet")
    parser.add_argument("--label", required=True, help="the run's name in the tables, e.g. \"make signoff, DATE\"")
    parser.add_argument("--root", default=".", help="the project's root, holding signoff/")
    parser.add_argument("runs", nargs="+", help="run folders, e.g. build/signoff/malor")
    parser.add_argument("out", help="the document to update")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    if not out.is_file():
        raise BadInput(f"{out} is missing")
    lines = generate(arguments.runs, Path(arguments.root), arguments.label)
    out.write_text(splice(out.read_text(), arguments.label, arguments.runs, lines))


if __name__ == "__main__":
    main_guard(main)
