..
   ----------------------------------------------------------------------------
   design_notes.rst         MATIN design failures, causes and fixes
   ----------------------------------------------------------------------------

MATIN design notes
==================

1. Failures met
---------------

Each failure below was seen in simulation of the schematic, with the bench named. The fix is the one that
is in the design now.

1.1 OTA and integrators
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Failure and cause
     - Fix
   * - ``ota_ac``
     - With the cross-coupled loads equal to the diode loads, the net output conductance was the whole
       sum of drain conductances (30 uS), and the loaded gain was 31 dB.
     - The cross-coupled loads are 4 % stronger than the diode loads, which cancels part of the drain
       conductance and leaves G_net near 10 uS at slow.
   * - ``psr``
     - With the INV1 PMOS at 42/1.2 um the fast corner gave 31 dB without mismatch. At an output common
       mode of 0.78 V the PMOS output conductance changes strongly with VDD.
     - INV1 and INV2 PMOS lengthened to 60/2 um.
   * - ``psr``
     - The first OTA gave 35.1 dB at slow and 37.0 dB at fast, worst of 20 samples at x1 = +-59 mV. At
       slow the INV1 PMOS sits in weak inversion and its gm rises with VDD, and at fast its output
       conductance rises near triode at a 744 mV output common mode, so the loaded gain, and with it the
       input error 2 x1/A, moves with the supply.
     - INV1 and INV2 PMOS at 60/3 um, and the cross-coupled loads split: PMOS 7.5 % over the diode load,
       NMOS 8 % under it, so that G_net rises with VDD at slow and cancels the rise of gm1. The worst
       of 20 samples is now 42.0 dB at slow.
   * - ``noise``
     - PMOS-only load inverters gave 57.8 uV of OTA noise at fast. The loads then carry the whole INV1
       NMOS current, so their gm is near 0.6 of gm1 and their flicker is referred almost in full.
     - The inverters are kept near balance, and the loads carry about 40 % of the INV1 current.
   * - ``ota_dc``
     - Lowering G_net raises the gain but narrows the linear range, and stronger loads lower the common
       mode gain but cost unity-gain frequency and power. No sizing tried so far meets 125 mV of linear
       range together with the supply rejection row.
     - Not fixed. The row stands in ``signoff/pending`` with its figures.
   * - ``psr``
     - One mismatch sample of a rejected OTA variant converged to a false operating point (x1 near
       -644 mV) after gmin stepping, because the linear bench hold also has a solution around a
       saturated OTA.
     - The variant was dropped. The measure voids any operating point more than 20 mV from its target,
       so such a run is never read as a figure.
   * - ``noise``
     - The first total was 192 uV. The bench hold's filter resistor added its thermal noise to the
       summing nodes through the 10 mS hold sources.
     - The hold's filter resistor is noiseless (``noisy=0``). It is a bench element only.

1.2 DAC
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Failure and cause
     - Fix
   * - ``dac_path``
     - The on-resistance read 45 ohm and 1.6 ohm with the AC stimulus on the references. A common AC
       signal moves each gate's drive, and at 0.2 mV of drop that term swamps the channel conductance.
     - AC current is injected into the output, and the on-resistance is taken as the drop from
       reference to output over the switch current.
   * - ``dac_path``
     - With a single rppd device as the load the path delay read only the switch's 0.19 ns. The r3_cmc
       model puts its capacitance at the two ends, and the far end sits on the held virtual ground.
     - The bench drives the integrators' own chains of unit resistors.
   * - ``dac_path``
     - A 20 ps maximum time step made one corner take 3 minutes.
     - A 0.5 ns maximum step, with the simulator refining near edges, gives the same delay in 16 s.

1.3 Quantizer
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Failure and cause
     - Fix
   * - ``quantizer``
     - An offset of about 6 mV that followed the previous decision. The NAND latch loaded the StrongARM
       nodes directly, and a NAND input's gate capacitance depends on the stored state.
     - Two inverters per side inside the comparator isolate the latch from the regenerating nodes.
   * - ``quantizer``
     - The first kickback figure held the input step, because the input changed on the falling edge.
     - The input now changes a quarter period before the rising edge.
   * - ``quantizer``
     - d_delay read 98 ns with mismatch, because it was taken on +-10 mV steps that an offset could
       decide the other way.
     - d_delay is taken on +-100 mV steps.
   * - ``quantizer``
     - d_delay was 0.586 ns at slow with 60 fF estimated loads on d and dn.
     - With the real DAC switch (about 7 fF per d pin) the plain flip-flop outputs give 0.441 ns.

1.4 Reset and common mode
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Failure and cause
     - Fix
   * - every transient bench
     - Reset was released on the falling clock edge, FF1's active edge, so the first FF1 capture after
       reset was a recovery race.
     - rst_n is released a quarter period after a falling edge, and the measures refuse a release within
       an eighth of a period of either edge.
   * - ``startup``
     - The old reset shorted each capacitor, which parked every OTA at its trip point, and x1's common
       mode relaxed from 519 to 429 mV after release at slow.
     - Reset joins outp to outn and sump to sumn, so C1 keeps its common-mode charge. The common mode no
       longer steps at release.
   * - ``startup``
     - ``cm_settle`` still reads 46 to 54 cycles against 32. Once the loop swings, the mean output common
       mode moves by 10 to 17 mV (even-order terms of the inverters), and it follows with the 1.5 us time
       constant of the R1 network. A longer reset cannot remove a shift that only operation causes.
     - Not fixed. The row stands in ``signoff/pending``.
   * - ``startup``
     - The references were present before the supply ramp, which forward-biases the DAC switches' PMOS
       drain junctions.
     - The references ramp with the supply in the modulator benches.

