# ----------------------------------------------------------------------------
# results.py               Results tables from a sign-off run
# ----------------------------------------------------------------------------

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

START = "<!-- results: made by make results from the last signoff run -->"
END   = "<!-- end of results -->"
SHEET_START = ".. results: made by make results from the last signoff run"
SHEET_END   = ".. end of results"


def specs(configuration):
    """Every row, locked ones first, from the configuration and what it includes."""
    text = tomllib.loads(Path(configuration).read_text())
    locked = tomllib.loads(Path(text["include"]).read_text()).get("spec", [])
    return locked + text.get("spec", [])


def rows(configuration):
    """(name, figure) of every row, locked ones first, from the configuration and what it includes."""
    return [(row["name"], row["figure"], row.get("stretch", False)) for row in specs(configuration)]


def margin(value, low=None, high=None):
    """Distance of a value inside its limits, negative outside."""
    if low is None and high is None:
        raise ValueError("a row has neither limit")
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    return min(distances)


def worst(values, low=None, high=None):
    """(value, place) with the least margin from [(value, place), ...]."""
    if not values:
        raise ValueError("a row has no values")
    return min(values, key=lambda item: margin(item[0], low, high))


CORE = ("integrator1", "integrator2", "quantizer", "dac")


def drawn_benches(configuration, runs):
    """{bench: drawn blocks that its runs held as their extraction}.

    signoff's values.csv calls a run schematic while any block of it is a schematic, so the run folders'
    cell netlists are read instead. A command bench writes its own deck from the configured netlist of
    the cells that it lists, and dc_schematic reads every schematic ahead of it, so it holds none.
    """
    text = tomllib.loads(Path(configuration).read_text())
    layouts = {cell["name"] for cell in text.get("cell", []) if cell.get("layout")}
    drawn = {"dc_schematic": set()}
    for bench in text.get("bench", []):
        if "command" in bench and bench["name"] != "dc_schematic":
            cells = bench.get("cell", [])
            cells = cells if isinstance(cells, list) else [cells]
            drawn[bench["name"]] = {cell for cell in cells if cell in layouts}
    for cells in Path(runs).glob("*/*/cells.spice"):
        bench = cells.parent.parent.name
        if bench not in drawn:
            found = re.findall(r"^\* (\w+), extracted by Magic", cells.read_text(), re.M)
            drawn.setdefault(bench, set()).update(found)
    return drawn


def held(blocks):
    """Words for the drawn blocks that a run held extracted; a bench holds only the blocks it needs."""
    if set(CORE) <= blocks:
        return "core extracted"
    if not blocks:
        return "schematic"
    return ", ".join(sorted(blocks)) + " extracted"


def source(bench, netlist, drawn):
    """What a figure comes from: the model, the RTL, the routed block, a schematic or an extraction."""
    blocks = drawn.get(bench, set())
    special = {"model": f"model, block parameters with the {held(blocks)}",
               "agreement": f"model against the modulator with the {held(blocks)}",
               "supply_spur": f"{held(blocks)}; model beside it",
               "decimator": "RTL", "flow": "routed decimator"}
    if bench in special:
        return special[bench].replace("the schematic", "schematics")
    if netlist == "schematic" and not blocks:
        return "schematic"
    if netlist in ("schematic", "layout", "configured"):
        return held(blocks) if blocks else "extracted layout"
    return {"configured": "configured netlist"}.get(netlist, "")


def pending(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def table(report, configuration, open_items):
    spec = json.loads(Path(report).read_text())["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    stretch = {}
    for note in spec.get("notes", []):
        if match := re.match(r"stretch row (\S+), ([^:]+): (.*)", note):
            stretch[match[1]] = (match[2], match[3])
    with open(Path(report).parent / "spec" / "values.csv", newline="") as stream:
        views = {line["row"]: line["netlist"] for line in csv.DictReader(stream)}
    drawn = drawn_benches(configuration, Path(report).parent / "spec")
    lines = ["| Row | Worst value and where | Status | From | Bench |", "|---|---|---|---|---|"]
    for name, figure, is_stretch in rows(configuration):
        bench = figure.split(".")[0]
        if is_stretch:
            # The note's own view words ("on the schematic") are left out, because the From column
            # gives the view of each run.
            status, text = stretch.get(name, ("not run", ""))
            status = "stretch, " + re.sub(r"\s+on the \w+$", "", status)
        elif name in items:
            text = items[name]["text"]
            status = "met" if items[name]["status"] == "pass" else "open" if f"matin:spec:{name}" in open_items else "missed"
        else:
            text, status = "", "not run"
        if "there is no [[bench]]" in text:
            text, status = "", "not built"
        view = source(bench, views.get(name), drawn) if name in views else ""
        lines.append(f"| `{name}` | {text} | {status} | {view} | `{bench}` |")
    return "\n".join(lines)


def sheet_table(report, configuration):
    """Datasheet list-table of every row that has values: worst figure, limit, margin, place and view."""
    with open(Path(report).parent / "spec" / "values.csv", newline="") as stream:
        lines = list(csv.DictReader(stream))
    drawn = drawn_benches(configuration, Path(report).parent / "spec")
    views = {line["row"]: line["netlist"] for line in lines}
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 22 14 14 12 22 16", "",
           "   * - Row", "     - Worst", "     - Limit", "     - Margin", "     - Where", "     - From"]
    for row in specs(configuration):
        values = [(float(line["value"]), line["where"]) for line in lines
                  if line["row"] == row["name"] and line["value"] not in ("", "void")]
        if not values:
            continue
        low, high = row.get("min"), row.get("max")
        value, where = worst(values, low, high)
        if row.get("statistic"):
            where = f"{where}, {row['statistic']}"
        limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
        limit = limit if low is not None and high is not None else (f">= {low:g}" if low is not None else f"<= {high:g}")
        bench = row["figure"].split(".")[0]
        view = source(bench, views.get(row["name"]), drawn)
        limit += " (stretch)" if row.get("stretch") else ""
        out += [f"   * - ``{row['name']}``", f"     - {value:.4g} {row.get('unit', '')}", f"     - {limit}",
                f"     - {margin(value, low, high):.3g}", f"     - {where}", f"     - {view}"]
    return "\n".join(out)


def _replace(path, start, end, made):
    text = Path(path).read_text()
    if start not in text or end not in text:
        raise ValueError(f"{path} has no results markers")
    head, rest = text.split(start, 1)
    Path(path).write_text(head + start + "\n\n" + made + "\n\n" + end + rest.split(end, 1)[1])


def main(argv):
    report, configuration, readme, sheet = argv if argv else (
        "build/signoff/matin/report.json", "signoff/matin.toml", "README.md", "doc/datasheet.rst")
    try:
        _replace(readme, START, END, table(report, configuration, pending("signoff/pending")))
        _replace(sheet, SHEET_START, SHEET_END, sheet_table(report, configuration))
    except (ValueError, OSError) as reason:
        print(reason, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
