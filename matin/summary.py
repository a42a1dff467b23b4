# ----------------------------------------------------------------------------
# summary.py               Summaries of the long runs outside CI
# ----------------------------------------------------------------------------

import csv
import itertools
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

PERCENTILES = (1, 5, 50)


class SummaryError(Exception):
    """A run folder or configuration is missing or garbled, or a run gave no value."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_rows(configuration):
    """{name: row} of every [[spec]] in a configuration and the files that it includes."""
    rows, pending = {}, [Path(configuration)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise SummaryError(f"{path} is missing")
        text = tomllib.loads(path.read_text())
        for row in text.get("spec", []):
            rows[row["name"]] = row
        included = text.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
    return rows


def parse_where(where):
    """(corner, settings, sample) from a values.csv place such as 'slow vin_fs=-0.5 sample 3'."""
    words = where.split()
    if not words:
        raise SummaryError("a value has no place")
    corner, settings, sample = words[0], [], None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            try:
                sample = int(next(rest))
            except (StopIteration, ValueError):
                raise SummaryError(f"place {where!r} has no sample number") from None
        elif "=" in word:
            name, _, value = word.partition("=")
            settings.append((name, float(value)))
        else:
            raise SummaryError(f"place {where!r} is not understood")
    return corner, tuple(sorted(settings)), sample


def read_values(folder):
    """[(row, corner, settings, sample, value)] from a run folder's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SummaryError(f"{path} is missing")
    values = []
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                value = float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise SummaryError(f"{path} holds {line.get('value')!r} for {line.get('row')}") from None
            values.append((line["row"], *parse_where(line["where"]), value))
    return values


def settings_list(at):
    """Every combination of --at arguments such as 'vin_fs=-0.5,0.5 vcm=0.55,0.65', or one empty setting."""
    if not at:
        return [()]
    axes = []
    for part in at.split():
        name, _, values = part.partition("=")
        axes.append([(name, float(value)) for value in values.split(",")])
    return [tuple(sorted(combination)) for combination in itertools.product(*axes)]


def describe(corner, settings):
    return " ".join([corner] + [f"{name}={value:g}" for name, value in settings])


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def shortfall(row, value):
    """How far a value lies beyond the row's limits; negative inside them."""
    below = row["min"] - value if "min" in row else -math.inf
    above = value - row["max"] if "max" in row else -math.inf
    if below == above == -math.inf:
        raise SummaryError(f"row {row['name']} has no limit")
    return max(below, above)


def sample_statistics(row, samples):
    """Worst value and its sample, mean, sigma, percentiles and count outside the limits.

    samples is {sample number: value}.
    """
    if len(samples) < 2:
        raise SummaryError(f"row {row['name']} has {len(samples)} samples, too few for a spread")
    numbers = sorted(samples)
    values = np.array([samples[number] for number in numbers])
    worst = max(numbers, key=lambda number: shortfall(row, samples[number]))
    return {
        "worst": samples[worst],
        "worst_sample": worst,
        "mean": float(np.mean(values)),
        "sigma": float(np.std(values, ddof=1)),
        "percentiles": [float(value) for value in np.percentile(values, PERCENTILES)],
        "outside": sum(shortfall(row, value) > 0 for value in values),
        "count": len(values),
    }


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def samples_report(rows, values, name, nominal_name, corners, settings, count):
    """Table of a sampled row at each corner and setting, with the nominal row's value beside it."""
    row = rows[name]
    lines = [f"{name}: {row.get('about', row['figure'])}, {count} samples, limit {limit_text(row)}", "",
             "| Place | Nominal | Worst | Sample | Mean | Sigma | " +
             " | ".join(f"P{percent}" for percent in PERCENTILES) + " | Outside |",
             "|---" * (7 + len(PERCENTILES)) + "|"]
    missing = []
    for corner in corners:
        for setting in settings:
            samples = {sample: value for label, place, given, sample, value in values
                       if label == name and place == corner and given == setting and sample is not None}
            nominal = [value for label, place, given, sample, value in values
                       if label == nominal_name and place == corner and given == setting and sample is None]
            lost = sorted(set(range(1, count + 1)) - set(samples))
            if lost:
                missing.append(f"{describe(corner, setting)} samples {', '.join(map(str, lost))}")
            if len(samples) < 2:
                lines.append(f"| {describe(corner, setting)} | no values |" + " |" * (5 + len(PERCENTILES)))
                continue
            figures = sample_statistics(row, samples)
            lines.append("| " + " | ".join([
                describe(corner, setting),
                f"{nominal[0]:.4g}" if nominal else "not run",
                f"{figures['worst']:.4g}", str(figures["worst_sample"]),
                f"{figures['mean']:.4g}", f"{figures['sigma']:.3g}",
                *[f"{value:.4g}" for value in figures["percentiles"]],
                f"{figures['outside']} of {figures['count']}"]) + " |")
    return lines, missing