1.5 Model
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Failure and cause
     - Fix
   * - ``agreement``
     - With the integrator delay taken from the OTA's in-place unity-gain frequency (about 1 ns), a DAC
       edge moved x1 by 9.7 mV in the model against 16.5 mV in the transistors at tt, and only 67 of 128
       bits matched. The summing node carries about as much gate capacitance as C1, which must charge
       before the output moves.
     - The integrator delay is the excess phase of the response to a summing-node current at 1 MHz
       (``model_paths``), 6.4 ns at tt.
   * - ``agreement``
     - A model started with its output exactly on its charge read each full-period step 3.5 mV short,
       because a running integrator's output trails the charge by its delay times its slope.
     - The start state adds that trail. The one-period steps of x1 and x2 then agree within about 0.5 mV.
   * - ``agreement``
     - With each DAC path as a plain lag the peak of x1 read 4 % low, because a lag rounds the turning
       points that follow each DAC edge.
     - Each DAC path is an RC line, 1/(1 + s tau + 0.3 (s tau)^2), which keeps the first moment and
       matches the second of a uniform line. The error fell to 2.8 % at tt.
   * - ``model``
     - The three cases of ``model_paths`` printed the same numbers, because an ngspice ``if`` on a string
       variable compares nothing and the excitations were never switched.
     - The cases are numbered, and the parser refuses a file that lacks a case or repeats one.
   * - ``model``
     - ``psr`` failed inside the model bench, because ``$ROOT`` in its control block is filled in by
       signoff for its own decks only.
     - The model bench fills in ``$ROOT`` as signoff does.
   * - ``tests``
     - Ideal parameters with 1 ps delays made the exact step lose four digits, because scaling the stiff
       matrix for its exponential left the slow terms below the precision of its unit entries.
     - The DAC path states are scaled by their delay, and the ideal loop uses 0.1 ns delays.

   * - ``model``
     - Counted from 1 Hz over the whole band, ``sndr_stretch`` reads 75.39 dB at slow and 75.43 dB at
       fast. The first OTA's 1/f noise costs 2.0 to 2.6 dB against its white part, and the earlier count
       from 469 Hz with silent DC and tone bins read 1.5 to 1.8 dB higher.
     - Not fixed. The stretch row is printed as missed. A chopped first OTA would remove the flicker
       share (section 3.5).
   * - ``tests``
     - With a ripple at exactly fs/2 and a mid-scale input, the mean of the loop did not move, because the
       loop settles into a pattern whose moved edges add no net charge.
     - The test runs at a level of 0.3, and a separate test checks the change of x1 from known edge
       shifts exactly.
   * - ``model_limits``
     - Near 70 dB the SNDR moves by up to 2 dB between ripple amplitudes 1 % apart, because the bit
       pattern changes with the amplitude.
     - None with ten bisection steps. The datasheet gives each limit to +-10 %.

1.6 Supply
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Failure and cause
     - Fix
   * - ``supply_spur``
     - With the coupling that ``psr`` reads at x1 = 0 (63.7 and 76.2 dB at slow and fast), the model's
       one-period spur read 67.6 and 63.4 dB, its own idle pattern, against 51.2 and 49.2 dB on the
       transistors. ``psr`` at x1 = -59 and +59 mV reads 47 to 50 dB at slow and fast, because the OTA's
       gain moves with VDD and the summing nodes carry x1 over that gain. In the loop x1 has a mean that
       follows the input.
     - The model takes a coupling c + s x1, with c and s solved from ``psr``'s three operating points
       (magnitudes only, so s carries its sign against c). It then reads 49.9 dB at fast and 53.5 dB at
       slow, against 49.2 and 51.2 dB on the transistors.
   * - ``supply_spur``
     - The first trial used the kit's ``.spiceinit``, which sets no thread count, so each ngspice run of
       the command benches took two cores.
     - Every run of the model and supply benches writes its own ``.spiceinit`` with one thread ahead of
       the kit's lines.
   * - ``supply_spur``
     - A 96-cycle trial took 185 s with the modulator benches' 0.5 ns largest step, so one ripple period
       would have taken over 30 minutes. 88 % of the time is device evaluation.
     - The supply benches set a largest step of 1 ns (127 s for the trial, bitstream unchanged); 4 ns
       changed the last bits. One ripple period then takes 20 to 22 minutes.
   * - ``supply_spur``
     - A floor read from the fit at two and three ripple periods was meant to show the fit's accuracy, but
       the Hann weights leak half of a tone into the next period, and the shaped noise rises with
       frequency, so it read the spur and overstated the floor.
     - The floor is read from the model's run without ripple at the same input, over one period and over
       16 periods.
   * - ``supply_spur``
     - At tt the nominal devices reject the ripple by 75 dB (3.5 uV), under the one-period fit's floor at
       this input (about 15 uV), so the comparison with the model (65.8 dB) reads 9.3 dB.
     - Not fixed. A record long enough to lift it would take about 14 hours on one thread of the host that timed the README. The row
       ``supply_spur_model`` stands open at tt.

