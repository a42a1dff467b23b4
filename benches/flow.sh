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

# Figures
# The flow times both corners in one session, and its final report gives
# the worst slack over them.
python3 - "$work/orfs/logs/ihp-sg13g2/decimator/base" <<'PYTHON'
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
PYTHON
