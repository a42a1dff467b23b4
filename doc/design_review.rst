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
     - gm is sized for the crossover with C1 and the summing node as the output's load (at least 0.8 mS
       at slow).
     - ``ota_ac`` at slow, compared with the crossover printed by ``stability``
   * - 3
     - With fast passives or a 55 % clock duty the integrator swings exceeded the inverters' linear range
       (up to 192 mV against 125 mV), and the first fallback moved the NTF.
     - breaks the linear-swing requirement
     - R1, R21, R22 and R23 scaled together (500 k, 200 k, 546 k, 1.17 M), which keeps 1 : 3.75 : -1.75
       and gives a worst case of 117 mV and 73 mV.
     - ``ota_dc`` linear range at slow and at the passives-against-transistors crossing; the model sweep of
       R C by 0.8 to 1.2 and duty 45 to 55 % at every corner (``make model-long``); a modulator run at ss with fast passives (``make crossings``); ``dc_accuracy`` at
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
     - ``psr`` with 20 samples at every corner; each pair's share printed by ``psr``; ``make psr-200`` outside CI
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
     - ``agreement`` at every corner, which also prints the model's figure with x1 started 30 mV off
       either way and with 0.5 mV of offset either way. That rerun did not confirm the plan's "a few
       percent at most": the model's peak moved by 0.5 to 55 % (tt), 7 to 32 % (slow) and 2 to 55 %
       (fast), because the idle pattern at mid-scale follows the start state and the offset closely. The
       row therefore holds only for the transistors' own start state and offset, which the bench uses.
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
     - ``dac_path`` (path delays, read by ``model`` at every corner on the extracted core, where
       DAC3's current leads its edge by the coupling of the drawn integrator2, -0.10, -0.05 and -0.12 ns at tt,
       slow and fast); ``model`` (sndr at every corner); the R22 and R23 scan of ``make model-long``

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

4. Review of the first circuit
------------------------------

The first circuit was reviewed on its schematic from a clean sign-off run, by reading its netlists,
testbenches and waveforms. The following table lists the cases found and what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
   * - 13
     - The first OTA's offset enters the DC error twice, as 2 Vos/0.6 V of full scale, and the plan held
       only 0.05 % for it. Six mismatch samples of ``dc_accuracy`` at slow gave 0.05 to 0.91 % at -0.5 of
       full scale, on top of a gain share of 0.53 % at fast (31.5 dB).
     - may break dc_error under mismatch
     - The OTA was resized: loaded gain of at least 36 dB at every corner, offset share at most 0.45 %
       (1.35 mV worst of 20 samples), 0.96 % in all.
     - ``offset`` (own row ``int1_offset``, 20 samples at every corner, extracted integrator1);
       ``ota_ac``; ``make dc-mismatch`` outside CI
   * - 14
     - At slow the in-place gain was 0.87 dB at 50 MHz above a feed-forward floor of -1.4 dB, so a few
       hundred fF on the drawn outputs would break ``ota_ugf``. The crossover estimate of ``stability``
       (66 MHz) disagreed with its own measured crossover (32 MHz).
     - may break ota_ugf once drawn
     - The gain at 50 MHz is a figure with its own row (at least 2 dB). The estimate read the gain of a
       run in which the summing node floats, so it was removed.
     - ``ota_ac`` (own row ``ota_ugf_margin``) on the extracted integrator1
   * - 15
     - Without CMFB the output common mode follows the corner (x1 at 429, 529 and 674 mV), the linear
       range was judged only at integrator1's gate bias and the quantizer only at 0.6 V.
     - degrades margin; ota_linear_range open
     - A third OTA design aimed at the common mode (recorded in the design notes). Integrator2's OTA is
       judged at its own gate bias and the quantizer over 0.47 to 0.69 V.
     - ``ota_dc`` (rows ``ota_linear_range`` and ``ota2_linear_range``); ``quantizer`` and
       ``quantizer_offset`` over the input common mode on the extracted quantizer (kickback at most
       2.64 mV, offset at most 13.7 mV of 20 samples)
   * - 16
     - The common mode is held by a loop through the load inverters and C1 that no bench excited, and the
       old reset parked each OTA at its trip point, so x1's common mode relaxed by 90 mV after release.
     - degrades margin
     - Common-mode loop margins by symmetric injection, and a reset that joins the outputs and the
       summing nodes, which keeps C1's common-mode charge.
     - ``stability`` (own rows ``stability_cm1``, ``stability_cm2``); ``startup`` (own row
       ``cm_settle``)
   * - 17
     - Reset was released on a falling clock edge, FF1's active edge.
     - a silicon hazard
     - Every testbench releases rst_n a quarter period after a falling edge, and the measures refuse a
       release within an eighth of a period of either edge. The datasheet gives the timing.
     - every transient bench; ``tests/test_measure.py``
   * - 18
     - ``noise`` summed noise by schematic device names, which extraction renames.
     - breaks ota_noise once drawn
     - The shares are collected by hierarchy and device type from the noise vectors.
     - ``noise`` on the extracted integrator1; ``tests/cases/integrator1_flat.spice``