1.7 Drawn core
~~~~~~~~~~~~~~

integrator2, the quantizer and the DAC were drawn after integrator1, each with its own configuration, and
the modulator's benches then hold all four extractions.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench or check
     - Failure and cause
     - Fix
   * - ``integrator2`` DRC
     - Magic's cap_cmim generator clamps w and l at 30 um without a message, so C2's first 36.5 um unit
       came out smaller than the schematic's.
     - C2 is split into four 18.22 um units per side in the schematic, as C1 is, and drawn as a
       common-centroid row with end dummies.
   * - ``integrator2`` DRC
     - The T-network shunts are shorter than the 100 kohm units. With their own guard rings, their
       ring contact bars fell out of step with the neighbouring rows' bars (CntB.a1, b, b2 and h1, about
       900 to 1 800 errors each).
     - The shunts are drawn without a ring, between their neighbours' rings. The rings then fall into
       three groups, each tied to vss on Metal1.
   * - ``int2_rc``
     - R21 C2 read from abs(H) at 50 kHz came out 1 to 9 % high and missed at slow (0.522 us). The DAC
       T-networks load the summing nodes to about 45 kohm, so the finite OTA gain puts the
       integrator's leak at 7 to 22 kHz and adds a real part to 1/H. The leak is in the schematic too.
     - The time constant is read from the imaginary part of 1/H, which the leak does not touch
       (0.432, 0.517 and 0.361 us at tt, slow and fast). The model takes the leak from ``model_paths``.
   * - R22 fault
     - LVS compares rppd lengths, so a T-network shunt at the wrong length in the schematic alone stops
       the modulator's run at LVS once integrator2 is drawn, and never reaches ``sndr``.
     - The planted slip sizes the R22 shunt at R23's length in the schematic and the layout alike.
       ``int2_r22_ratio`` catches it on the block and ``sndr`` in the loop.
   * - ``pins``
     - The largest reference charge per edge rose from 66 to 79 fC at slow (``pin_edge_charge``) and the
       busiest reference load at fast from 7.67 to 7.87 uA against 8 uA (``pin_ref_current``). Runs with
       one block drawn at a time show that the DAC's extraction alone moves it: each output carries
       7.6 fF to refh and 4.6 fF to refl where its Metal4 riser and Metal3 track cross the reference
       rails.
     - Both rows hold. The DAC keeps its compact plan, because the reference pins' limits in the pin
       table (100 ohm with 100 pF) still hold the span within 1.6 mV.
   * - ``quantizer_decision_time``
     - The first quantizer layout decided wrongly up to +-20 mV. A clkc track ran beside core_p only and
       gave it 0.69 fF more clock coupling than core_n.
     - The cross-coupled pairs sit on the axis with core_n and core_p as mirror images on one track, and
       the precharge gates are fed by a Metal1 strap from the clkc trunks.
   * - ``quantizer_decision_time``
     - With the drains on the halves' outer stripes, drain_n carried 0.35 fF more to vss than drain_p,
       a systematic offset of 4.2 mV at tt.
     - The drains take the stripes between each half's tail stripes, vss shields run beside the drain
       and input tracks, and the drain_n track runs 0.1 um further at each end to match the drain_p
       risers, a length fitted on the extraction.
   * - ``quantizer_offset``
     - Simulated as the whole drawn quantizer, one of 40 samples at fast read 16.9 mV at 0.69 V
       against +-15 mV. The extraction orders the devices differently, so every sample draws anew,
       and the 4/0.5 um input pair had a sigma of 5.5 mV at fast and 0.69 V, so the old draws had
       passed with 2.7 sigma of room.
     - The input pair is 12/0.5 um in 12 fingers: sigma 3.6 mV at fast and 0.69 V on the schematic
       (20 samples), kickback 2.9 mV against 5 mV and decision time 0.88 ns at slow. A pair of 4/2 or
       8/1 um halves the sigma less and raises the kickback to 6 to 7 mV. The drawn pair is 24 fingers
       of 1/0.5 um, each with its own draw: 40 samples at tt and 0.69 V (seed 7) read a sigma of
       4.4 mV extracted and 4.7 mV on the schematic, means -0.9 and -1.0 mV, so the drawing adds no
       offset that the samples can tell from their spread.
   * - ``sndr``, ``model_agreement``, ``supply_spur``
     - On the first clean run with the whole core drawn, every command bench stopped at the model's
       ``ota_dc`` block run: the drawn integrators are flat extractions, so the configured netlist no
       longer held the ``ota`` subcircuit that the integrators' schematics had brought in.
     - The command benches list the OTA cell beside the four drawn blocks. The run folders show the four
       extractions and the OTA schematic in every block run of the model.
   * - ``sndr``
     - The model then refused the DAC3 path: its current's first moment from the edge of d3 fell from
       +0.28 ns to -0.10 ns at tt (``dac_path`` inside ``model``). The drawn integrator2 has 0.43 fF
       from dac3p to sumn and 0.36 fF from dac3n to sump, where each DAC3 head lies beside a
       summing-node head in the resistor rows, and that charge of about 0.5 fC arrives at the edge,
       ahead of the 1 uA of resistor current. DAC2 moved the same way, from 0.57 to 0.52 ns.
     - The coupling is a real part of the path, so the layout keeps it and the model takes it: a
       first moment under 0.1 ns is a 0.1 ns RC line with a lead, i = k (c - lead dc/dt), which keeps
       the measured moment (``tests/test_model.py``), and a lead past the clock edge is refused.
       ``sndr`` reads 75.90 dB at tt against 75.88 dB before the drawing.
   * - ``psr``
     - The worst of 20 samples at slow fell from 41.0 dB (sample 19) to 39.5 dB (sample 6, at x1 =
       -59 mV). Nominal devices read the same 47.1 dB at x1 = -59 mV with the loads schematic or drawn.
       The bench places the three DACs ahead of integrator1, so their extraction changes the order of
       the draws and integrator1 draws a new set of 20. ``make psr-200`` had shown 4 of 200 samples
       under 40 dB at slow, so the row had passed on its old draws by chance.
     - Not fixed, and listed in ``signoff/pending``. At x1 = -59 mV the coupling follows x1 over the
       loaded gain. Cross-coupled PMOS loads of 21.44 to 23.4 um, run on the schematic without
       mismatch, move the nominal figure with the gain at slow (38.3 dB at 30.4 dB of gain, 59.0 dB at
       66 dB), but the stronger loads lower the fast corner's figure (44.9 dB against 47.9 dB) and
       take the G_net margin at slow below zero. A chopped first OTA (section 3.5) or a loop change that takes the input's DC off x1 is
       needed.

