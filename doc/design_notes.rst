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

Reset is released on the falling clock edge, which is FF1's active edge, so the first FF1 capture after
reset is a recovery race. It is harmless because the counted window starts 32 cycles later, and the
quantizer bench starts its checks one period after release.