5. Review of the reset change
-----------------------------

The new reset (outputs joined, summing nodes joined) changes the plan, so it was reviewed in the same way
from the specification and the amended plan alone. The following table lists the cases found.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
   * - 19
     - The joins carry no common-mode current, so after a supply ramp the summing-node common mode still
       charges through the R1 network with a time constant near 1.8 us at slow, and the new settling
       row would see it.
     - breaks cm_settle
     - Not fixed by the reset. The run showed a second cause that no reset can remove: the mean output
       common mode moves by 10 to 17 mV once the loop swings. The row stays open in ``signoff/pending``.
     - ``startup`` (own row ``cm_settle``)
   * - 20
     - With d cleared, DAC1 drives 1.2 uA per side through the summing-node gate at mid-rail, so a
       6 to 20 kohm gate leaves 27 to 54 mV of differential charge on C1 at release.
     - degrades margin
     - The summing-node gate is wider (NMOS 4/0.13 um, PMOS 6/0.13 um).
     - ``startup`` at -0.5 and +0.5 of full scale
   * - 21
     - A reference present before VDD forward-biases the DAC switches' PMOS drain junctions into the
       n-well during the supply ramp.
     - a silicon hazard
     - The references must not exceed VDD by more than 0.3 V. The modulator benches ramp them with the
       supply, and the datasheet states the rule.
     - ``startup``; datasheet pin table
   * - 22
     - A common-mode loop may stay below 0 dB at every frequency, so a phase margin at the last
       crossing cannot be computed.
     - row not well defined
     - The figure is the disk margin 2 atan(min ``|1+T|/|1-T|``), defined with or without a crossing, and a
       loop that never reaches -40 dB fails as a broken injection.
     - ``stability``; ``tests/test_measure.py``
   * - 23
     - Integrator2's gate bias (x1_cm + 2 x 0.6 V)/3 holds only for T-networks with 100 kohm arms.
     - row not well defined
     - R22 and R23 are T-networks of 100 kohm arms, so the bias holds. A change of their arms must change
       ``ota_dc`` with them.
     - ``ota_dc`` (prints ``gate2_cm_mv``)

The same review checked and found sound the charge injection of the reset gates at release (about 2 fC,
1 mV on 2 pF), the leakage of the off gates at 85 C (fA against 0.6 nA for 0.1 % of full scale), the
release timing against the flip-flops and the comparator (24 ns and 73 ns to the next edges), the
differential reset time (15 to 50 ns against a 1 us hold) and the absence of a latch during reset.

6. Review of the whole specification built
------------------------------------------