2. Design attempts on the OTA
-----------------------------

The following table records the OTA designs that were simulated in full on the schematic, with the worst
supply rejection of 20 samples and the linear ranges of integrator1's and integrator2's OTA, at tt, slow
and fast. Integrator2's figures of designs 1 and 2 were simulated later, with the ``ota_dc`` bench of the
third design and each design's own ``xschem/ota.sch`` from the history (``signoff sim signoff/matin.toml
ota_dc --corner tt,slow,fast``).

.. list-table::
   :header-rows: 1
   :widths: 8 38 18 18 18

   * - No.
     - Sizing
     - ``psr`` (dB)
     - ``ota_dc`` linear range (mV)
     - ``ota_dc`` integrator2's OTA (mV)
   * - 1
     - INV1 PMOS 60/2 um, loads 15/1.6 um PMOS, cross-coupled loads 4 % over the diode loads
     - 40.6, 35.1, 37.0
     - 119.8, 119.2, 89.9
     - 107.0, 114.1, 87.2
   * - 2
     - INV1 PMOS 60/3 um, loads 18.75/2 um PMOS, cross PMOS 7.5 % over and cross NMOS 8 % under
     - 46.0, 42.0, 42.3
     - 121.4, 101.3, 107.7
     - 117.8, 114.4, 97.1
   * - 3
     - INV1 PMOS 72.96/2.75 um and NMOS 23.72/5.2 um, loads 21.44/1.67 um PMOS and 4.84/4.1 um NMOS, cross
       PMOS 6.3 % and cross NMOS 0.8 % over the diode loads
     - 47.0, 41.0, 42.9 (integrator1 extracted)
     - 99.5, 86.0, 86.3
     - 84.5, 73.5, 73.4

Between the two, shorter experiments covered PMOS-only loads (noise 57.8 uV), loads 1.5 times stronger
(linear range 98, 104 and 80 mV), a wider INV1 PMOS of 80/3 um (slow rejection unchanged), other cross
ratios (either the fast gain fell to 30.1 dB or the linear range to 88 mV at slow), and longer load PMOS
devices (unity-gain frequency down to 34 MHz).

2.1 Third design
~~~~~~~~~~~~~~~~

The third design aimed at the common mode, the cause that the second design had left. It was sized by a
search over the six inverters on the in-place integrator, with the loaded gain of at least 36 dB at every
corner, the gain at 50 MHz, the offset and the supply rejection as bounds, and the linear range as the
figure to raise. Every design that kept the gain at 36 dB or more at every corner gave 90 mV or less of
linear range at its worst corner. The cause is structural. The gates are held at 0.6 V while the PMOS
drive follows VDD, so the inverters' trip points spread over the corners, and the common-mode gain of
about 1.2 amplifies the spread. The output common mode sat between about 420 and 720 mV in every design
of the search, and scaled-copy loads spread it further. At the low end the NMOS devices near triode
raise the output conductance, and at the high end the cross-coupled loads lose gm, so the gain of 36 dB
falls by 3 dB well before 125 mV. Stronger loads lower the common-mode gain but cost more power and noise
than the budget holds. The row stays open with these three records. Integrator2's OTA, which has no
resistive load, met its 90 mV only in the second design, whose loaded gain fell to 31.5 dB at fast, so
``ota2_linear_range`` stays open with the same three records.

The search also met two limits that bound every later design. A large INV1 adds transcapacitance from
gate to drain, and above about 300 um2 per input device the gain of the closed integrator, which the
search read, no longer fell through unity at any frequency. The supply rejection under mismatch follows
the offset, because each sample's offset moves with VDD by a few mV per volt (2 Vos at the integrator
input). In the kit's mismatch model the length and mobility terms add to the threshold term, and the
rejection of 20 samples spreads from about 40 to 60 dB. The worst sample with integrator1 alone extracted
was 41.0 dB at slow. ``make psr-200`` records the tail. The second design's 42.0 dB was a matter of its samples
as well: once the netlist order changed with the reset gates and the C1 units, its 20 samples gave 37.1 dB
at slow.

