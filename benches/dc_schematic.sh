#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# dc_schematic.sh          DC accuracy with every block on its schematic
# ----------------------------------------------------------------------------
set -euo pipefail

root=$PWD
deck=$SIGNOFF_DIR/dc_schematic.sp
wires=$root/benches/include/wires

# Schematic of one cell with its wire estimates added before its .ends
wired() {
    local cell=$1 netlist=$2
    awk -v cell="$cell" -v wires="$wires/$cell.inc" '
        tolower($1) == ".subckt" { inside = ($2 == cell) }
        tolower($1) == ".ends" && inside {
            while ((getline line < wires) > 0) print line
            inside = 0
        }
        { print }' "$netlist"
}

# Deck
# ngspice keeps the first definition of a subcircuit, so the schematic views
# are read ahead of the configured netlist, which holds the drawn blocks'
# extractions. The drawn blocks carry no wire estimates, so they are added
# here. The kit cells come from the kit's own netlist.
{
    echo "MATIN DC accuracy, every block from its schematic"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $root/build/xschem/ota.spice"
    for cell in comparator sr_latch dac_switch; do
        wired $cell "$root/build/xschem/$cell.spice"
    done
    for cell in integrator1 integrator2; do
        wired $cell "$root/spice/$cell.spice"
    done
    cat "$root/spice/quantizer.spice" "$root/spice/dac.spice"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    sed -e '1d' -e '/^\.end$/d' -e "s|^\.include include/|.include $root/benches/include/|" "$root/benches/dc_accuracy.sp"
    echo ".param vin_fs = $SIGNOFF_VIN_FS"
    echo ".end"
} > "$deck"

# Simulation
cd "$SIGNOFF_DIR"
ngspice -b "$deck" > ngspice.log 2>&1 || { tail -20 ngspice.log; exit 1; }
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted' ngspice.log; then
    grep -E '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted' ngspice.log | head -5
    exit 1
fi

# Figure
cd "$root"
python3 -m matin.measure dc_error
