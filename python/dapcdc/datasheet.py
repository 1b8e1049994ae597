"""Results table of the datasheet from signoff's spec/values.csv of each configuration."""

import argparse
import csv
import fnmatch
import io
import re
import sys
import tomllib
from pathlib import Path

CONFIGS = ("signoff/dapcdc.toml", "signoff/dapcdc_core.toml")
PENDING = "signoff/pending"
HEADER = ["row", "where", "value", "unit", "netlist"]
DRAWN = "dapcdc_core"

# Every analog block is drawn, and each bench that holds one simulates its
# extracted netlist. signoff still calls such a row "schematic" where the bench
# also holds kit cells of its own (control buffers, a gate load), which are no
# block of the macro. The model and the sequencer's rows simulate no netlist.
ROW_VIEWS = {
    "resolution": "model",
    "sensor_cases": "model",
    "model_agreement": "model against extracted blocks",
    "model_crossing_carry": "model",
    "logic_bench": "RTL with the model",
    "logic_reset": "RTL",
    "flow_routed": "routed sequencer",
    "flow_setup": "routed sequencer",
    "flow_hold": "routed sequencer",
    "logic_current": "routed sequencer",
}
DRAWN_VIEW = "extracted blocks"
SCHEMATIC_VIEW = "schematic"

CONDITION_UNITS = {"vdd": "V", "temp": "C"}
WHERE = re.compile(r"^(?P<corner>\S+)(?P<conditions>(?: [A-Za-z_]\w*=\S+)*)"
                   r"(?: sample (?P<sample>\d+))?$")


class DatasheetError(ValueError):
    """An input that the table cannot be made from."""


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None


class Config:
    """One signoff configuration with the files it includes."""

    def __init__(self, path, root):
        self.path = Path(path)
        self.root = Path(root)
        top = read_toml(self.root / self.path)
        self.name = top.get("name", self.path.stem)
        parts = [top]
        includes = top.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            parts.append(read_toml(self.root / include))
        self.corners, self.typical, self.rows, self.benches = [], [], {}, {}
        for part in reversed(parts):
            self.corners += [corner["name"] for corner in part.get("corner", [])]
            self.typical += [corner["name"] for corner in part.get("corner", [])
                             if corner.get("process") == "tt"]
            for row in part.get("spec", []):
                self.rows[row["name"]] = row
            for bench in part.get("bench", []):
                self.benches[bench["name"]] = bench
        if not self.corners:
            raise DatasheetError(f"{self.path}: no corners")

    def row_corners(self, row):
        # mismatch samples run at the typical corner unless the row names others
        if "corners" in row:
            return row["corners"]
        if "samples" in row:
            return self.typical[:1] or self.corners[:1]
        return self.corners

    def view(self, row_name):
        if row_name in ROW_VIEWS:
            return ROW_VIEWS[row_name]
        bench = self.benches.get(self.rows[row_name]["figure"].split(".")[0])
        if bench is None:
            return ""
        if DRAWN in bench.get("cell", []) or ("deck" in bench and self.deck_holds(bench["deck"])):
            return DRAWN_VIEW
        return SCHEMATIC_VIEW

    def deck_holds(self, deck, seen=None):
        """Whether the deck or a file it includes instantiates the drawn core."""
        seen = set() if seen is None else seen
        path = self.root / deck
        if path in seen:
            return False
        seen.add(path)
        if not path.is_file():
            raise DatasheetError(f"{deck}: no such file")
        text = re.sub(r"\n\+", " ", path.read_text())
        for line in text.splitlines():
            words = [word for word in line.split() if "=" not in word]
            if not words or words[0].startswith("*"):
                continue
            if words[0][0] in "Xx" and words[-1] == DRAWN:
                return True
            if words[0].lower() == ".include":
                name = words[1].strip("'\"")
                for candidate in (name, str(Path(deck).parent / name)):
                    if (self.root / candidate).is_file():
                        if self.deck_holds(candidate, seen):
                            return True
                        break
        return False


def read_values(path):
    """The rows of a values.csv, each as a dict of its columns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = list(csv.reader(io.StringIO(path.read_text())))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(fields)} fields, "
                                 f"{len(HEADER)} expected")
        entry = dict(zip(HEADER, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: value {entry['value']!r} "
                                 "is not a number") from None
        match = WHERE.match(entry["where"])
        if not match:
            raise DatasheetError(f"{path}, line {number}: where {entry['where']!r} is unreadable")
        entry["corner"] = match["corner"]
        entry["conditions"] = match["conditions"].split()
        entry["sample"] = match["sample"]
        entry["line"] = number
        values.append(entry)
    return values


def read_pending(path):
    """Map each key of the pending list to its reason."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    pending = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row_name):
    """The reason of the row's pending entry, or of the project's own key of the same name
    (a stretch row, for example)."""
    key = f"{config}:spec:{row_name}"
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return pending.get(row_name)


def number(value):
    """Three significant digits, as a datasheet gives them."""
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:#.3g}".rstrip(".")


def bar(value):
    return f"{value:g}"


