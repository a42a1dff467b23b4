* ----------------------------------------------------------------------------
* int_oppoint.inc          Integrator operating point for the AC benches
* ----------------------------------------------------------------------------

* Control lines, read inside the deck's .control block after an op.
let x1 = v(o1p) - v(o1n)
let x2 = v(o2p) - v(o2n)
let gate1 = v(g1p) - v(g1n)
let gate2 = v(g2p) - v(g2n)
let x1_mv = 1000*x1
let x2_mv = 1000*x2
let gate1_mv = 1000*gate1
let gate2_mv = 1000*gate2
let out1_cm_mv = 500*(v(o1p) + v(o1n))
let gate1_cm_mv = 500*(v(g1p) + v(g1n))
print x1_mv x2_mv gate1_mv gate2_mv out1_cm_mv gate1_cm_mv
