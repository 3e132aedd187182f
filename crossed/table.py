"""Write doc/crossed_corners.md from the last run of crossed/crossed.toml."""

import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossed" / "crossed.toml"
RUN = ROOT / "build" / "signoff" / "crossed"
DOC = ROOT / "doc" / "crossed_corners.md"
COMMAND = "make crossed"

# page text
INTRODUCTION = """\
# Crossed corners

The three locked corners move process, supply, temperature and the passives together: tt,
slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C,
resistors and capacitors low). The specification's ranges also allow them to move against each
other, and some figures are worst there. The phase, for example, depends on R_D against fixed
coils, so the hot corners with high resistors pull it down and the cold ones with low resistors
push it up.

Each block's shortest bench is therefore also run at five crossings. They are judged by a
configuration of their own, `crossed/crossed.toml`, which stays out of `signoff/` so that CI
does not run it. Its limits are copied from the specification's rows and from the project rows
of `signoff/gwaps.toml`, and the locked corners are not repeated in it. The core is judged at
trim code 8 from `core_sp`, because the calibration, the model, noise and compression are not
run at these corners. No mismatch samples are drawn here either.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
"""

RESULTS = """
## Results

The table below is written by `crossed/table.py` from the last run of `{command}`, which runs
`signoff run crossed/crossed.toml -j 2` and then the script. The core, the trim DAC, the
detector and the comparator are simulated from their extractions and the reference from its
schematic, as in `signoff/gwaps.toml`. The status is signoff's verdict on the
worst value of each row, in its own words, which says "on the schematic" while any block is a
schematic. A bench that gave no figure at a corner is shown as "none", which signoff counts as a
failure.

"""


class TableError(Exception):
    pass


# run readers

def load_config(path=CONFIG):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise TableError(f"{path} lists no corners or no rows")
    return corners, rows


def margin(row, value):
    """Distance of a value inside the row's limits, negative outside; None for a reported row."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else None


def load_values(path, rows):
    """Values by row name and corner name, from signoff's values.csv.

    A bench may print several values of one row at a corner (both states, say), and the one
    closest to or furthest past the row's limits is kept, as signoff judges it.
    """
    if not path.exists():
        raise TableError(f"{path} is missing; run {COMMAND} first")
    by_name = {row["name"]: row for row in rows}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: {record['row']} at {record['where']} is not a number") from None
            key = (record["row"], record["where"])
            row = by_name.get(record["row"], {})
            if key in values and margin(row, value) is not None \
                    and margin(row, value) >= margin(row, values[key]):
                continue
            values[key] = value
    return values


def load_status(path, rows):
    """Status by row name, from the Status column of signoff's table.md, matched by the row's text."""
    if not path.exists():
        raise TableError(f"{path} is missing; run {COMMAND} first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise TableError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise TableError(f"{path} has no Row and Status columns")
    by_text = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == len(header):
            by_text[cells[header.index("Row")]] = cells[header.index("Status")]
    return {row["name"]: by_text.get(row.get("about", row["name"]), "not in the table") for row in rows}


def load_verdict(path):
    if not path.exists():
        return "no report"
    return json.loads(path.read_text()).get("verdict", "no verdict")


# page rendering

def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "reported"


def number(value):
    if value is None:
        return "none"
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def render(corners, rows, values, status, verdict):
    text = INTRODUCTION
    for corner in corners:
        passives = corner.get("res", "typ")
        text += (f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C "
                 f"| {passives} |\n")
    text += RESULTS.format(command=COMMAND)
    names = [corner["name"] for corner in corners]
    text += "| Row | Figure | Limit | Unit | " + " | ".join(names) + " | Status |\n"
    text += "|---" * (len(names) + 5) + "|\n"
    for row in rows:
        cells = [number(values.get((row["name"], name))) for name in names]
        text += (f"| {row['name']} | {row['figure']} | {limit_text(row)} | {row.get('unit', '')} | "
                 + " | ".join(cells) + f" | {status[row['name']]} |\n")
    text += f"\nThe run ended with {verdict}.\n"
    return text


def main(run=RUN, doc=DOC):
    corners, rows = load_config()
    values = load_values(run / "spec" / "values.csv", rows)
    status = load_status(run / "spec" / "table.md", rows)
    verdict = load_verdict(run / "report.json")
    doc.write_text(render(corners, rows, values, status, verdict))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"crossed/table.py: {error}")
