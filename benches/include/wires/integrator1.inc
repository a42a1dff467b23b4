* ----------------------------------------------------------------------------
* integrator1.inc          integrator1 wire estimates for the schematic run
* ----------------------------------------------------------------------------

* Summing nodes carry two resistor heads and a reset gate on about 50 um of
* metal, and the outputs the OTA's own wiring, the C1 plate lead and the
* route to R21.
xwsp      sump     vss  cparasitic  C=5f
xwsn      sumn     vss  cparasitic  C=5f
xwop      outp     vss  cparasitic  C=20f
xwon      outn     vss  cparasitic  C=20f
