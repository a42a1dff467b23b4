..
   ----------------------------------------------------------------------------
   datasheet.rst            MATIN monitor ADC datasheet
   ----------------------------------------------------------------------------

MATIN monitor ADC
=================

1. Description
--------------

MATIN is a second-order, 1-bit, continuous-time delta-sigma modulator for the monitor ADC of an optical
transceiver in IHP SG13G2. It converts a +-0.6 V differential input around 0.6 V over a 20 kHz band, with a
10.24 MHz clock (oversampling ratio 256), from one 1.2 V supply shared with serializer logic. The loop
filter is a cascade of two active-RC integrators with distributed feedback, each built on a Nauta OTA of
six inverters with no common-mode feedback circuit. A StrongARM comparator and NAND SR latch decide at
the rising clock edge, and a flip-flop retimes the decision on the falling edge, so the excess loop delay
is exactly half a period. A third DAC path, one period later and of opposite sign into the second
integrator, compensates it, and the sampled loop equals NTF(z) = (1 - z^-1)^2.

Every figure in this datasheet comes from simulation of the schematic in ngspice with the kit's models,
junction areas and estimated wire loads, through ``signoff run signoff/matin.toml``. No block is drawn
and extracted yet, the Python model and the sinc3 decimator are not built, and ``signoff/pending`` lists
every row that is not met.

2. Pins
-------

The modulator has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - ``inp``, ``inn``
     - input
     - differential analog input, 0.6 V common mode, +-0.6 V full scale
   * - ``vrefh``, ``vrefl``
     - input
     - DAC references, 0.9 V and 0.3 V from a low-impedance source
   * - ``clk``
     - input
     - 10.24 MHz clock, 50 +- 5 % duty, because the duty sets the loop delay
   * - ``rst_n``
     - input
     - active-low reset, to be released at a falling clock edge
   * - ``bs``
     - output
     - bitstream, valid at the rising clock edge
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V +- 5 % and ground

3. Operation
------------

While ``rst_n`` is low, transmission gates short both integrating capacitors and the flip-flops are
cleared, so the loop starts from zero state with each OTA in unity feedback. At each rising clock edge the
comparator evaluates x2 and the SR latch holds the decision through the precharge phase. At the falling
edge FF1 takes the decision to ``d``, which switches DAC1 and DAC2 within 0.5 ns and drives ``bs``. At the
next rising edge FF2 copies ``d`` to ``d3``, which drives DAC3. A 1 in the bitstream stands for +0.6 V, and
the mean of the bitstream over a window is the input as a fraction of full scale.

The loop coefficients are set by resistor ratios against C1 = C2 = 2 pF, as the following table lists.

.. list-table::
   :header-rows: 1
   :widths: 25 30 20 25

   * - Path
     - Element per side
     - Gain per period
     - Built as
   * - input to x1
     - R1 = 500 kohm
     - 0.0977
     - five 100 kohm rppd units
   * - DAC1 to x1
     - R1 = 500 kohm
     - 0.0977
     - five 100 kohm rppd units
   * - x1 to x2
     - R21 = 200 kohm
     - 0.244
     - two 100 kohm units
   * - DAC2 to x2
     - R22 = 546 kohm
     - 0.0894
     - T-network, 100 kohm arms, 57.8 kohm shunt
   * - DAC3 to x2, inverted
     - R23 = 1.17 Mohm
     - 0.0417
     - T-network, 100 kohm arms, 20.7 kohm shunt

The T-networks carry the DAC2 and DAC3 currents through 100 kohm arms, so their delay is that of one arm
rather than of the whole resistance. The measured current delays are 7.7 ns for DAC1, 0.58 ns for DAC2 and
0.29 ns for DAC3 at tt (bench ``dac_path``, schematic). The DAC1 delay adds to the half-period loop delay
and must be compensated in R22 and R23 once the model exists.

4. Blocks
---------

4.1 OTA
~~~~~~~

