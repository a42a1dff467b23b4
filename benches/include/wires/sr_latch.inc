* ----------------------------------------------------------------------------
* sr_latch.inc             Latch wire estimates for the schematic run
* ----------------------------------------------------------------------------

* Route to FF1's D and the other NAND
xwq       q        vss  cparasitic  C=2f
xwqn      qn       vss  cparasitic  C=2f
