* ----------------------------------------------------------------------------
* comparator.inc           Comparator wire estimates for the schematic run
* ----------------------------------------------------------------------------

* Cross-coupled wiring
xwcn      core_n   vss  cparasitic  C=1f
xwcp      core_p   vss  cparasitic  C=1f

* Short local straps
xwdn      drain_n  vss  cparasitic  C=0.5f
xwdp      drain_p  vss  cparasitic  C=0.5f
xwtail    tail     vss  cparasitic  C=0.5f

* About 20 um of route to the latch
xwon      outn     vss  cparasitic  C=2f
xwop      outp     vss  cparasitic  C=2f
