"""Datasheet results table"""

import argparse
import csv
import fnmatch
import json
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# where each bench's figure comes from
SOURCES = {
    "transfer": "extracted core",
    "wakeup": "extracted core",
    "offset": "signal path, extracted core",
    "supply": "extracted core",
    "powerdown": "extracted core",
    "trim": "signal path, extracted core",
    "core": "extracted core",
    "stability": "extracted core, S/H on its schematic",
    "startup": "schematic",
    "pdpulse": "schematic",
    "noise": "model, an estimate from transistor .noise",
    "model": "model",
    "sequencer": "RTL",
    "flow": "flow",
}

STATUS = {"pass": "met", "fail": "unmet", "error": "unmet"}

# units of the conditions of an 'at' row
CONDITION_UNITS = {"temp": "°C", "vdd": "V", "pulse_ns": "ns pulses"}


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing or cannot be read."""


def read_toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from error


def configuration(path, root=ROOT):
    """Name, corners and rows of a sign-off configuration, the included limits files' rows first."""
    path = pathlib.Path(path)
    own = read_toml(path)
    includes = own.get("include", [])
    parts = [read_toml(root / name) for name in ([includes] if isinstance(includes, str) else includes)] + [own]
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    rows = [row for part in parts for row in part.get("spec", [])]
    if not corners or not rows:
        raise DatasheetError(f"{path} and its includes give no corners or no rows")
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise DatasheetError(f"{path}: a row lacks its name, figure or limit: {row}")
    return {"name": own.get("name", path.stem), "corners": corners, "rows": rows}