The circuit with integrator1 drawn, the model, the decimator and the datasheet were reviewed from a clean
sign-off run, by reading the netlists, benches, layout script and model, and by short runs of the model,
the ``noise`` bench and the extracted integrator1 at several input common modes. The following table lists
the cases found and what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
   * - 24
     - The SNDR counted noise from bin 3 of a 65 536-cycle record (469 Hz) with the DC and tone bins
       silent, while the first OTA's flicker corner is near 1.2 kHz, so the row read high and
       ``sndr_stretch`` was met only by the counting.
     - the stretch row stands on the counting
     - Noise is counted over the whole band from 1 Hz, as the noiseless run's error with the DC and tone
       bins filled in plus the ``.noise`` integral with its 1/f slope continued below 10 Hz. ``sndr``
       reads 75.9, 75.4 and 75.4 dB (78.1, 78.0 and 77.4 dB without flicker), so ``sndr_stretch`` is
       missed.
     - ``model`` at every corner; ``tests/test_spectrum.py`` (a 1/f plus white density against its
       analytic total, filled-in bins)
   * - 25
     - Without common-mode feedback the first OTA's gates sit at the mean of the input and DAC common
       modes, so the input common mode biases it. Off 0.6 V the in-place gain fell to 28.3 dB at 0.45 V
       (fast), and every bench drove exactly 0.6 V.
     - breaks ota_gain and dc_error off nominal
     - The pin table states an input common-mode range of 0.55 to 0.65 V. Over it the gain is 35.2 dB or
       more, the gain at 50 MHz 2.06 dB or more, and the DC error 0.385 % of full scale or less at slow
       and fast.
     - ``ota_ac`` (own rows ``ota_gain_cm`` and ``ota_ugf_cm`` at 0.55 and 0.65 V, every corner);
       ``make cm-range``
   * - 26
     - The references carry about 6 uA DC each, mostly the DAC2 and DAC3 T-network shunts, and each input
       sees R1 to a virtual ground, while the datasheet said only "low-impedance source".
     - degrades margin; a user trap
     - Pin-table figures from the ``pins`` bench: input resistance 455 to 547 kohm (matching sigma
       0.064 %), reference load up to 6.72 uA (7.87 uA with the busiest bitstream and the core
       extracted), 80 fC per DAC edge with the core extracted (67 fC before the DAC was drawn).
       The largest source resistance is 1 kohm per side and the largest reference resistance 100 ohm with
       100 pF, and ``dc_accuracy`` with either stays at or below 0.385 % of full scale.
     - ``pins`` (own rows ``pin_r_in``, ``pin_ref_current``, ``pin_edge_charge``); ``make pins``;
       ``make pin-limits``
   * - 27
     - The model's SNDR ran without supply ripple, its coupling was read on nominal devices at x1 = 0
       only, no limit was given for supply noise, ripple near fs/2 or clock jitter, and the whole-loop
       supply spur of the specification was not built.
     - the supply is where the design can fail
     - ``supply_spur`` runs the whole loop with integrator1 extracted and 20 mV of ripple at 10 kHz at
       every corner (49.2 dB worst, at fast) and ``supply_spur_nyquist`` at 5.13 MHz at slow (59.9 dB).
       The whole loop couples through the OTA gain's supply dependence times x1, which the model now takes
       from ``psr``'s three points; it then lands within 2.2 dB of the transistors at slow and fast. At tt
       the spur lies under the one-period fit's floor, so ``supply_spur_model`` stays open. The model
       gives the supply noise, ripple near fs/2 and jitter that keep 70 dB.
     - ``supply_spur``, ``supply_spur_nyquist`` (slow in CI, ``make supply-spur-nyquist`` at tt and
       fast); ``make model-limits``; ``tests/test_spur.py``, ``tests/test_model.py``
   * - 28
     - The power row covers the modulator at tt only, its static draw follows VDD and the corner, and the
       decimator was not counted.
     - a user budget trap; the locked row is met
     - Power is printed at every corner by the own stretch row ``power_corners`` (0.54, 0.84 and 1.18 mW,
       missed at fast) with the blocks it covers stated. The ``flow`` bench prints the routed decimator's
       power at typical, 221 uW with simulated activity, so the two blocks take about 1.06 mW together.
     - ``power`` at every corner; ``flow`` (``power_uw``)
   * - 29
     - ``make psr-200`` at slow: worst 38.0 dB, 4 of 200 samples below 40 dB. The tail is the first OTA's
       offset dependence on VDD, which sizing cannot remove within the unity-gain bound.
     - degrades margin; stretch out of reach by sizing
     - Recorded as the limit of an unchopped first OTA. On the model, chopping at fs/2 raises the SNDR by
       1.4 to 2.6 dB and the worst sample's rejection from 41.1 to 48.3 dB, but the gate charge at each
       chopper edge puts the DC error at 1.20 % of full scale at fast, so no chopped circuit is started.
     - ``make psr-200``; ``make chopper-study`` (design notes, section 3.5)

7. Review of the unity-gain bench
---------------------------------

The following table lists the case found in the unity-gain bench once the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
   * - 40
     - ``ota_ac`` read the closed integrator's vo/vg, whose 113.8 MHz crossing at slow was C1's
       feed-forward.
     - overstated the margin
     - Gates driven with the loop open, a replica OTA input on the summing nodes.
     - ``ota_ac`` at every corner; ``make crossings``

8. Review of the supply-rejection statements
--------------------------------------------

The following table lists the case found in the datasheet's supply limits.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering bench or run
   * - 41
     - The supply limits called ``psr`` a 40 dB guarantee; it fails at slow and at 1.14 V and 85 C.
     - misleads a user
     - Limits stated as assuming 40 dB, with the misses named.
     - ``psr``, 20 samples at every corner