3. Runs outside CI
------------------

The long runs were made once on the present design through the make targets that the README lists.
``make crossings`` was last run with the whole core extracted. The other targets were run before the core
past integrator1 was drawn, with the other blocks as schematics. Their summaries were written to ``build/runs/`` and are not committed.

3.1 Range crossings
~~~~~~~~~~~~~~~~~~~

``make crossings`` (34 min on 8 cores, core extracted) ran each block's bench without mismatch at the
crossings that the ranges allow: slow and cold (the slow corner), the slow corner at 85 C, ff at 85 C and
1.14 V, and ss transistors with fast passives and ff transistors with slow passives, each at 1.14 V and
0 C and at 1.26 V and 85 C. The following table lists the worst figure of each row over the seven
crossings.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Worst figure
     - Where
     - Limit
   * - ``ota_gain`` (dB)
     - 36.80
     - ff, 85 C, 1.14 V
     - at least 30
   * - ``ota_ugf`` (MHz) and ``ota_ugf_margin`` (dB)
     - 54.8 and 0.69
     - ss, 85 C, 1.14 V
     - at least 50 and 2
   * - ``ota_gain_cm`` (dB) and ``ota_ugf_cm`` (dB) at 0.55 and 0.65 V
     - 35.15 and 0.50
     - ff, 85 C, 1.14 V, 0.65 V; ss, 85 C, 1.14 V, 0.65 V
     - at least 30 and 0
   * - ``stability_int1``, ``stability_int2`` (deg)
     - 83.7, 83.9
     - slow; ff with slow passives, 0 C
     - at least 45
   * - ``stability_cm1``, ``stability_cm2`` (deg)
     - 65.8, 65.8
     - ff with slow passives, 85 C
     - at least 45
   * - ``ota_noise`` (uV)
     - 23.9
     - ss, 85 C, 1.14 V
     - at most 25
   * - ``psr`` without mismatch (dB)
     - 43.4
     - ss, 85 C, 1.14 V
     - at least 40
   * - ``dc_accuracy`` at -0.5 and +0.5 (% of FS)
     - 0.38
     - ff, 85 C, 1.14 V
     - at most 1
   * - ``quantizer_delay``, ``quantizer_d_delay`` (ns)
     - 1.23, 0.44
     - slow, 0.47 V input common mode
     - at most 10 and 0.5
   * - ``dac_ron`` (ohm), ``dac_glitch`` (mV)
     - 378, 11.9
     - ss with fast passives, 85 C; ff with slow passives, 85 C
     - at most 500 and 20
   * - ``ota_linear_range``, ``ota2_linear_range`` (mV)
     - 77.4, 69.3
     - ff, 85 C, 1.14 V
     - at least 125 and 90

The OTA is slowest with slow transistors at a low supply and 85 C. There its unity-gain frequency of
54.8 MHz still meets the specification's 50 MHz, but the gain at 50 MHz is 0.69 dB against the 2 dB of
``ota_ugf_margin``, so that case stands in ``signoff/pending``. Every other row that is met at the corners
is also met at the crossings. The two linear ranges, already open in ``signoff/pending``, are narrowest
with fast transistors at a low supply.

3.2 Supply rejection over 200 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make psr-200`` (104 s) ran ``psr`` at slow with 200 mismatch samples. The mean is 44.9 dB with a sigma of
2.3 dB, the 1st, 5th and 50th percentiles are 39.9, 41.0 and 45.1 dB, and the worst sample (76) gives
38.0 dB. Four of the 200 samples fall below 40 dB, a yield near 98 % per sample. The row is missed on its
present 20 fixed samples (39.5 dB at slow sample 6, at x1 = -59 mV, in ``signoff/pending``), and it also
fails at 1.14 V and 85 C with typical, slow and fast transistors.

3.3 DC error with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make dc-mismatch`` (922 s) ran ``dc_accuracy`` with 6 mismatch samples at -0.5 and +0.5 of full scale at
slow and fast. The worst error is 0.58 % of full scale (fast, +0.5, sample 5), against 0.34 % without
mismatch, and no sample exceeds 1 %.

3.4 Model over level, R22 and R23, R C and duty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-long`` (6 min 40 s with 5 jobs) ran three command benches of ``benches/long/model.toml``
at tt, slow and fast, each with the block parameters of its corner. The following table lists their
figures (model, integrator1 extracted in the block benches).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - peak SNDR over level, and its level
     - 81.3 dB at -2 dBFS
     - 81.1 dB at -1 dBFS
     - 78.9 dB at -3 dBFS
   * - SNDR at -6 dBFS over 262 144 cycles
     - 76.6 dB
     - 76.3 dB
     - 76.2 dB
   * - SNDR without noise, R22 and R23 as built
     - 92.2 dB
     - 91.1 dB
     - 87.6 dB
   * - best R22 and R23 scaling without noise
     - x 1.10, x 0.80
     - x 1.20, x 0.90
     - x 0.95, x 0.80
   * - SNDR with noise, as built and at that scaling
     - 77.36, 77.63 dB
     - 77.17, 77.26 dB
     - 76.89, 77.34 dB
   * - worst SNDR over R C x 0.8 to x 1.2 and duty 45 to 55 %
     - 76.99 dB
     - 77.05 dB
     - 69.68 dB