def escaped(text):
    """Text that reStructuredText shows as it is: no substitution, emphasis or reference."""
    text = re.sub(r"([\\|*`])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def limit_text(row):
    unit = row.get("unit", "")
    space = "" if unit in ("", "%") else " "
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{bar(low)} to {bar(high)}{space}{unit}"
    elif high is not None:
        text = f"at most {bar(high)}{space}{unit}"
    elif low is not None:
        text = f"at least {bar(low)}{space}{unit}"
    else:
        return f"reported ({unit})" if unit else "reported"
    return text + " (stretch)" if row.get("stretch") else text


def condition_text(conditions):
    words = []
    for condition in conditions:
        key, _, value = condition.partition("=")
        unit = CONDITION_UNITS.get(key)
        words.append(f"{value} {unit}" if unit else condition)
    return ", ".join(words)


def worst(row, values):
    if row.get("max") is not None and row.get("min") is None:
        return max(values)
    if row.get("min") is not None and row.get("max") is None:
        return min(values)
    return max(values, key=abs)


def cell_text(row, entries):
    """One corner's values: each condition with its value, samples as their worst."""
    groups = {}
    for entry in entries:
        groups.setdefault(tuple(entry["conditions"]), []).append(entry)
    parts = []
    for conditions, group in groups.items():
        samples = [entry for entry in group if entry["sample"] is not None]
        if samples:
            text = (f"{number(worst(row, [entry['value'] for entry in samples]))} "
                    f"(worst of {len(samples)} samples)")
        else:
            text = ", ".join(number(entry["value"]) for entry in group)
        if conditions:
            text += f" at {condition_text(conditions)}"
        parts.append(text)
    return "; ".join(parts)


def corner_cell(row, entries, corner, row_corners):
    if corner not in row_corners:
        return ""
    return cell_text(row, [entry for entry in entries if entry["corner"] == corner]) or "not run"


def table_lines(config, suffix, values, pending, corners, run):
    """One list of cells for each row of the configuration."""
    placed = {name: [] for name in config.rows}
    for entry in values:
        row = config.rows.get(entry["row"])
        if row is None:
            raise DatasheetError(f"{config.name}, line {entry['line']}: row {entry['row']!r} "
                                 "is not in the configuration")
        if entry["corner"] not in config.row_corners(row):
            raise DatasheetError(f"{config.name}, line {entry['line']}: corner "
                                 f"{entry['corner']!r} is not one of row {entry['row']}'s")
        if entry["unit"] != row.get("unit", ""):
            raise DatasheetError(f"{config.name}, line {entry['line']}: unit {entry['unit']!r}, "
                                 f"row {entry['row']} has {row.get('unit', '')!r}")
        placed[entry["row"]].append(entry)

    lines = []
    for name, row in config.rows.items():
        row_corners = config.row_corners(row)
        for corner in row_corners:
            if corner not in corners:
                raise DatasheetError(f"{config.name}: corner {corner!r} has no column")
        entries = placed[name]
        if entries:
            cells = [corner_cell(row, entries, corner, row_corners) for corner in corners]
            run_text = run
        else:
            reason = pending_reason(pending, config.name, name)
            if reason is None:
                raise DatasheetError(f"{config.name}: row {name} has no value and no reason "
                                     "in the pending list")
            cells = ["not run" if corner in row_corners else "" for corner in corners]
            run_text = reason
        lines.append([name + suffix, limit_text(row), *cells, config.view(name), run_text])
    return lines


def render(tables, rows, corners, run):
    out = io.StringIO()
    out.write(".. Generated by make datasheet (python/dapcdc/datasheet.py) from signoff's "
              "spec/values.csv of each configuration. Do not edit.\n\n")
    writer = csv.writer(out, lineterminator="\n", quoting=csv.QUOTE_ALL)

    header = ", ".join(f'"{name}"' for name in ["Row", "Limit", *corners, "View", "Run"])
    out.write(f".. csv-table:: Results of {run} (generated by make datasheet)\n")
    out.write(f"   :header: {header}\n\n")
    for line in tables:
        out.write("   ")
        writer.writerow([escaped(cell) for cell in line])

    out.write("\n.. csv-table:: Rows\n   :header: \"Row\", \"Measures\"\n\n")
    for label, about in rows:
        out.write("   ")
        writer.writerow([escaped(label), escaped(about)])
    return out.getvalue()


def build(root, build_folder, configs, pending_path, run):
    pending = read_pending(Path(root) / pending_path)
    loaded = [Config(path, root) for path in configs]
    corners = loaded[0].corners
    tables, rows = [], []
    for index, config in enumerate(loaded):
        # the first configuration's rows go by their own names
        suffix = f" ({config.name})" if index else ""
        values = read_values(Path(build_folder) / config.name / "spec" / "values.csv")
        tables += table_lines(config, suffix, values, pending, corners, run)
        rows += [(name + suffix, row.get("about", "")) for name, row in config.rows.items()]
    return render(tables, rows, corners, run)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".",
                        help="the tree that ran, whose configurations and pending list are read")
    parser.add_argument("--build", help="signoff's build folder, which holds "
                        "NAME/spec/values.csv (default: ROOT/build/signoff)")
    parser.add_argument("--run", required=True, help="the sign-off run, as the table names it")
    parser.add_argument("--out", default="doc/datasheet_results.rst")
    parser.add_argument("--config", action="append", help="configurations, in table order")
    parser.add_argument("--pending", default=PENDING)
    args = parser.parse_args(argv)
    try:
        text = build(args.root, args.build or Path(args.root) / "build/signoff",
                     args.config or CONFIGS, args.pending, args.run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