def crossings_report(rows, values, benches, corners, at):
    """Table of every unsampled row of these benches at each corner, with the worst place marked."""
    chosen = [row for row in rows.values() if row["figure"].split(".")[0] in benches and "samples" not in row]
    lines = ["Rows of " + ", ".join(benches) + " at the range crossings, without mismatch", "",
             "| Row | Limit | " + " | ".join(corners) + " | Worst |", "|---" * (len(corners) + 3) + "|"]
    missing = []
    for row in sorted(chosen, key=lambda row: (benches.index(row["figure"].split(".")[0]), row["name"])):
        name = row["name"]
        # A row with settings of its own in the configuration (the quantizer's input
        # common modes) is read at whichever of them the run gave.
        own = bool(row.get("at")) and not (at and at.partition("=")[0] in row["at"])
        wanted = settings_list(at) if at and at.partition("=")[0] in row.get("at", {}) else [()]
        cells, worst = [], None
        for corner in corners:
            found = []
            for setting in wanted:
                match = [(value, given) for label, place, given, sample, value in values
                         if label == name and place == corner and sample is None and (own or given == setting)]
                if not match:
                    missing.append(f"{name} at {describe(corner, setting)}")
                    continue
                for value, given in match:
                    found.append(value)
                    if worst is None or shortfall(row, value) > shortfall(row, worst[0]):
                        worst = (value, describe(corner, given))
            cells.append(", ".join(f"{value:.4g}" for value in found) if found else "no value")
        text = f"{worst[0]:.4g} at {worst[1]}" if worst else "none"
        lines.append(f"| `{name}` | {limit_text(row)} | " + " | ".join(cells) + f" | {text} |")
    return lines, missing


def places_report(rows, values, name, corners, settings):
    """One row's value at every corner and setting, with the worst place."""
    row = rows[name]
    lines = [f"{name}: {row.get('about', row['figure'])}, limit {limit_text(row)}", "",
             "| Place | Value | Status |", "|---|---|---|"]
    missing, worst = [], None
    for corner in corners:
        for setting in settings:
            found = [value for label, place, given, sample, value in values
                     if label == name and place == corner and given == setting and sample is None]
            if len(found) != 1:
                missing.append(describe(corner, setting))
                lines.append(f"| {describe(corner, setting)} | no value | |")
                continue
            value = found[0]
            lines.append(f"| {describe(corner, setting)} | {value:.4g} | "
                         f"{'outside' if shortfall(row, value) > 0 else 'inside'} |")
            if worst is None or shortfall(row, value) > shortfall(row, worst[0]):
                worst = (value, describe(corner, setting))
    lines += ["", f"Worst: {worst[0]:.4g} at {worst[1]}" if worst else "Worst: none"]
    return lines, missing


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

USAGE = """usage:
  python3 -m matin.summary samples CONFIG ROW NOMINAL_ROW CORNERS SAMPLES AT FOLDER
  python3 -m matin.summary crossings CONFIG BENCHES CORNERS AT FOLDER...
  python3 -m matin.summary places CONFIG ROW CORNERS AT FOLDER
CORNERS and BENCHES are comma lists; AT is NAME=V1,V2 or -, and places takes
several in one argument, such as 'vin_fs=-0.5,0.5 vcm=0.55,0.65'."""


def main(argv):
    try:
        if len(argv) == 8 and argv[0] == "samples":
            _, configuration, name, nominal, corners, count, at, folder = argv
            rows = read_rows(configuration)
            if name not in rows:
                raise SummaryError(f"{configuration} has no row {name}")
            lines, missing = samples_report(rows, read_values(folder), name, nominal, corners.split(","),
                                            settings_list("" if at == "-" else at), int(count))
        elif len(argv) >= 6 and argv[0] == "crossings":
            _, configuration, benches, corners, at, *folders = argv
            values = [value for folder in folders for value in read_values(folder)]
            lines, missing = crossings_report(read_rows(configuration), values, benches.split(","),
                                              corners.split(","), "" if at == "-" else at)
        elif len(argv) == 6 and argv[0] == "places":
            _, configuration, name, corners, at, folder = argv
            rows = read_rows(configuration)
            if name not in rows:
                raise SummaryError(f"{configuration} has no row {name}")
            lines, missing = places_report(rows, read_values(folder), name, corners.split(","),
                                           settings_list("" if at == "-" else at))
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except SummaryError as reason:
        print(f"summary failed: {reason}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if missing:
        # A run that gave no value is listed and fails the target.
        print("\nNo value from: " + "; ".join(missing))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