R22 and R23 were left as built. The measured path delays (DAC1 8.0 ns at tt, the integrators about 6 ns)
cost 5 to 9 dB of quantization noise, which a scaling of R22 and R23 wins back, but the SNDR is set by the
thermal noise of R1 and the first OTA, so no scaling gains more than 0.45 dB with noise, and the best
scaling differs from corner to corner. The longer record reads about 0.5 dB lower than the 65 536-cycle
one because its band starts at 117 Hz instead of 470 Hz and takes in more of the OTA's flicker noise.

The 69.68 dB of the sweep is at the fast corner with R C a further 20 % low and a 55 % duty, where x1
reaches 185 mV single-ended and the OTA compresses. The fast corner already carries the kit's fast
passives, so this point lies outside the specified range. Within the fast corner's own R C the worst is
76.3 dB at 55 % duty.

3.5 Chopped first OTA on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model was extended with a first OTA between two choppers (``matin/chopper.py``) that switch on
rising clock edges at fs/2, fs/4 or fs/8. The OTA's offset, the supply dependence of that offset and its
static-curve residual take the chopper sign, and its 1/f noise, fitted as white plus 1/f to the OTA's
share of the ``noise`` bench, is moved out of the band. At each edge the part of x1 still held in the
OTA's delay changes sign, and C1 takes the charge of the input chopper. That charge was measured by
``benches/chopper_switch.sp``, which places four transmission gates sized like integrator1's summing-node
reset gate between the summing nodes and the gates of the extracted integrator1, crosses them for 3 ns and
reads the change of x1. Because the gates carry x1 over the OTA gain and change sides at each edge, C1
loses 0.0052, 0.0020 and 0.0103 of x1 per edge at tt, slow and fast. integrator1 joins its OTA outputs to
C1 inside the cell, so the output chopper is not in the deck.

Noise is counted from 1 Hz to 20 kHz as the model's in-band error without noise plus the integral of the
``.noise`` input density. The supply spur uses the worst of the 20 ``psr`` samples at slow (sample 19),
whose coupling (45.7 dB at x1 = 0 and -0.0625 per V of x1) is held in ``matin/chopper.py`` and applied at
every corner. The part at x1 = 0 is the offset's supply dependence and is chopped, while the part that
follows x1 comes from the OTA gain and is not. The following table gives the figures of ``make
chopper-study`` (model, block parameters with integrator1 extracted). The offset column is the residual
with the OTA offset set to the 1.35 mV bound of ``int1_offset``.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 16 16 16

   * - Corner
     - Chopping
     - SNDR (dB)
     - Without noise (dB)
     - 10 kHz rejection, worst sample (dB)
     - DC error at +-0.5 FS (% FS)
     - Residual offset (uV)
   * - tt
     - none
     - 75.87
     - 92.14
     - 41.09
     - 0.217
     - -2772
   * - tt
     - fs/2
     - 77.87
     - 90.35
     - 48.86
     - 0.766
     - 1.5
   * - tt
     - fs/4
     - 77.28
     - 84.64
     - 48.92
     - 0.495
     - -0.5
   * - tt
     - fs/8
     - 72.05
     - 73.26
     - 48.39
     - 0.355
     - -4.9
   * - slow
     - none
     - 75.38
     - 90.89
     - 41.10
     - 0.207
     - -2854
   * - slow
     - fs/2
     - 77.95
     - 90.69
     - 48.90
     - 0.465
     - 0.9
   * - slow
     - fs/4
     - 77.86
     - 88.93
     - 48.77
     - 0.336
     - 0.0
   * - slow
     - fs/8
     - 75.53
     - 78.89
     - 48.50
     - 0.272
     - 1.4
   * - fast
     - none
     - 75.41
     - 87.91
     - 41.19
     - 0.302
     - -2737
   * - fast
     - fs/2
     - 76.77
     - 84.27
     - 48.33
     - 1.204
     - 6.6
   * - fast
     - fs/4
     - 75.73
     - 80.10
     - 49.05
     - 0.758
     - -2.0
   * - fast
     - fs/8
     - 68.53
     - 69.08
     - 49.15
     - 0.556
     - -0.1

Chopping at fs/2 raises the SNDR by 2.0, 2.6 and 1.4 dB at tt, slow and fast, so the rule of at most
0.5 dB lost is met. It removes the offset and raises the worst sample's 10 kHz rejection from 41.1 to
48.3 dB. The rest of the coupling comes from the OTA gain and is not removed, so the 55 dB stretch stays
out of reach. Chopping at fs/8 folds the shaped noise of x1 into the band and loses 6.9 dB at fast. The
gate charge at each edge acts as a leak across the summing nodes and raises the DC error at half scale
from 0.30 to 1.20 % of full scale at fast, above the 1 % of ``dc_error``. A chopped first integrator is
therefore not built as modelled. It would need a smaller error per edge, and its output chopper and the
pole of the switch resistance with the OTA gate capacitance are not covered by this study. The model
runs of the study leave the DAC edges' supply dependence out, in the chopped and the reference runs alike.

