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
