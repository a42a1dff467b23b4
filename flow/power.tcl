# ----------------------------------------------------------------------------
# power.tcl                Decimator power at typical from the routed block
# ----------------------------------------------------------------------------

set results  $::env(RESULTS)
set platform $::env(PLATFORM_DIR)

read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
source       $platform/setRC.tcl
read_spef    $results/6_final.spef

# Activity
# With a VCD every cell pin takes its simulated activity. Without one, bs
# toggles once a period, its busiest pattern, rst_n stays high and OpenSTA
# propagates the rest, which overstates the adders' activity.
if {[info exists ::env(VCD)]} {
    read_vcd -scope activity_tb/dut $::env(VCD)
    report_activity_annotation > $::env(ANNOTATION)
} else {
    set_power_activity -input_ports bs    -activity 1.0 -duty 0.5
    set_power_activity -input_ports rst_n -activity 0   -duty 1
}

report_power -format json > $::env(POWER_JSON)