3.6 Cost of the slow common-mode settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``cm_settle`` reads 51 to 53 cycles against 32, because the output common modes keep moving after the
loop starts to swing. To show what this costs, one ``dc_accuracy`` run at each corner and input was
counted from cycle 17 and from cycle 33, and the drift after cycle 33 was read from ``startup``. The
following table gives the figures of ``make cm-cost`` (integrator1 extracted, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 16 12 16 20

   * - Corner
     - vin_fs
     - DC error from cycle 17 (% FS)
     - from cycle 33 (% FS)
     - ``cm_settle`` (cycles)
     - x1 common-mode drift after cycle 33 (mV)
     - x2 common mode at cycle 33 and at the end (mV)
   * - tt
     - -0.5
     - 0.1442
     - 0.1923
     - 53
     - 14.93
     - 579.2, 570.0
   * - tt
     - 0
     - 0.0000
     - 0.0481
     - 53
     - 15.26
     - 579.4, 570.2
   * - tt
     - +0.5
     - 0.1923
     - 0.1923
     - 53
     - 15.12
     - 579.1, 570.0
   * - slow
     - -0.5
     - 0.2885
     - 0.1442
     - 51
     - 14.50
     - 512.9, 504.2
   * - slow
     - 0
     - 0.0962
     - 0.0481
     - 53
     - 14.49
     - 513.3, 504.4
   * - slow
     - +0.5
     - 0.1442
     - 0.1442
     - 53
     - 14.54
     - 512.9, 504.2
   * - fast
     - -0.5
     - 0.3365
     - 0.3365
     - 52
     - 15.34
     - 664.8, 655.5
   * - fast
     - 0
     - 0.0481
     - 0.0481
     - 51
     - 15.24
     - 665.0, 655.7
   * - fast
     - +0.5
     - 0.3365
     - 0.2885
     - 52
     - 15.73
     - 664.7, 655.5

The two windows differ by at most 0.14 % of full scale, in either direction, and the worst value, 0.3365 %
at fast and -0.5 of full scale, is the same for both. One step of the 128-cycle window is 0.048 % of full
scale. After cycle 33, x1's common mode rises by 15 mV and x2's falls by 9 mV, and x2 stays between 504
and 665 mV, inside the 0.47 to 0.69 V over which the quantizer rows are met. The slow settling therefore
costs nothing measurable in the differential path. The row stays open with this analysis, because only two
reset designs aimed at its cause are recorded.

3.7 Pins and power
~~~~~~~~~~~~~~~~~~

``make cm-range`` ran ``dc_accuracy`` at input common modes of 0.55 and 0.65 V at slow and fast (12
runs). The worst error was 0.385 % of full scale at fast, 0.55 V and +0.5 of full scale, against 0.337 %
at 0.6 V. ``make pin-limits`` first ran 1 kohm in each input and 100 ohm at each reference together, and
the errors fell (worst 0.289 %). The modulator's gain is below 1, so the span that the reference
resistance shrinks raises the gain while the source resistance lowers it, and the two cancel. The target
now runs one impedance at a time (source resistance: worst 0.385 %, reference: worst 0.289 %).

``power`` reads 0.54, 0.84 and 1.18 mW at slow, tt and fast, so the own stretch row ``power_corners`` is
missed at fast. It gates nothing, because the specification gives power at typical only. The routed
decimator takes 221 uW at 1.2 V and 25 C with the activity of a delay-free gate-level simulation, which
puts the modulator and decimator together at 1.06 mW at typical. A vectorless report of the same block
gives 543 uW, because OpenSTA's propagation overstates the adders' activity, so the simulated figure is
used.

3.8 Ripple near fs/2 at tt and fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make supply-spur-nyquist`` ran ``supply_spur_nyquist`` at tt and fast (about 25 minutes with 2 jobs).
The whole loop rejects 20 mV at 5.13 MHz by 61.7 dB at tt and 66.8 dB at fast, against 59.9 dB at slow in
CI, so the slow corner, where the DAC and flip-flop edges move most with VDD, is the worst.

4. Testbench fixes
------------------

The modulator benches first powered the decimator input register, which stands in as the bitstream load,
from the modulator's own supply source, so ``power`` counted it (about 0.4 uW). It now has a supply of its
own that follows vdd. The loaded sweep of ``ota_dc`` was widened from +-8 mV to +-20 mV, so that the
linear-range walk can never stop at the end of the sweep at a low-gain corner. Neither change moved a
figure by more than 0.1 %.

The ``stability`` bench printed a crossover estimate of 66 MHz against a measured 32 MHz. It read the gain
of the voltage-injection run, in which the summing node floats and C1 barely loads the output. Corrected
estimates still missed the measured crossover by 25 %, so the estimate was removed. The noise bench summed
the noise of integrator1's devices by schematic name, which the extraction renames. It now writes the noise
vectors to a file, and a Python step sums every MOS and every rppd inside integrator1 by device type, which
holds on both views (``tests/cases/integrator1_flat.spice`` stands in for an extraction in the tests). The
supply-rejection pair shares find the OTA devices by their gate and drain nets for the same reason. The
comparator offset moved to its own bench, with the flip-flops replaced by their pin capacitance, because
the flip-flops took five sixths of each run and cannot move the threshold. Both benches use the same
decision-path subcircuit of ``spice/quantizer.spice``.

Separate reference AC and a separate ``d3`` source were added to ``benches/include/int_chain.inc`` for the
model's path bench. The changed node order sent two mismatch samples (``psr`` at tt sample 20 and
``offset`` at fast sample 11) to a second operating point with x2 railed at -350 to -450 mV, so their
figures had no value. A ``.nodeset`` of every held output at mid-supply and every summing node at the
input common mode brings them back. The worst figures of both rows are those of the earlier runs
(47.0 dB at tt and 1.24 mV at fast sample 9).