def read_values(path, corners):
    """{row: {corner: [(where, value)]}} from a values.csv that signoff wrote."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: {record['value']!r} is not a number") from None
            corner = (record["where"] or "").replace(",", " ").split(" ")[0]
            if corner not in corners or math.isnan(value):
                raise DatasheetError(f"{path}:{number}: no figure at a known corner ({record['where']!r}, {value})")
            values.setdefault(record["row"], {}).setdefault(corner, []).append((record["where"], value))
    return values


def read_report(path):
    """The verdict and {row: item} of the spec check in a report.json."""
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        return report["verdict"], {item["name"]: item for item in items}
    except OSError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from error
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} holds no verdict and spec items: {error!r}") from error


def read_pending(path):
    """[(key, reason)] of a pending file, in its order."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from error
    rows = []
    for line in lines:
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def pending_reason(pending, name, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(name, parts[0]) and fnmatch.fnmatch(row, parts[2]):
            return reason
    return None


def worst(values, minimum=None, maximum=None):
    """The value nearest to or furthest past a bound: the largest under a lone maximum, the smallest over a lone
    minimum, and the one of least margin between two bounds."""
    if not values:
        raise DatasheetError("no values to pick the worst from")
    if minimum is not None and maximum is not None:
        return min(values, key=lambda value: min(value - minimum, maximum - value))
    if maximum is not None:
        return max(values)
    if minimum is not None:
        return min(values)
    raise DatasheetError("a row without a bound has no worst value")


def number(value, unit=""):
    if unit in ("clocks", "") and float(value).is_integer():
        return str(int(value))
    return f"{value:#.4g}".rstrip(".")


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise DatasheetError(f"row {row['name']} has no limit")
    if low is not None and high is not None:
        text = f"exactly {low:g}" if low == high else f"{low:g} to {high:g}"
    else:
        text = f"at most {high:g}" if high is not None else f"at least {low:g}"
    if row.get("corners"):
        text += " at " + ", ".join(row["corners"])
    return text


def row_label(row):
    label = row["name"] + (f" ({row['unit']})" if row.get("unit") else "")
    for key, points in (row.get("at") or {}).items():
        label += ", at " + " / ".join(map(str, points)) + " " + CONDITION_UNITS.get(key, key)
    return label + (", stretch" if row.get("stretch") else "")


def corner_cell(row, entries):
    """The figure of a row at one corner: every condition of an 'at' row, else the worst value."""
    if row.get("at"):
        return " / ".join(number(value, row.get("unit", "")) for _, value in entries)
    return number(worst([value for _, value in entries], row.get("min"), row.get("max")), row.get("unit", ""))


def missed_corners(row, found):
    """Corners at which some value of the row lies past one of its bounds."""
    low, high = row.get("min"), row.get("max")
    return [corner for corner, entries in found.items()
            if any((low is not None and value < low) or (high is not None and value > high) for _, value in entries)]


def row_status(row, item, measured, reason, missed=()):
    """Status word and the reason printed with it, from the run's own verdict on the row."""
    if item is None:
        if row.get("stretch"):
            if not measured:
                return "stretch, not measured", reason
            return ("stretch, missed at " + ", ".join(missed) if missed else "stretch, met"), None
        return "not in this run", reason
    status = STATUS.get(item.get("status"), item.get("status", "unknown"))
    if status == "met":
        return status, None
    if not measured:
        status = "not measured"
    return ("open" if reason and status == "unmet" else status), reason or item.get("text")


def sibling_reason(rows, row, pending, name):
    """A pending reason of the row itself, or else of a row that shares its bench (a stretch row shares its bench)."""
    reason = pending_reason(pending, name, row["name"])
    bench = row["figure"].split(".")[0]
    for other in rows:
        if reason:
            break
        if other is not row and other["figure"].split(".")[0] == bench:
            reason = pending_reason(pending, name, other["name"])
    return reason


def table(runs, pending):
    """Table rows, the list of reasons and the runs table, from [(configuration, folder, label)]."""
    corners = runs[0][0]["corners"]
    lines, reasons, sources = [], [], []
    for config, folder, label in runs:
        name = config["name"]
        # read the run's verdict and figures
        folder = pathlib.Path(folder)
        present = folder.is_dir()
        if present:
            verdict, items = read_report(folder / "report.json")
            values = read_values(folder / "spec" / "values.csv", corners)
            print(f"datasheet: {name}: {folder}, {len(values)} rows with figures, verdict {verdict}", flush=True)
        else:
            verdict, items, values = "not in this run", {}, {}
            print(f"datasheet: {name}: {folder} is missing, so its rows are not in this run", flush=True)
        sources.append((name, label if present else "not in this run", verdict))

        # fill one line for each row
        for row in config["rows"]:
            bench = row["figure"].split(".")[0]
            if bench not in SOURCES:
                raise DatasheetError(f"no source is known for bench {bench} of row {row['name']}")
            found = values.get(row["name"], {})
            cells = [corner_cell(row, found[corner]) if corner in found else
                     ("" if not present or corner not in row.get("corners", corners) else "no figure")
                     for corner in corners]
            reason = sibling_reason(config["rows"], row, pending, name)
            if present:
                status, said = row_status(row, items.get(row["name"]), bool(found), reason, missed_corners(row, found))
            else:
                status, said = "not in this run", None
            if said:
                reasons.append((row["name"], status, said))
            lines.append([row_label(row), limit_text(row), *cells, SOURCES[bench], name, status])
    return corners, lines, reasons, sources


def list_table(header, rows, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        text.append(f"   * - {cells[0] or ' '}")
        text += [f"     - {cell or ' '}" for cell in cells[1:]]
    return text + [""]


def render(runs, pending, label):
    corners, lines, reasons, sources = table(runs, pending)
    text = [f".. Generated by seacap/datasheet.py from the {label}. Do not edit.", ""]
    text += list_table(["Configuration", "Run", "Verdict"], sources, [20, 60, 20])
    text += list_table(["Row", "Limit", *corners, "Source", "Run", "Status"], lines, [22, 14, *[9] * len(corners), 12, 9, 12])
    if reasons:
        text += ["The rows that are not met, with the reason that the project records:", ""]
        text += [f"* **{name}** ({status}): {reason}" for name, status, reason in reasons] + [""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", help="folder of signoff run signoff/seacap.toml")
    parser.add_argument("--ca", default="build/signoff/seacap_ca", help="folder of signoff run signoff/seacap_ca.toml")
    parser.add_argument("--run", required=True, help="the run that made the folders")
    parser.add_argument("--run-ca", help="the run that made the seacap_ca folder (default: --run)")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--out", default="doc/datasheet_results.rst")
    options = parser.parse_args(argv)

    # read both configurations and write the table
    try:
        if not pathlib.Path(options.signoff, "spec").is_dir():
            raise DatasheetError(f"{options.signoff} holds no sign-off run of signoff/seacap.toml")
        runs = [(configuration(ROOT / "signoff" / "seacap.toml"), options.signoff, options.run),
                (configuration(ROOT / "signoff" / "seacap_ca.toml"), options.ca, options.run_ca or options.run)]
        text = render(runs, read_pending(options.pending), options.run)
    except DatasheetError as error:
        print(f"datasheet: failed: {error}", file=sys.stderr)
        return 1
    pathlib.Path(options.out).write_text(text)
    print(f"datasheet: wrote {options.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
