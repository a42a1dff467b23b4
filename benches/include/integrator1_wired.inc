* ----------------------------------------------------------------------------
* integrator1_wired.inc    Schematic integrator1 with estimated wire loads
* ----------------------------------------------------------------------------

* The drawn integrator1 carries no wire estimates, because its extraction
* holds the real ones. The schematic run wraps it with them. Summing nodes
* carry two resistor heads and a reset gate on about 50 um of metal, and the
* outputs the OTA's own wiring, the C1 plate lead and the route to R21.
.subckt integrator1 inp inn dacp dacn sump sumn gp gn outp outn rst vdd vss
xcore     inp inn dacp dacn sump sumn gp gn outp outn rst vdd vss  integrator1_schematic
xwsp      sump    vss  cparasitic  C=5f
xwsn      sumn    vss  cparasitic  C=5f
xwop      outp    vss  cparasitic  C=20f
xwon      outn    vss  cparasitic  C=20f
.ends integrator1