The mid-scale agreement run also prints the model's peak x1 with its start moved by +-30 mV and its
offset by +-0.5 mV. The peak then moves by up to 55 %, so the idle pattern at mid-scale is set by the start
state and the offset, and the row compares like with like only because the model starts from the
transistors' state.

A clean-clone CI run took 126 minutes, over CI's limit of 120, on a host that runs ngspice about half as
fast as the one of an earlier run of 63 min 38 s; its runs added up to about 830 core-minutes, a third of
them the four supply transients. Every modulator bench now takes the supply benches' largest step of 1 ns in place
of 0.5 ns. Against the clean-clone runs at 0.5 ns, ``dc_accuracy`` at tt (+0.5 of full scale) and at slow
(-0.5) kept its error to the fourth digit, ``startup`` at tt (-0.5), slow (0) and fast (+0.5) its cycles and
``power`` at slow its figure to five digits, ``dc_accuracy`` in 0.54 and ``startup`` in 0.63 of the time on
a loaded host; 2 ns stopped a supply run on a time step too small. ``quantizer_offset`` takes
steps of up to 4 ns in place of 1 ns. Of its 40 samples at tt, 39 kept their offsets within 0.00001 mV and
one moved by 0.50 mV, half a ramp step, where a decision sat on its threshold; 10 ns stopped a sample at
slow. ``.ci/run`` starts the modulator's configuration first, in the background, and runs the unit tests
and the block configurations beside it. The clean-clone run of these changes on the same host took 85 min
54 s with 551 core-minutes; of the rows' worst figures only ``power`` (0.840385 to 0.840377 mW at tt) and
``model_agreement`` (4.49 to 4.48 % at slow) moved, and the supply transients, which start 21 to 24
minutes in and run 50 to 54 minutes, now set the time.


5. Decimator
------------

The decimator's design is described in the datasheet, section 4.5. No design failure was met in it. This
section records how it was verified and how the flow was set up.

5.1 Verification
~~~~~~~~~~~~~~~~

``matin/sinc3.py`` is the bit-true reference, and ``tests/test_sinc3.py`` checks it against hand-computed
answers and against a direct convolution with the sinc3 kernel. ``python3 -m matin.decimator_cases``
(``make decimator-cases``) writes the test vectors in ``tests/cases/decimator/`` from model bitstreams, with
the codes of the reference. The following table lists the cases.

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - Case
     - Input
     - Bits
     - Valid words
   * - ``sine_m6dbfs``
     - -6 dBFS sine at 1.25 kHz
     - 32768
     - 125
   * - ``sine_m1dbfs``
     - -0.9 dBFS sine at 5 kHz
     - 16384
     - 61
   * - ``dc_m050``, ``dc_000``, ``dc_p050``
     - DC at -0.5, 0 and +0.5 of full scale
     - 8192 each
     - 29 each
   * - ``ones_wrap``
     - DC at +0.5, 20480 ones, 4096 zeros, DC at -0.5
     - 32768
     - 125

Every model run uses ``ideal_parameters()`` and a seed of its own. Over ``ones_wrap`` the second integrator
wraps 14 times and the third 14 452 times.

``benches/decimator.sh`` runs two Icarus testbenches. ``decimator_tb.sv`` drives every case after a reset
and counts each valid word that differs from the reference, plus each missing or extra word.
``reset_tb.sv`` drives random bits and asserts reset at start, in the middle of a block, 1 ns ahead of the
edge that ends a block, for less than a clock period and during settling. It counts every unknown output
bit half a period after each rising edge once reset has been applied, and every ``valid`` during reset or
within the first 768 edges after release. Both figures were 0 (``signoff sim signoff/matin.toml decimator
--corner tt``). No design failure was met.

The planted fault ``tests/faults/decimator_comb3_delay_two.patch`` gives the third comb a delay of two
words, which doubles the DC gain modulo 2^25. The testbench then counts 384 failures over 398 words. The 14
words that still agree are those of the run of zeros.

5.2 Flow
~~~~~~~~

``flow/decimator.sh`` runs the stock OpenROAD-flow-scripts on the RTL for the ihp-sg13g2 platform, from
synthesis to the final report, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a
5 % derate on cell and net delays and the 97.66 ns clock. ``bs`` is budgeted from the falling clock edge,
on which the modulator's retiming flip-flop launches it. ``make flow`` (``benches/flow.sh``) runs it in
``build/flow`` and prints the figures. The following table lists the figures of
``signoff sim signoff/matin.toml flow --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Value
     - Where
   * - Setup slack
     - 40.94 ns
     - slow, ``bs`` to ``code[24]``
   * - Hold slack
     - 0.163 ns
     - fast, ``phase[0]``
   * - Detailed-route DRC errors
     - 0
     - after the last iteration
   * - Standard cells (flip-flops)
     - 1851 (186)
     - 23 682 um2 without fill
   * - Run time on 2 cores
     - 5 min 0 s
     - whole flow and figures

Synthesis maps for area (``ABC_AREA = 1``). The speed mapping gave 1872 cells and 38.9 ns of setup slack,
so it bought nothing at this clock. The per-scene slacks read with OpenSTA from ``6_final.odb`` and its
SPEF agree with the flow's final report, which gives the worst of the two corners.
