#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# dc_schematic.sh          DC accuracy with integrator1 on its schematic
# ----------------------------------------------------------------------------
set -euo pipefail

root=$PWD
deck=$SIGNOFF_DIR/dc_schematic.sp

# Deck
# ngspice keeps the first definition of a subcircuit, so the schematic views
# of integrator1 and its OTA are read ahead of the configured netlist, which
# holds the extracted integrator1. The schematic is renamed and wrapped with
# its wire estimates. The kit cells of the quantizer and the modulator come
# from the kit's own netlist.
{
    echo "MATIN DC accuracy, every block from its schematic"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $root/build/xschem/ota.spice"
    sed -e 's/^\.subckt integrator1 /.subckt integrator1_schematic /' \
        -e 's/^\.ends integrator1$/.ends integrator1_schematic/' "$root/spice/integrator1.spice"
    echo ".include $root/benches/include/integrator1_wired.inc"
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
