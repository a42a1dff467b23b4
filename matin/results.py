# ----------------------------------------------------------------------------
# results.py               README results table from a sign-off run
# ----------------------------------------------------------------------------

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

START = "<!-- results: made by make results from the last signoff run -->"
END   = "<!-- end of results -->"


def rows(configuration):
    """(name, figure) of every row, locked ones first, from the configuration and what it includes."""
    text = tomllib.loads(Path(configuration).read_text())
    locked = tomllib.loads(Path(text["include"]).read_text()).get("spec", [])
    return [(row["name"], row["figure"], row.get("stretch", False)) for row in locked + text.get("spec", [])]


def drawn_benches(configuration, runs):
    """Benches whose runs held the extracted integrator1.

    signoff's values.csv calls a run schematic while any block of it is a schematic, so the run folders'
    cell netlists are read instead. A command bench writes its own deck, and dc_schematic reads every
    schematic ahead of the configured netlist, so a command bench never counts.
    """
    text = tomllib.loads(Path(configuration).read_text())
    commands = {bench["name"] for bench in text.get("bench", []) if "command" in bench}
    drawn = set()
    for cells in Path(runs).glob("*/*/cells.spice"):
        bench = cells.parent.parent.name
        if bench not in commands and "extracted by Magic" in cells.read_text():
            drawn.add(bench)
    return drawn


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
            status, text = stretch.get(name, ("not run", ""))
            status = f"stretch, {status}"
        elif name in items:
            text = items[name]["text"]
            status = "met" if items[name]["status"] == "pass" else "open" if f"matin:spec:{name}" in open_items else "missed"
        else:
            text, status = "", "not run"
        if "there is no [[bench]]" in text:
            text, status = "", "not built"
        view = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlist"}.get(views.get(name), "")
        if view == "schematic" and bench in drawn:
            view = "integrator1 extracted, other blocks schematic"
        lines.append(f"| `{name}` | {text} | {status} | {view} | `{bench}` |")
    return "\n".join(lines)


def main(argv):
    report, configuration, readme = argv if argv else ("build/signoff/matin/report.json", "signoff/matin.toml", "README.md")
    text = Path(readme).read_text()
    if START not in text or END not in text:
        print(f"{readme} has no results markers", file=sys.stderr)
        return 1
    made = table(report, configuration, pending("signoff/pending"))
    head, rest = text.split(START, 1)
    Path(readme).write_text(head + START + "\n\n" + made + "\n\n" + END + rest.split(END, 1)[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
