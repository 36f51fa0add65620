import argparse
import csv
import dataclasses
import math
import re
import statistics
import sys
import textwrap
import tomllib
from pathlib import Path

CONFIG = "signoff/gerlna.toml"
RUN = "build/signoff/gerlna"
README = "README.md"
DATASHEET = "doc/datasheet.md"

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---" * 8 + "|"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
LIMIT = re.compile(r"no limit|(?:at least (?P<least>\S+))?(?:, )?(?:at most (?P<most>\S+))?")
WHERE = re.compile(r"(?P<corner>\w+)(?P<changes>(?: \S+=\S+)*)(?: sample (?P<sample>\d+))?")
STATISTIC = re.compile(r"(?P<corner>\w+)(?P<changes>(?: \S+=\S+)*), (?P<statistic>\S+) of (?P<count>\d+) samples")
DRAWN = re.compile(r"the bounding box of (?P<cell>\w+)")  # a figure of the layout, the same at every corner
COMMIT = re.compile(r"[0-9a-f]{7,40}(-dirty)?")


class TableError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str

    @property
    def measured(self):
        return not self.status.startswith("not measured")


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


# INPUTS

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{what} is {text!r}")
    return value


def _cells(line, number):
    if not (line.startswith("| ") and line.endswith(" |")):
        raise TableError(f"table.md line {number} is not a table row: {line!r}")
    cells = re.split(r"(?<!\\) \| ", line[2:-2])
    return [cell.replace(r"\|", "|") for cell in cells]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if lines[:2] != [TABLE_HEADER, TABLE_RULE]:
        raise TableError(f"{path} does not begin with the sign-off table's header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line, number)
        if len(cells) != 8:
            raise TableError(f"table.md line {number} has {len(cells)} cells, not 8: {line!r}")
        row = Row(*cells)
        if not row.about:
            raise TableError(f"table.md line {number} names no row")
        if not LIMIT.fullmatch(row.limit) or not row.limit:
            raise TableError(f"table.md line {number} has a garbled limit {row.limit!r}")
        for bar in LIMIT.fullmatch(row.limit).group("least", "most"):
            if bar is not None:
                _number(bar, f"the limit on table.md line {number}")
        if not STATUS.fullmatch(row.status):
            raise TableError(f"table.md line {number} has an unknown status {row.status!r}")
        figures = (row.worst, row.where, row.least, row.greatest)
        if row.measured:
            for name, text in zip(("worst", "least", "greatest"), (row.worst, row.least, row.greatest)):
                _number(text, f"{name} on table.md line {number}")
            if not row.where:
                raise TableError(f"table.md line {number} says not where its worst value is")
        elif any(figures):
            raise TableError(f"table.md line {number} is not measured but holds figures")
        rows.append(row)
    if not rows:
        raise TableError(f"{path} holds no row")
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path} does not begin with {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise TableError(f"values.csv line {number} has {len(fields)} fields, not 5")
        name, where, text, unit, netlist = fields
        if not name or not where:
            raise TableError(f"values.csv line {number} names no row or place")
        if not (WHERE.fullmatch(where) or STATISTIC.fullmatch(where) or DRAWN.fullmatch(where)):
            raise TableError(f"values.csv line {number} has a garbled place {where!r}")
        if netlist not in ("configured", "layout", "schematic"):
            raise TableError(f"values.csv line {number} names an unknown netlist {netlist!r}")
        values.append(Value(name, where, _number(text, f"the value on values.csv line {number}"), unit, netlist))
    return values


def read_commit(run, given=None):
    if given is None:
        path = Path(run, "commit")
        if not path.is_file():
            raise TableError(f"{path} does not exist: give the run's commit with --commit")
        given = path.read_text().strip()
    if not COMMIT.fullmatch(given):
        raise TableError(f"the run's commit {given!r} is not an abbreviated hash")
    return given


def netlist_words(config):
    """What each netlist word of values.csv stands for in this configuration."""
    path = Path(config)
    if not path.is_file():
        raise TableError(f"{config} does not exist")
    library = tomllib.loads(path.read_text()).get("library", {})
    cells = ", ".join(library.get("cells", [])) or "the listed cells"
    words = {"schematic": "schematic", "layout": f"extracted layout of {cells}"}

    # In a models configuration "configured" is whatever [library] sets, so it is named only when that is a layout
    if library.get("layout") and not library.get("netlist"):
        words["configured"] = f"extracted layout of {cells}"
    return words


def joined(rows, values):
    """Each table row with its values. Both files list the measured rows in one order."""
    groups = {}
    for value in values:
        groups.setdefault(value.row, []).append(value)
    measured = [row for row in rows if row.measured]
    if len(measured) != len(groups):
        raise TableError(f"table.md has {len(measured)} measured rows and values.csv {len(groups)}")
    pairs = list(zip(measured, groups.values()))
    for row, group in pairs:
        numbers = [value.value for value in group]
        if {value.unit for value in group} != {row.unit} or f"{min(numbers):.5g}" != row.least \
                or f"{max(numbers):.5g}" != row.greatest:
            raise TableError(f"table.md and values.csv disagree on the row {row.about!r} ({group[0].row})")
    found = iter(group for _, group in pairs)
    return [(row, next(found) if row.measured else []) for row in rows]


# TABLES

def _with_unit(text, unit):
    return f"{text} {unit}".strip()


def _limit(row):
    if row.limit == "no limit":
        return "none"
    bars = LIMIT.fullmatch(row.limit)
    words = [f"{word} {bar}" for word, bar in (("at least", bars["least"]), ("at most", bars["most"])) if bar]
    return _with_unit(" and ".join(words), row.unit)


def _row_name(row):
    return row.about + " (stretch)" * row.status.endswith("(stretch)")


def _status(row):
    return row.status.removesuffix(" (stretch)")


def _netlist(group, words):
    kinds = []
    for value in group:
        if value.netlist not in words:
            raise TableError(f"values.csv names the {value.netlist} netlist for {value.row}, and the configuration "
                             "gives it no layout, so its kind can't be said")
        kinds.append(words[value.netlist])
    return ", ".join(dict.fromkeys(kinds))


def _places(group):
    """Where a row ran: its corners, and its samples."""
    corners, samples, statistic = {}, 0, ""
    for value in group:
        if DRAWN.fullmatch(value.where):
            corners.setdefault(value.where, 0)
            continue
        plain, summary = WHERE.fullmatch(value.where), STATISTIC.fullmatch(value.where)
        found = plain or summary
        corners.setdefault(found["corner"] + found["changes"], 0)
        if plain and plain["sample"]:
            corners[found["corner"] + found["changes"]] += 1
        if summary:
            statistic = f"{summary['statistic']} of {summary['count']} samples"
    text = ", ".join(corners)
    counts = set(corners.values()) - {0}
    if statistic:
        return f"{text}, {statistic}"
    if len(counts) == 1:
        return f"{text}, {counts.pop()} samples" + " each" * (len(corners) > 1)
    return text


def _typical(group):
    at_tt = [value.value for value in group
             if DRAWN.fullmatch(value.where)
             or ((WHERE.fullmatch(value.where) or STATISTIC.fullmatch(value.where))["corner"] == "tt"
                 and "=" not in value.where)]
    return statistics.median(at_tt) if at_tt else None


def _figure(number):
    return "" if number is None else f"{number:.4g}"


def _cell(text):
    return text.replace("|", r"\|")


def _table(header, lines):
    rule = "|" + "---|" * len(header)
    return "\n".join(["| " + " | ".join(header) + " |", rule]
                     + ["| " + " | ".join(_cell(cell) for cell in line) + " |" for line in lines])


def _source(config, run, commit):
    command = f"signoff run {config}" + f" --out {run}" * (Path(run) != Path(RUN))
    state = f"commit {commit.removesuffix('-dirty')}" + " with uncommitted changes" * commit.endswith("-dirty")
    return f"`{command}` at {state}"


def results_table(pairs, words, config, run, commit):
    lines = []
    for row, group in pairs:
        if not row.measured:
            lines.append(["", _row_name(row), _limit(row), "not measured", "", "", "", _status(row)])
            continue
        spread = "" if row.least == row.greatest else f"{row.least} to {_with_unit(row.greatest, row.unit)}"
        lines.append([group[0].row, _row_name(row), _limit(row), _with_unit(row.worst, row.unit), row.where, spread,
                      _netlist(group, words), _status(row)])
    text = (f"Generated by `make tables` from the spec/table.md of {_source(config, run, commit)}. "
            "Worst is the value of least margin, and the range spans every corner and sample of the row.")
    header = ["Row", "Description", "Limit", "Worst", "At", "Range", "Netlist", "Status"]
    return textwrap.fill(text, 110, break_on_hyphens=False) + "\n\n" + _table(header, lines)


def electrical_table(pairs, words, config, run, commit):
    lines = []
    for row, group in pairs:
        if not row.measured:
            lines.append(["", _row_name(row), "", "not measured", "", "", row.unit, _limit(row), "", _status(row)])
            continue
        numbers = [value.value for value in group]
        lines.append([group[0].row, _row_name(row), _places(group), _figure(min(numbers)), _figure(_typical(group)),
                      _figure(max(numbers)), row.unit, _limit(row), _netlist(group, words), _status(row)])
    text = (f"Generated by `make tables` from the spec/table.md and spec/values.csv of {_source(config, run, commit)}. "
            "Minimum and maximum span every corner and mismatch sample that the row runs, and typical is the tt "
            "value (the median of the tt samples where the row runs on samples).")
    header = ["Row", "Parameter", "Corners", "Min", "Typ", "Max", "Unit", "Limit", "Netlist", "Status"]
    return textwrap.fill(text, 110, break_on_hyphens=False) + "\n\n" + _table(header, lines)


# MARKED BLOCKS

def replace_block(text, name, block, where):
    begin, end = f"<!-- BEGIN GENERATED {name} -->", f"<!-- END GENERATED {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"{where} needs one {begin} and, after it, one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="README results table and datasheet electrical table")
    parser.add_argument("--run", default=RUN, help=f"folder of the sign-off run (default {RUN})")
    parser.add_argument("--config", default=CONFIG, help=f"configuration that the run judged (default {CONFIG})")
    parser.add_argument("--commit", help="commit of the run, in place of the commit file in its folder")
    parser.add_argument("--readme", default=README)
    parser.add_argument("--datasheet", default=DATASHEET)
    args = parser.parse_args(argv)

    try:
        run = Path(args.run)
        rows = read_table(run / "spec" / "table.md")
        values = read_values(run / "spec" / "values.csv")
        commit = read_commit(run, args.commit)
        words = netlist_words(args.config)
        pairs = joined(rows, values)
        readme = Path(args.readme)
        datasheet = Path(args.datasheet)
        for path in (readme, datasheet):
            if not path.is_file():
                raise TableError(f"{path} does not exist")
        new_readme = replace_block(readme.read_text(), "results",
                                   results_table(pairs, words, args.config, args.run, commit), readme)
        new_datasheet = replace_block(datasheet.read_text(), "electrical",
                                      electrical_table(pairs, words, args.config, args.run, commit), datasheet)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    readme.write_text(new_readme)
    datasheet.write_text(new_datasheet)
    print(f"tables: {len(rows)} rows from {run} at {commit} into {readme} and {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
