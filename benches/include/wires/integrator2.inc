* ----------------------------------------------------------------------------
* integrator2.inc          integrator2 wire estimates for the schematic run
* ----------------------------------------------------------------------------

* Summing nodes gather four resistor heads and a reset gate on about 80 um
* of metal. The outputs add the OTA's own wiring (three drains and two gates
* on about 100 um), the C2 plate lead and the route to the comparator.
xwsp      sump     vss  cparasitic  C=8f
xwsn      sumn     vss  cparasitic  C=8f
xwop      outp     vss  cparasitic  C=20f
xwon      outn     vss  cparasitic  C=20f