Both integrators use the same OTA, six inverters with no common-mode feedback. INV1 and INV2 carry the
signal, INV4 and INV5 are diode loads, and INV3 and INV6 are cross-coupled loads whose excess over the diode
loads cancels part of the drain conductance. The following table lists the devices, with the currents at
a 0.6 V gate bias at tt, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 30 20 10 20 20

   * - Device
     - W/L (um)
     - Fingers
     - Current (uA)
     - Gate area (um2)
   * - INV1, INV2 PMOS
     - 60/3
     - 10
     - 55, 19, 111
     - 180
   * - INV1, INV2 NMOS
     - 13/3.5
     - 2
     - 103, 87, 108
     - 45.5
   * - INV4, INV5 diode PMOS
     - 18.75/2
     - 2
     - 40, 39, 34
     - 37.5
   * - INV4, INV5 diode NMOS
     - 4.8/4.8
     - 1
     - 19, 6.5, 38
     - 23
   * - INV3, INV6 cross PMOS
     - 20.16/2
     - 2
     - 43, 41, 37
     - 40
   * - INV3, INV6 cross NMOS
     - 4.415/4.8
     - 1
     - 17, 5.8, 35
     - 21

The cross-coupled PMOS devices are 7.5 % stronger than the diode PMOS devices and the cross-coupled NMOS
devices 8 % weaker than the diode NMOS devices. The net differential output conductance G_net then rises
with VDD at the slow corner and tracks the rise of gm1, which keeps the loaded gain, and the input error
that it sets at a nonzero x1, nearly independent of the supply. The transconductance gm1 is 0.91, 0.73 and
0.97 mS at tt, slow and fast, and G_net of the unloaded OTA is 16.1, 9.7 and 21.5 uS (bench ``ota_dc``,
schematic). The loaded gain gm1/(G_net + 1/R21) from these figures agrees with the ``ota_ac`` gain within
about 1 dB.

The output common mode is set by the load inverters while the resistor network holds the gates at 0.6 V,
so it follows the inverter trip point and sits at 529, 429 and 674 mV at tt, slow and fast. The linear
range is measured at that bias (bench ``ota_dc``), and it does not yet reach the 125 mV swing budget.

4.2 Quantizer
~~~~~~~~~~~~~

The comparator is a StrongARM latch with 4/0.5 um input devices (four fingers), a 2/0.13 um tail and
1/0.26 um cross-coupled pairs, followed by two inverters per side that keep the SR latch's state-dependent
load off the regenerating nodes. The flip-flops are the kit's ``sg13g2_dfrbp_1``. The following table
lists the quantizer figures (bench ``quantizer``, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - decision time at +-1 mV (ns)
     - 0.54
     - 0.82
     - 0.39
     - 10
   * - falling clock edge to ``d`` (ns)
     - 0.32
     - 0.44
     - 0.24
     - 0.5
   * - differential kickback on x2 (mV)
     - 1.10
     - 0.96
     - 1.31
     - 5
   * - supply power (uW)
     - 2.6
     - 2.3
     - 3.3
     - 60 at tt
   * - input offset, 20 samples at tt (mV)
     - -8.2 to +9.7, sigma 4.2
     -
     -
     - +-15

4.3 DAC
~~~~~~~

Each DAC side is a pair of transmission gates to the references. Because the output only ever sits at
0.9 V or 0.3 V, each gate has one large device that does the work (a 12/0.13 um PMOS to 0.9 V and a
6/0.13 um NMOS to 0.3 V) and a 1/0.13 um complementary device. A kit inverter makes the complement of ``d``
inside the cell. The worst on-resistance is 352 ohm at slow against the 500 ohm share of the DC error, and
the output follows ``d`` within 0.24 ns (bench ``dac_path``, schematic).

5. Characteristics
------------------

The results table in the README lists every row of the specification and the project's own rows, with
the worst value over corners and mismatch and the bench that made it. The figures below were taken from
the same run.

.. figure:: plots/modulator_tt.png

   Integrator states and bitstream at +0.5 of full scale, tt, from reset (bench ``dc_accuracy``,
   schematic).

.. figure:: plots/ota_gain.png

   OTA gain in place in integrator1, with integrator2 as its load (bench ``ota_ac``, schematic).

.. figure:: plots/loop_gain.png

   Loop gains of both integrators at the sum-to-gate break, by double injection (bench ``stability``,
   schematic). The low-frequency rise comes from the input resistors, which load the summing node, and
   phase margin is taken at the last 0 dB crossing.

6. Verification
---------------

The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 0 C, slow resistors and capacitors) and fast (ff,
1.26 V, 85 C, fast resistors and capacitors). Mismatch runs use 20 fixed seeds. The OTA, integrator, quantizer and DAC benches and
the modulator were also run once outside CI at some of the range crossings, and the design notes list
those runs and the ones that were not made. The following were not run: the 200-sample supply rejection
run, any layout, extraction or model run, and any logic run. Noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis.
