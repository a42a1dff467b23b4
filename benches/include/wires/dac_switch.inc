* ----------------------------------------------------------------------------
* dac_switch.inc           DAC switch wire estimates for the schematic run
* ----------------------------------------------------------------------------

xwd       d        vss  cparasitic  C=1f
xwdb      db       vss  cparasitic  C=2f
xwout     out      vss  cparasitic  C=2f
