..
   ----------------------------------------------------------------------------
   design_review.rst        MATIN review table of the plan
   ----------------------------------------------------------------------------

MATIN design review
===================

1. Method
---------

The plan was reviewed before any circuit existed, by reviewers who were given only the specification and
the plan. Each case below is a failure that was worked through with the plan's own numbers and real loads.
The plan was then changed, and the last column names the bench or run that shows the fix holds. A run that
does not exist yet is marked "not built", and the case then stands in ``signoff/pending``.

2. Plan review
--------------

The following table lists the cases of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
   * - 1
     - Integrator1 drives R21 into integrator2's virtual ground, so its gain is far below the unloaded
       OTA's. With 100 kohm and 0.35 mS the loaded gain was about 26 dB with real output conductance,
       and the DC error at half scale reached 0.95 % against a 1 % row.
     - blocks ota_gain and dc_error
     - R1 raised to 500 kohm and R21 to 200 kohm, so the error is 0.195/A of full scale. Gain is taken as
       gm1/(G_net + 1/R21), and the cross-coupled loads may cancel part of the output conductance while
       the unloaded G_net stays positive with 3 sigma margin.
     - ``ota_ac`` at every corner, ``ota_dc`` (unloaded G_net and hysteresis over 20 samples),
       ``dc_accuracy`` at the slow corner
   * - 2
     - The in-place gain crosses unity at gm/(2 pi sqrt(CL (CL + 2 C1))) because C1 loads the output and
       feeds forward, which gave 31 to 33 MHz at the first gm.
     - breaks ota_ugf at slow
     - The in-place definition is kept and gm is sized for it (at least 0.8 mS at slow).
     - ``ota_ac`` at slow, compared with the crossover printed by ``stability``
   * - 3
     - With fast passives or a 55 % clock duty the integrator swings exceeded the inverters' linear range
       (up to 192 mV against 125 mV), and the first fallback moved the NTF.
     - breaks the linear-swing requirement
     - R1, R21, R22 and R23 scaled together (500 k, 200 k, 546 k, 1.17 M), which keeps 1 : 3.75 : -1.75
       and gives a worst case of 117 mV and 73 mV.
     - ``ota_dc`` linear range at slow and at the passives-against-transistors crossing; model sweep of
       RC and duty (not built); a modulator run at ss with fast passives (not run); ``dc_accuracy`` at
       the slow corner
   * - 4
     - Without DC feedback the transient starts with both OTAs railed, and recovery took up to 62 cycles,
       past the 32-cycle settling window.
     - breaks dc_error and startup
     - Reset gates across C1 and C2 and flip-flop resets on rst_n, released at a falling clock edge.
     - ``dc_accuracy`` from reset at every corner; ``startup`` at -0.5, 0 and +0.5 of full scale
   * - 5
     - The supply rejection budget passed 20 samples with only 39 % probability and left out the load
       PMOS devices.
     - breaks psr
     - Rejection is sized on the gm-weighted mismatch of all three PMOS pairs, sigma at most 0.36 %,
       with at least 50 um2 per input PMOS and load shares no larger.
     - ``psr`` with 20 samples at every corner; a 200-sample run at slow outside CI and each pair's share (not built)
   * - 6
     - Small input devices gave OTA flicker noise above its share, and equal-size loads raised the total
       to 70.9 dB.
     - may break sndr at 85 C
     - At least 45 um2 per input device and long-channel loads, OTA share 25 uV.
     - ``noise`` (10 Hz to 20 kHz, fast corner)
   * - 7
     - At mid-scale the idle pattern depends on the start state, so a model started from zero can differ
       from the transistors by a factor of 3.
     - breaks model_agreement
     - The model starts from the transistors' state and measured offset, with no model noise.
     - agreement bench (not built)
   * - 8
     - With static DACs integrator2 rails, so the AC benches measure the wrong load and find no
       crossover, and the loop gain also crosses 0 dB while rising at a few kHz.
     - benches cannot measure their rows
     - A bench-only DC path holds both operating points, each AC bench prints x1, x2 and the gate
       imbalance and voids its figure above 20 mV, and phase margin is taken at the last crossing.
     - ``tests/test_measure.py`` (two-pole loop, rising low-frequency crossing); ``ota_ac``,
       ``psr``, ``stability``
   * - 9
     - The locked rows need about 19 modulator transients, so CI fits 30 minutes only if one 16 us run
       takes 5 minutes or less on one thread.
     - degrades margin
     - One run is timed at typical and recorded, and planted circuit faults aim at AC rows.
     - the timing of ``dc_accuracy`` at typical in the README
   * - 10
     - A plain 1.17 Mohm rppd path delays its current by about 40 ns, almost half a period, which upsets
       the excess-loop-delay compensation.
     - may break sndr
     - R22 and R23 may be T-networks of unit resistors, each path's delay is measured at the corner and
       given to the model, and R22 and R23 are tuned on the model.
     - ``dac_path`` (path delays); model sndr at every corner (not built)

3. Second review
----------------

The following table lists two cases found by a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
   * - 11
     - Supply rejection measured only with x1 near zero hides the gain modulation that the supply causes.
       At half scale the DAC currents force a mean x1 of about 59 mV, and an input error of 2 x1/A that
       moves with VDD can add 8 mV/V to the mismatch term.
     - may break psr
     - ``psr`` runs at x1 of -59, 0 and +59 mV for each mismatch sample and reports the worst, with each
       operating point checked against its own target.
     - ``psr``; ``tests/test_measure.py`` (worst in both orders, off-target point voided)
   * - 12
     - A bench DC path from output to summing node feeds the output common mode back to the OTA gates,
       which then sit below 0.6 V, so gain, bandwidth and rejection are judged at a better bias than the
       loop gives. The swing budget also ignores the output common-mode shift.
     - degrades the AC rows
     - The bench DC path senses the differential output alone and injects opposite currents, so the gate
       common mode stays at 0.6 V. The linear range is measured at that bias, and the output common-mode
       shift is printed beside it.
     - ``ota_ac``, ``psr``, ``stability``, ``ota_dc``
