# =============================================================================
# report.py  Corner grid record from a signoff sim run
# =============================================================================

from __future__ import annotations

import argparse
import csv
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field

SCRIPT = "corners/report.py"

SUPPRESSION_FLOOR = 32.0     # dBc at either band edge, nominal
OUTPUT_FLOOR      = 0.25     # V, differential 2f output, nominal
EDGE_ROWS         = ("fund_supp_1000mhz", "fund_supp_1250mhz")
OUTPUT_ROW        = "vout_2f"
EDGED_PREFIX      = "edged_"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
INFO_KEYS     = ("command", "commit", "started")
LAST_LINE     = "Not a sign-off."

WHERE = re.compile(r"^(\S+?)(?: sample (\d+))?$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
COUNTS = re.compile(r"; (\d+) values from \S+ to \S+(?:, (\d+) outside)?$")


class RecordError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    unit: str
    samples: int
    stretch: bool
    limit: str = ""
    worst: str = ""
    where: str = ""
    least: str = ""
    greatest: str = ""
    status: str = ""
    text: str = ""
    values: list = field(default_factory=list)


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_text(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: file is missing")
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None


def read_config(path):
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not valid TOML ({error})") from None
    corners = config.get("corner")
    specs = config.get("spec")
    if not corners or not specs:
        raise RecordError(f"{path}: no corners or no [[spec]] rows")
    rows = {}
    for spec in specs:
        row = Row(spec["name"], spec["about"], spec.get("unit", ""),
                  spec.get("samples", 0), spec.get("stretch", False))
        rows[row.name] = row
    abouts = [row.about for row in rows.values()]
    if len(set(abouts)) != len(abouts):
        raise RecordError(f"{path}: two rows share an about text, so the table cannot be read")
    return corners, rows


def read_info(path):
    info = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        key, equals, value = line.partition(" = ")
        if not equals or key not in INFO_KEYS or not value.strip():
            raise RecordError(f"{path}:{number}: unparsed line {line!r}")
        info[key] = value.strip()
    missing = [key for key in INFO_KEYS if key not in info]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return info


def split_where(where, source):
    match = WHERE.match(where)
    if not match:
        raise RecordError(f"{source}: unparsed place {where!r}")
    return match[1], int(match[2]) if match[2] else None


def read_values(path, rows):
    lines = read_text(path).splitlines()
    if not lines or next(csv.reader([lines[0]])) != VALUES_HEADER:
        raise RecordError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        source = f"{path}:{number}"
        if len(fields) != len(VALUES_HEADER):
            raise RecordError(f"{source}: garbled line, {len(fields)} fields")
        name, where, value, unit, netlist = fields
        if name not in rows:
            raise RecordError(f"{source}: row {name!r} is not in the grid configuration")
        try:
            number_value = float(value)
        except ValueError:
            raise RecordError(f"{source}: value {value!r} is not a number") from None
        if not math.isfinite(number_value) or not netlist:
            raise RecordError(f"{source}: no finite value or no netlist tag")
        corner, sample = split_where(where, source)
        rows[name].values.append((corner, sample, number_value, netlist))


def read_table(path, rows):
    by_about = {row.about: row for row in rows.values()}
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no table")
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if cells[0] != TABLE_HEADER:
        raise RecordError(f"{path}:1: header is not {' | '.join(TABLE_HEADER)}")
    found = []
    for number, fields in enumerate(cells[2:], start=3):
        if len(fields) != len(TABLE_HEADER):
            raise RecordError(f"{path}:{number}: garbled line, {len(fields)} cells")
        row = by_about.get(fields[0])
        if row is None:
            raise RecordError(f"{path}:{number}: row {fields[0]!r} is not in the grid configuration")
        (row.limit, row.worst, _, row.where, row.least, row.greatest,
         row.status) = fields[1:]
        if not row.status:
            raise RecordError(f"{path}:{number}: no status")
        found.append(row.name)
    return found


def read_log(path, rows):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(LAST_LINE):
        raise RecordError(f"{path}: the run did not finish (no closing '{LAST_LINE}' line)")
    found = []
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match or match[1] not in rows:
            raise RecordError(f"{path}: unparsed row line {line[:80]!r}")
        rows[match[1]].text = match[3]
        found.append(match[1])
    return found


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def failed(row):
    return not row.status.startswith(("met", "measured"))


def netlist_of(row):
    if not row.where:
        return "none"
    corner, sample = split_where(row.where, f"row {row.name}")
    for place in row.values:
        if place[:2] == (corner, sample):
            return place[3]
    raise RecordError(f"row {row.name}: no value at its worst place {row.where!r}")


def nominal(row):
    return {corner: value for corner, sample, value, _ in row.values if sample is None}


def tag(row):
    tags = sorted({place[3] for place in row.values})
    return ", ".join(tags) if tags else "none"


def sample_text(where):
    corner, sample = split_where(where, "worst place") if where else ("", None)
    return corner, "nominal" if sample is None else str(sample)


def yield_of(row):
    sampled = [place for place in row.values if place[1] is not None]
    match = COUNTS.search(row.text)
    if not match:
        raise RecordError(f"row {row.name}: no sample count in signoff's line {row.text[:80]!r}")
    count = int(match[1])
    if count != len(sampled):
        raise RecordError(f"row {row.name}: signoff counts {count} values, "
                          f"values.csv holds {len(sampled)} samples")
    outside = int(match[2] or 0)
    return count, count - outside


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def table(header, body):
    widths = [max(len(str(line[column])) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def text(line):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
    return [rule, text(header), rule] + [text(line) for line in body] + [rule, ""]


def cell(value):
    return value if value not in ("", None) else "none"


def span(row):
    return f"{row.least} to {row.greatest}" if row.least else "none"


def paragraph(text):
    return textwrap.wrap(text, 79) + [""]


def section(number, title):
    heading = f"{number}. {title}"
    return [heading, "-" * len(heading), ""]


def record(info, corners, rows, ran, subset):
    names = [row.name for row in rows.values() if row.name in ran]
    left_out = [row.name for row in rows.values() if row.name not in ran]
    seen = {place[0] for name in names for place in rows[name].values}
    grid = [corner for corner in corners if corner["name"] in seen]

    lines = [
        f".. Generated by {SCRIPT} through make corners. Do not edit.",
        f".. Run started {info['started']} at commit {info['commit']}.",
        "",
        "NONDA corner grid record",
        "========================",
        "",
    ]
    lines += paragraph(f"This record is generated by ``{SCRIPT}`` through ``make corners`` "
                       f"from the signoff run started {info['started']} at commit "
                       f"{info['commit']}. The run was made with the command below.")
    lines += ["::", "", f"    {info['command']}", ""]
    if subset:
        lines += paragraph("The run covers a subset of the grid, so it is no record of the design.")

    # grid corners
    lines += section(1, "Corners")
    lines += paragraph("The corners below were simulated in this run.")
    body = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
             corner.get("res", "nominal")] for corner in grid]
    lines += table(["Corner", "Process", "Supply V", "Temperature C", "R and C"], body)

    # every row
    lines += section(2, "Rows")
    lines += paragraph("Each row's worst figure is given below with its place, the range "
                       "of its values and the netlist that signoff simulated.")
    body = []
    for name in names:
        row = rows[name]
        corner, sample = sample_text(row.where)
        body.append([name, cell(row.limit), cell(row.worst), span(row), row.unit,
                     cell(corner), cell(sample), netlist_of(row), row.status])
    lines += table(["Row", "Limit", "Worst", "Range", "Unit", "Corner", "Sample", "Netlist",
                    "Status"], body)
    if left_out:
        lines += paragraph("These grid rows were left out of this run: " + ", ".join(left_out) + ".")

    # band edges
    edge_rows = [rows[name] for name in EDGE_ROWS + (OUTPUT_ROW,) if name in ran]
    pending = []
    lines += section(3, "Band edges")
    if len(edge_rows) == 3:
        low, high, output = (nominal(row) for row in edge_rows)
        lines += paragraph(f"The nominal fundamental suppression at each band edge and the 2f "
                           f"output (worst of the three tones) are given below for every "
                           f"corner. A point is pending when the suppression is under "
                           f"{SUPPRESSION_FLOOR:g} dBc at either edge or the output is under "
                           f"{OUTPUT_FLOOR * 1e3:g} mVpp.")
        body = []
        for corner in grid:
            name = corner["name"]
            if name not in low or name not in high or name not in output:
                raise RecordError(f"corner {name}: the band bench left no nominal edge or output figure")
            misses = []
            if min(low[name], high[name]) < SUPPRESSION_FLOOR:
                misses.append(f"suppression under {SUPPRESSION_FLOOR:g} dBc")
            if output[name] < OUTPUT_FLOOR:
                misses.append(f"output under {OUTPUT_FLOOR * 1e3:g} mVpp")
            if misses:
                pending.append((name, misses))
            body.append([name, f"{low[name]:.2f}", f"{high[name]:.2f}",
                         f"{output[name] * 1e3:.0f}", "pending" if misses else "met"])
        lines += table(["Corner", "1.0 GHz dBc", "1.25 GHz dBc", "2f output mVpp", "Grid bar"], body)
        netlists = sorted({tag(row) for row in edge_rows})
        lines += paragraph(f"Every figure above comes from the {', '.join(netlists)} netlist.")
    else:
        lines += paragraph("The band bench was left out of this run.")

    # pending grid points
    lines += section(4, "Pending grid points")
    if len(edge_rows) != 3:
        lines += paragraph("No grid point was judged, because the band bench was left out.")
    elif pending:
        lines += paragraph("The grid points below miss the grid's bar and go on the pending list.")
        lines += [f"- {name}: {' and '.join(misses)}" for name, misses in pending] + [""]
    else:
        lines += paragraph("No grid point misses the grid's bar.")

    # mismatch
    lines += section(5, "Mismatch yield")
    sampled = [rows[name] for name in names if rows[name].samples]
    if sampled:
        lines += paragraph("The mismatch rows are given below with the samples that signoff "
                           "passed, the worst sample and the range over the samples.")
        body = []
        for row in sampled:
            count, passing = yield_of(row)
            places = sorted({place[0] for place in row.values if place[1] is not None})
            body.append([row.name, cell(row.limit), ", ".join(places),
                         f"{passing} of {count}" if row.limit != "no limit" else f"{count} measured",
                         cell(row.worst), cell(row.where), span(row), row.unit,
                         netlist_of(row)])
        lines += table(["Row", "Limit", "Corners", "Passing", "Worst", "Worst at", "Range", "Unit",
                        "Netlist"], body)
    else:
        lines += paragraph("No mismatch row was run.")

    # edged clock
    lines += section(6, "Edged clock")
    edged = [rows[name] for name in names if name.startswith(EDGED_PREFIX)]
    if edged:
        places = [corner["name"] for corner in grid
                  if any(corner["name"] in nominal(row) for row in edged)]
        lines += paragraph("The band bench driven by a trapezoid clock gave the figures below. "
                           "They are recorded only and gate nothing.")
        body = []
        for row in edged:
            values = nominal(row)
            body.append([row.about, row.unit] +
                        [f"{values[place]:.4g}" if place in values else ".." for place in places] +
                        [tag(row)])
        lines += table(["Figure", "Unit"] + places + ["Netlist"], body)
    else:
        lines += paragraph("The edged clock bench was left out of this run.")

    # failures
    lines += section(7, "Failures")
    binding = [rows[name] for name in names if failed(rows[name]) and not rows[name].stretch
               or rows[name].status == "not measured"]
    stretch = [rows[name] for name in names if failed(rows[name]) and rows[name].stretch
               and rows[name].status != "not measured"]
    if binding:
        lines += paragraph("The rows below failed, as signoff reported them.")
        lines += [f"- {row.name}, {row.status}: {row.text or row.worst}" for row in binding] + [""]
    else:
        lines += paragraph("No binding row failed.")
    if stretch:
        lines += paragraph("The stretch rows below were missed. They gate nothing.")
        lines += [f"- {row.name}, {row.status}: {row.text or row.worst}" for row in stretch] + [""]
    return "\n".join(lines).rstrip() + "\n"


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def build(arguments):
    corners, rows = read_config(arguments.config)
    info = read_info(arguments.info)
    spec = os.path.join(arguments.run, "spec")
    read_values(os.path.join(spec, "values.csv"), rows)
    in_table = read_table(os.path.join(spec, "table.md"), rows)
    in_log = read_log(arguments.log, rows)
    if sorted(in_table) != sorted(in_log):
        raise RecordError(f"table.md and {arguments.log} name different rows")
    if not in_table:
        raise RecordError("the run judged no row")
    left_out = [name for name in rows if name not in in_table]
    if left_out and not arguments.subset:
        raise RecordError(f"rows missing from a whole-grid run: {', '.join(left_out)}")
    return record(info, corners, rows, set(in_table), arguments.subset)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SCRIPT)
    parser.add_argument("--config", default="corners/grid.toml")
    parser.add_argument("--run", default="build/corners/grid")
    parser.add_argument("--log", default="build/corners/signoff.log")
    parser.add_argument("--info", default="build/corners/run.info")
    parser.add_argument("--out", default="doc/corners.rst")
    parser.add_argument("--subset", action="store_true")
    arguments = parser.parse_args(argv)

    # A stale record would pass for this run's, so it goes on any error.
    try:
        text = build(arguments)
    except RecordError as error:
        print(f"report: {error}", file=sys.stderr)
        if os.path.exists(arguments.out):
            os.remove(arguments.out)
            print(f"report: removed the old {arguments.out}", file=sys.stderr)
        return 2

    temporary = arguments.out + ".part"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(temporary, arguments.out)
    print(f"report: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
