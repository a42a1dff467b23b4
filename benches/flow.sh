#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh                  Decimator slack and routing from the OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:-$root/build/flow}

# Flow
# A previous run in the same folder would let make skip the steps, so the
# flow always starts from an empty folder.
rm -rf "$work/orfs"
bash "$root/flow/decimator.sh" "$work/orfs"

# Gate-level activity
# The routed netlist runs without delays, because Icarus cannot take the
# kit's specify blocks, so the adders' glitches are not counted.
results="$work/orfs/results/ihp-sg13g2/decimator/base"
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
iverilog -g2012 -o "$work/orfs/activity.vvp" "$root/flow/activity_tb.sv" "$results/6_final.v" \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$work/orfs/activity.log" 2>&1 \
    || { tail -20 "$work/orfs/activity.log"; exit 1; }
(cd "$work/orfs" && vvp -n activity.vvp >> activity.log 2>&1) || { tail -20 "$work/orfs/activity.log"; exit 1; }
grep -q '^activity_cycles = 4096$' "$work/orfs/activity.log" || { tail -20 "$work/orfs/activity.log"; exit 1; }

# Power at typical
# The flow's own report is at its slow and fast libraries, so the routed
# block is read again with the 1.2 V, 25 C library and its extracted wires,
# once with the simulated activity and once without vectors.
power() {
    env RESULTS="$results" PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" "$@" \
        openroad -no_init -exit "$root/flow/power.tcl" >> "$work/orfs/power.log" 2>&1 \
        || { tail -20 "$work/orfs/power.log"; exit 1; }
}
power VCD="$work/orfs/activity.vcd" ANNOTATION="$work/orfs/annotation.txt" POWER_JSON="$work/orfs/power.json"
power POWER_JSON="$work/orfs/power_vectorless.json"

# Figures
# The flow times both corners in one session, and its final report gives
# the worst slack over them.
python3 - "$work/orfs/logs/ihp-sg13g2/decimator/base" "$work/orfs" <<'PYTHON'
import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1])
figures = [
    ("setup_slack_ns", "6_report.json",  "finish__timing__setup__ws"),
    ("hold_slack_ns",  "6_report.json",  "finish__timing__hold__ws"),
    ("violations",     "5_2_route.json", "detailedroute__route__drc_errors"),
]
for name, report, key in figures:
    path = logs / report
    if not path.is_file():
        sys.exit(f"{path} is missing")
    value = json.loads(path.read_text()).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"{path} gives no number for {key}")
    print(f"{name} = {value:g}")

# Power
# Every cell pin must carry simulated activity, or the figure would mix in
# OpenSTA's defaults.
work = Path(sys.argv[2])
annotation = work / "annotation.txt"
counts = {}
if annotation.is_file():
    for line in annotation.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[1].isdigit():
            counts[words[0]] = int(words[1])
if counts.get("vcd", 0) == 0 or counts.get("unannotated") != 0:
    sys.exit(f"{annotation} does not show every pin annotated from the simulation")

for name, report in (("power_uw", "power.json"), ("power_vectorless_uw", "power_vectorless.json")):
    path = work / report
    if not path.is_file():
        sys.exit(f"{path} is missing")
    try:
        total = json.loads(path.read_text())["Total"]["total"]
    except (ValueError, KeyError, TypeError):
        sys.exit(f"{path} gives no total power")
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total) or total <= 0:
        sys.exit(f"{path} gives no total power")
    print(f"{name} = {total * 1e6:.2f}")
print(f"power_pins_annotated = {counts['vcd']}")
PYTHON
