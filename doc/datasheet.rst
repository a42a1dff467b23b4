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

Every figure in this datasheet comes from simulation in ngspice with the kit's models, through ``signoff
run signoff/matin.toml`` unless another run is named. The four blocks of the core (integrator1,
integrator2, the quantizer and the DAC) are drawn in Magic and simulated as their capacitance-only
extractions, with the routes between them as estimated wire loads, and the all-schematic run adds
junction areas and estimated wire loads inside the blocks. Each figure says which. The SNDR comes from a Python model of the loop whose
parameters are taken from block simulations at each corner, and its in-band noise is an estimate from
``.noise``. ``signoff/pending`` lists every row that is not met.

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
     - differential analog input, 0.55 V to 0.65 V common mode, +-0.6 V full scale
   * - ``vrefh``, ``vrefl``
     - input
     - DAC references, 0.9 V and 0.3 V, at most 100 ohm with 100 pF at each pin, never more than 0.3 V
       above VDD
   * - ``clk``
     - input
     - 10.24 MHz clock, 50 +- 5 % duty, because the duty sets the loop delay
   * - ``rst_n``
     - input
     - active-low reset, timed as in the table below
   * - ``bs``
     - output
     - bitstream, valid at the rising clock edge
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V +- 5 % and ground, with the supply noise and ripple of section 6.2

Reset must be held low for at least 1 us, and at power-up through the supply ramp and 1 us after it. It
must be released away from both clock edges, because FF1 takes the falling edge and FF2, the comparator and
the decimator take the rising one. The testbenches release it a quarter period after a falling edge, as
the following table lists (T = 97.66 ns, times between the VDD/2 crossings).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Parameter
     - Value
   * - rst_n low time
     - at least 1 us
   * - release after the last falling clock edge
     - T/4 = 24.4 ns (the measures accept T/8 to 3T/8)
   * - setup of the release to the next rising edge
     - T/4 = 24.4 ns
   * - setup of the release to the next falling edge
     - 3T/4 = 73.2 ns

The first rising edge after release carries ``d`` in its reset state, and rising edge k carries the
decision taken at edge k - 1. The decimator takes ``clk``, ``rst_n`` and ``bs`` and gives ``code`` and
``valid`` (section 4.5).

The analog pins load their sources as the following table lists. The figures come from the core
extracted at tt, slow and fast, in the clean-clone run of section 7 where the run is a bench of
``signoff/matin.toml``; the ``make`` targets were run before the core past integrator1 was drawn, with
the other blocks as schematics, and were not repeated. The last column names the run.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Parameter
     - Value
     - Run
   * - input common-mode range
     - 0.55 V to 0.65 V, with ``vrefl`` and ``vrefh`` at 0.3 V and 0.9 V
     - ``ota_ac`` (rows ``ota_gain_cm``, ``ota_ugf_cm``), ``make cm-range``
   * - input resistance, each side to the summing node
     - 500 kohm at tt, 547 kohm at slow, 455 kohm at fast
     - ``pins`` (row ``pin_r_in``)
   * - common-mode input resistance, each side
     - 998 kohm at tt, 1095 kohm at slow, 903 kohm at fast
     - ``pins``
   * - input resistance matching, ``inp`` against ``inn``
     - sigma 0.064 %, worst 0.115 % of 20 samples at every corner
     - ``make pins``
   * - largest source resistance, each side
     - 1 kohm, with no matching needed between the sides
     - ``make pin-limits``
   * - reference DC load
     - 5.76 to 5.99 uA out of ``vrefh``, 4.79 to 6.72 uA into ``vrefl``
     - ``pins``
   * - reference charge per DAC edge
     - 78.3 to 79.6 fC per edge of ``d`` (DAC1 and DAC2), 32.6 to 33.3 fC per edge of ``d3`` (DAC3),
       for each reference
     - ``pins`` (row ``pin_edge_charge``)
   * - reference current with the busiest bitstream
     - at most 7.87 uA (fast, ``vrefl``)
     - ``pins`` (row ``pin_ref_current``)
   * - largest reference source resistance
     - 100 ohm each, with at least 100 pF to ``vss`` at each pin
     - ``make pin-limits``
   * - modulator supply power
     - 0.54 mW at slow, 0.84 mW at tt, 1.18 mW at fast
     - ``power`` (rows ``power``, ``power_corners``)
   * - decimator supply power
     - 221 uW at 1.2 V and 25 C with simulated activity
     - ``flow`` (routed decimator)

The first OTA has no common-mode feedback, so its gates sit at the mean of the input and DAC common modes,
and the input common mode sets its bias. Over 0.55 V to 0.65 V the loaded gain stays at 35.2 dB or more,
the gain at 50 MHz at 2.41 dB or more at tt, slow and fast (0.50 dB with slow transistors at 1.14 V and
85 C, ``make crossings``), and the DC error at 0.385 % of full scale or less at slow and fast.

A source resistance Rs in series with R1 scales the input by R1/(R1 + Rs). With 1 kohm against the
smallest R1 (455 kohm at fast) that is 0.22 % of gain, or 0.11 % of full scale at half scale. A difference
between the two sides' source resistances turns the gap between the input common mode and the summing
nodes, (vcm - 0.6 V)/2, into an offset of that gap times the difference over R1, which stays below 0.01 %
of full scale over the common-mode range, so the sides need no matching within the limit. With 1 kohm in
each input the DC error reaches 0.385 % of full scale (``make pin-limits``).

Each DAC connects one side to each reference, so the reference load does not depend on ``d``. Most of it
flows through the DAC2 and DAC3 T-network shunts, and the difference between the two references flows
through R21 into integrator1's outputs, whose common mode follows the corner. A resistance in each
reference shrinks the span by the sum of the two currents times that resistance. With 100 ohm and 8 uA
this is at most 1.6 mV, or 0.13 % of full scale at half scale. With 100 pF at each pin, one edge steps the
reference by at most 0.8 mV, which recovers in 10 ns.

Power covers the modulator's supply pin: the integrators, the quantizer with its clock buffers, the DAC
switches and the bitstream buffer. It does not cover the decimator, the bitstream load, the reference and
input currents or the clock source. The specification's 1.0 mW applies at typical, where the modulator
takes 0.84 mW. The supply is the OTAs' bias, so power follows VDD and the corner, and reaches 1.18 mW at
fast. The decimator's 221 uW uses the activity of a gate-level simulation of the routed block with a
-6 dBFS bitstream, without delays, so glitches in its adders are not counted (OpenSTA gives 543 uW without
vectors). The modulator and decimator together take about 1.06 mW at typical.

3. Operation
------------

While ``rst_n`` is low, transmission gates join each integrator's outputs and its summing nodes, and the
flip-flops are cleared. The integrating capacitors lose their differential charge and keep their common-mode
charge, so the loop starts from zero state with each OTA at its own output common mode. At each rising clock edge the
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
rather than of the whole resistance. The measured current delays, the first moments of each path's
current from the edge of ``d`` or ``d3``, are 8.0, 0.52 and -0.10 ns for DAC1, DAC2 and DAC3 at tt (bench
``dac_path``, core extracted). In the drawn integrator2 each DAC3 head lies beside a summing-node head,
and about 0.8 fF between them brings part of DAC3's charge in at the edge, so its first moment lies
ahead of the edge of ``d3``, though still after the clock edge. The DAC1 delay adds to the half-period
loop delay. The model takes every measured delay, a leading one as an RC line with a lead (section 5). A scan of R22 and R23 on the model gained at
most 0.45 dB of SNDR at any corner, so they were left as built (``make model-long``, model).

4. Blocks
---------

4.1 OTA
~~~~~~~

Both integrators use the same OTA, six inverters with no common-mode feedback. INV1 and INV2 carry the
signal, INV4 and INV5 are diode loads, and INV3 and INV6 are cross-coupled loads whose excess over the diode
loads cancels part of the drain conductance. The following table lists the devices, with the currents in
integrator1 at tt, slow and fast (schematic, operating point of ``ota_ac``).

.. list-table::
   :header-rows: 1
   :widths: 30 20 10 20 20

   * - Device
     - W/L (um)
     - Fingers
     - Current (uA)
     - Gate area (um2)
   * - INV1, INV2 PMOS
     - 72.96/2.75
     - 12
     - 73, 25, 146
     - 201
   * - INV1, INV2 NMOS
     - 23.72/5.2
     - 4
     - 131, 113, 135
     - 123
   * - INV4, INV5 diode PMOS
     - 21.44/1.67
     - 4
     - 50, 49, 41
     - 36
   * - INV4, INV5 diode NMOS
     - 4.84/4.1
     - 2
     - 23, 7.3, 48
     - 20
   * - INV3, INV6 cross PMOS
     - 22.8/1.67
     - 4
     - 53, 52, 43
     - 38
   * - INV3, INV6 cross NMOS
     - 4.88/4.1
     - 2
     - 23, 7.3, 48
     - 20

The cross-coupled PMOS devices are 6.3 % and the cross-coupled NMOS devices 0.8 % stronger than the diode
loads. INV1's NMOS sits near its zero-temperature-coefficient point at 0.6 V, so gm1 is 1.17, 0.94 and
1.25 mS at tt, slow and fast, and the loaded gain stays at 36.7 dB or more at every corner. The unloaded
net output conductance G_net is about 8, 5 and 14 uS, positive with 3 sigma margin over 20 samples (row
``ota_gnet``). The INV1 NMOS area holds the in-place offset of 20 samples within 1.35 mV at every corner.

The output common mode is set by the load inverters while the resistor network holds the gates at 0.6 V,
so it follows the inverters' trip points. x1 sits near 547, 441 and 700 mV and x2 near 570, 504 and 655 mV
at tt, slow and fast. The linear range, measured at integrator1's and integrator2's own gate bias (bench
``ota_dc``), stays below the 125 mV swing budget. The design notes give the three designs and the cause.

4.2 Quantizer
~~~~~~~~~~~~~

The comparator is a StrongARM latch with 12/0.5 um input devices (twelve fingers), a 2/0.13 um tail and
1/0.26 um cross-coupled pairs, followed by two inverters per side that keep the SR latch's state-dependent
load off the regenerating nodes. The input pair's area sets the offset against its kickback into x2: the
first 4/0.5 um pair left one sample of 40 at 16.9 mV against +-15 mV once drawn, and pairs of 4/2 or
8/1 um raised the kickback to 6 to 7 mV (design notes, section 1.7). The flip-flops are the kit's
``sg13g2_dfrbp_1``. The following table lists the quantizer figures, worst over the three input common
modes of 0.47, 0.6 and 0.69 V (bench ``quantizer`` and, for the offset, ``quantizer_offset`` with 20
samples at 0.47 and 0.69 V; the drawn quantizer extracted, clean-clone ``signoff run
signoff/matin.toml``).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - decision time at +-1 mV (ns)
     - 0.80
     - 1.23
     - 0.58
     - 10
   * - falling clock edge to ``d`` (ns)
     - 0.32
     - 0.44
     - 0.23
     - 0.5
   * - differential kickback on x2 (mV)
     - 2.06
     - 1.91
     - 2.64
     - 5
   * - supply power (uW)
     - 3.9
     - not run
     - not run
     - 60 at tt
   * - input offset, worst of 20 samples (mV)
     - -9.8 to +12.2
     - -8.3 to +11.7
     - -11.9 to +13.7
     - +-15

4.3 DAC
~~~~~~~

Each DAC side is a pair of transmission gates to the references. Because the output only ever sits at
0.9 V or 0.3 V, each gate has one large device that does the work (a 12/0.13 um PMOS to 0.9 V and a
6/0.13 um NMOS to 0.3 V) and a 1/0.13 um complementary device. A kit inverter makes the complement of ``d``
inside the cell. On the drawn DAC in the modulator's bench the worst on-resistance is 352 ohm at slow
against the 500 ohm share of the DC error, the output crosses the common mode within 0.25 ns of
``d`` and a DAC edge disturbs the references by at most 11.9 mV behind their 10 ohm source (bench
``dac_path``, the core extracted). Each output carries 7.6 fF to ``refh`` and 4.6 fF to ``refl`` where
its riser crosses the reference rails, which raises the reference charge per edge to the figures of the
pin table.

4.4 Layout
~~~~~~~~~~

The four blocks of the core are drawn by one Magic Tcl script each (``layout/integrator1.tcl``,
``layout/integrator2.tcl``, ``layout/quantizer.tcl``, ``layout/dac.tcl``) from the kit's device
generators and standard cells, with the drawing procedures that they share in ``layout/draw.tcl``; no
router or generator library is used. ``make layout`` writes the GDS files into ``build/layout``. Each
block has its own configuration, and ``signoff run`` on it shows zero DRC errors, an LVS match and a
capacitance-only extraction, and judges one row on the block alone. The following table lists them
(clean-clone ``.ci/run``, extracted).

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 28 30

   * - Block
     - Size (um)
     - Wiring (fF)
     - Own row (bench)
     - Fast, tt, slow
   * - integrator1
     - 224.26 x 102.97
     - 1 020
     - R1 C1 from the response at 50 kHz, 0.7 to 1.3 us (``int1_rc``)
     - 0.90, 1.07, 1.27 us
   * - integrator2
     - 224.26 x 93.25
     - 835
     - R21 C2, 0.28 to 0.52 us; R22 and R23 against R21, 2.65 to 2.81 and 5.67 to 6.03; DAC3's sign
       against R21's, -1 (``int2_rc``)
     - R21 C2 0.361, 0.432, 0.517 us; R22 2.729 at every corner; R23 5.827, 5.828, 5.830; sign -1
   * - quantizer
     - 33.80 x 30.78
     - 121
     - decision time at +-1 mV, at most 10 ns, with a check that q and d take every input's sign
       (``quantizer_decision``)
     - 0.53, 0.70, 1.00 ns
   * - DAC
     - 23.60 x 17.87
     - 47.5
     - switch on-resistance, at most 500 ohm, and delay, at most 0.5 ns (``dac_switching``)
     - 234, 289, 352 ohm; 0.11, 0.15, 0.20 ns

The matching that each block needs is drawn as follows.

- integrator1: the OTA sits in one PMOS row and one NMOS row, with INV1 and INV2, the diode loads and the
  cross-coupled loads each drawn as common-centroid pairs of halves (A B B A). C1 is a row of ten
  18.22 um cap_cmim units, four per side interleaved as p n n p p n n p with a dummy at each end, and R1
  is an array of twenty 100 kohm rppd units, the input and DAC1 paths interleaved, with a dummy row at
  each edge. The reset gates and the kit inverter sit beside the OTA.
- integrator2: the same OTA, reset gates and inverter, drawn by the same procedures. R21 and both
  T-networks are fourteen 100 kohm units and the two shunts (57.8 and 20.7 kohm, drawn without guard
  rings of their own between their neighbours' rings), in rows of one width with a dummy row at each
  edge. R21's two sides take the outer rows and each T-network's arms lie next to its shunt. The paths
  into sump have their ends at the west heads and their middle nodes at the east, the paths into sumn
  the other way round. C2 is split into four
  18.22 um units per side, drawn as C1 is.
- quantizer: the input pair is four halves A B B A of six 1/0.5 um fingers, with the drains on the
  stripes between each half's tail stripes and vss shields beside the drain and input tracks. The
  cross-coupled pairs sit on the axis, and core_n and core_p are mirror images on one track, so that
  each sees the same clock and drain coupling. The SR latch and the output inverters are mirrored about
  the same axis, and the kit flip-flops, clock inverter and clock buffer sit in two rows above.
- DAC: one side is drawn and placed twice, the second mirrored, so both sides are alike, and both
  outputs leave on Metal4 risers of the same length at mirrored places toward the resistor heads.

.. figure:: plots/integrator1_layout.png

   Layout of integrator1 (``make layout-plot``). R1 is at the bottom, C1 in the middle and the OTA with
   the reset gates at the top.

.. figure:: plots/integrator2_layout.png

   Layout of integrator2 (``make layout-plot``). R21 and the T-networks are at the bottom, C2 in the
   middle and the OTA with the reset gates at the top.

.. figure:: plots/quantizer_layout.png

   Layout of the quantizer (``make layout-plot``). The input pair is at the bottom, the cross-coupled
   pairs and precharge devices above it, then the output inverters and SR latch, and the kit cells at
   the top.

.. figure:: plots/dac_layout.png

   Layout of the DAC (``make layout-plot``). The two sides are mirror images about the middle.

4.5 Decimator
~~~~~~~~~~~~~

The sinc3 decimator (``rtl/decimator.sv``) turns the bitstream into 25-bit codes at 40 kS/s. Three
integrators run at 10.24 MHz and three combs with a differential delay of one word run at the output rate,
all modulo 2^25, which the output range of 0 to 2^24 allows. The integrator sums are chained within one
clock, so word k holds the bits up to and including bit 256 k + 255 after reset release. An all-zeros
input gives 0 and an all-ones input 2^24, so a code is 2^23 (1 + v/0.6 V) for a differential input v. The
following table lists the ports.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 55

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - 10.24 MHz clock, the modulator's
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``bs``
     - in
     - 1
     - bitstream, sampled on the rising clock edge
   * - ``code``
     - out
     - 25
     - decimated output, 0 to 2^24, held between words
   * - ``valid``
     - out
     - 1
     - one-cycle strobe with each new code

``valid`` stays low for words 0 to 2 after every reset, which covers the filter's 766-bit kernel. Reset
clears every register, so ``code`` is 0 and never unknown once reset has been asserted. The testbench
compares 398 words of six model bitstreams with the model's own sinc3 and finds no difference, and the reset
test finds no unknown output (bench ``decimator``, RTL).

The decimator goes through the stock OpenROAD flow for ihp-sg13g2 (``flow/decimator.sh``) with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5 % derate. ``bs`` is budgeted from the
falling clock edge, on which the modulator's retiming flip-flop launches it. The routed block has 1851
cells (186 flip-flops) in 23 682 um2 without fill, 40.9 ns of setup slack at slow, 0.163 ns of hold slack
at fast and no routing violation (bench ``flow``, routed netlist).

5. Modulator model
------------------

The model (``matin/model.py``) advances both integrators exactly over each interval between clock and
DAC edges, with four steps in each half period for the OTA curves. Each integrator is the charge on its
capacitor, fed by its resistor paths and drained by the summing-node voltage that the OTA needs to hold
its output, and the output follows that charge through the integrator's own delay. The summing-node
voltage follows the OTA's static transfer curve, so finite gain and compression are both in the loop.
Each DAC path is an RC line whose current answers a DAC edge with its measured first moment; a moment
under 0.1 ns, where wiring capacitance brings charge in at the edge, is a 0.1 ns line whose current
takes a lead of the difference, and a moment that would lead the clock edge is refused. The
comparator decides at the rising edge with its measured offset, ``d`` moves a flip-flop delay after the
falling edge and ``d3`` a flip-flop delay after the next rising edge. Input-referred noise can be played
in as a seeded sequence shaped to the density of ``.noise``. The supply reaches the input through the
coupling that ``psr`` measures, which grows in proportion to x1, because the OTA's gain moves with VDD and
the summing nodes carry x1 over that gain. A supply ripple also moves the DAC edges by the flip-flop and
switch delays' dependence on VDD, and clock jitter moves them at random (section 6).

The bench ``model`` simulates the blocks that the model needs at the corner, with the core extracted,
and takes the parameters from them as the following table lists. The path gains and signs come from the
AC response of the held integrators, so a wiring slip moves the model.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Bench
     - Read as
   * - path gains, signs and leaks of both integrators
     - ``model_paths``
     - response at 10 kHz to the input and to the reference span with ``d3`` high and low
   * - integrator delays
     - ``model_paths``
     - excess phase of the response to a summing-node current at 1 MHz
   * - OTA centre gain of integrator1
     - ``ota_ac``
     - gain at 1 kHz with the loop open at the gates, extracted
   * - OTA static curves
     - ``ota_dc``
     - integrator1's OTA with R21 as load, integrator2's OTA at its own gate bias
   * - DAC current delays and flip-flop delays
     - ``dac_path``
     - first moment of each path current, clock edge to ``d`` and ``d3``
   * - OTA and comparator offsets
     - ``offset``, ``quantizer_offset``
     - nominal devices, so a few hundred uV at most
   * - supply coupling
     - ``psr``
     - gain from VDD over gain from the input at 10 kHz at x1 of -59, 0 and +59 mV, read as a
       coupling at zero and its change per volt of x1
   * - input-referred noise density
     - ``noise``
     - 10 Hz to 20 kHz, its first slope continued below 10 Hz and flat above 20 kHz

The parameters and results at each corner are listed below (benches ``model`` and ``agreement`` of the
clean-clone ``signoff run signoff/matin.toml``, core extracted). The gains are per clock period and,
for the DAC paths, per unit of the decision.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - slow
     - fast
   * - input, DAC1 path gain
     - 0.0915, -0.0549 V
     - 0.0765, -0.0459 V
     - 0.1099, -0.0660 V
   * - x1 to x2, DAC2, DAC3 path gain
     - 0.228, -0.0501 V, 0.0234 V
     - 0.190, -0.0418 V, 0.0196 V
     - 0.274, -0.0602 V, 0.0282 V
   * - OTA gains, integrator1 and integrator2
     - 39.6, 42.7 dB
     - 40.7, 45.2 dB
     - 36.7, 40.3 dB
   * - integrator delays
     - 6.4, 6.2 ns
     - 7.6, 7.4 ns
     - 6.1, 6.1 ns
   * - DAC1, DAC2, DAC3 current delays
     - 8.0, 0.52, -0.10 ns
     - 8.8, 0.63, -0.05 ns
     - 7.2, 0.43, -0.12 ns
   * - input noise, 1 Hz to 20 kHz, total and white part (from ``.noise``)
     - 33.6, 25.9 uV
     - 35.5, 25.8 uV
     - 34.7, 27.2 uV
   * - flicker corner of the input noise
     - 1.37 kHz
     - 1.78 kHz
     - 1.28 kHz
   * - peak x1, x2 at -6 dBFS, single-ended
     - 81, 37 mV
     - 73, 30 mV
     - 105, 56 mV
   * - SNDR at -6 dBFS, noise from 1 Hz (rows ``sndr`` and ``sndr_stretch``)
     - 75.9 dB
     - 75.4 dB
     - 75.4 dB
   * - SNDR at -6 dBFS, white part of the noise only
     - 78.1 dB
     - 78.0 dB
     - 77.3 dB
   * - SNDR of the noiseless run
     - 93.4 dB
     - 91.1 dB
     - 86.9 dB
   * - peak x1 swing against the transistors (row ``model_agreement``)
     - 2.9 %
     - 4.5 %
     - 1.9 %

The SNDR is taken from a noiseless run of 65 536 cycles after 1 024 settling cycles, with a 4.84 kHz tone
on an odd bin and a Blackman window. Noise and distortion are the run's error over the whole 20 kHz band
(bins 1 to 128), with the DC and tone bins filled in at the mean of the four bins beside them, plus the
input-referred noise of ``.noise`` integrated from 1 Hz to 20 kHz. Below the table's first point at 10 Hz
its first slope is continued, so the first OTA's 1/f noise is counted down to 1 Hz. The figure without
flicker keeps only the white part W of a K/f + W fit to the density. The in-band noise is an estimate
from ``.noise``, because ngspice has no periodic noise analysis and its devices are silent in transient,
so the SNDR is set mostly by the R1 resistors and the first OTA, whose flicker noise costs 2.0 to 2.6 dB.
The stretch SNDR of 76 dB is therefore missed at every corner, by 0.6 dB at slow. The earlier count, with
the noise played in and counted from 469 Hz, is still printed by the bench as a cross-check and reads 1.5
to 1.8 dB higher. The figures of this table come from the benches ``model`` and ``agreement`` of the clean-clone run
of section 7 (model, block parameters with the core extracted).

The agreement run starts the model from the transistors' x1, x2, ``d`` and ``d3`` at cycle 33 of a
mid-scale run, with their offsets and no noise, and compares the peak of x1 over cycles 33 to 160. The model's one-period steps of x1 and x2 agree with the
transistors' within about 0.5 mV, and the bit patterns part after 60 to 90 cycles, as an idle pattern
at mid-scale does.

6. Supply
---------

The OTAs take their bias from VDD, which is shared with serializer logic, so the supply is where the
modulator is most exposed. Three benches look at it: ``psr`` on the first integrator alone, ``supply_spur``
on the whole loop with a ripple near the band, and ``supply_spur_nyquist`` with a ripple near fs/2.

6.1 Supply-ripple spur of the whole loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole modulator, with the core extracted, runs with a DC input of
0.37 of full scale and a sine ripple of 20 mV peak in series with VDD, from the start of the run. After
reset and 64 settling cycles the bitstream is recorded over 1 024 cycles, exactly one period of a 10 kHz
ripple. DC, sine and cosine at 10 kHz are fitted to the bipolar bitstream with Hann weights, the
amplitude is referred to the input through the 0.6 V span, and the rejection is 20 log10(20 mV / spur).
A ripple at 5.13 MHz is read the same way at 10 kHz, where the bitstream's content at fs/2 folds it. The
following table lists the figures (benches ``supply_spur`` and, at slow, ``supply_spur_nyquist`` of the
clean-clone run of section 7, core extracted; tt and fast of the latter from ``make supply-spur-nyquist``,
run with integrator1 extracted and the other blocks as schematics before the rest of the core was drawn).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - rejection of a 10 kHz ripple, transistors (row ``supply_spur``)
     - 61.3 dB (17.3 uV), at the fit's floor
     - 51.9 dB (50.6 uV)
     - 49.9 dB (64.0 uV)
   * - same ripple, model with the nominal coupling
     - 64.7 dB (11.7 uV)
     - 53.6 dB (41.9 uV)
     - 49.8 dB (64.6 uV)
   * - difference, model against transistors (row ``supply_spur_model``)
     - 3.4 dB
     - 1.6 dB
     - 0.1 dB
   * - same ripple, model with the worst ``psr`` sample's coupling
     - 47.0 dB (sample 6)
     - 46.6 dB (sample 6)
     - 43.3 dB (sample 6)
   * - rejection of a 5.13 MHz ripple, transistors (row ``supply_spur_nyquist`` at slow)
     - 61.7 dB (16.4 uV), older run
     - 71.5 dB (5.3 uV)
     - 66.8 dB (9.1 uV), older run

The whole loop rejects the ripple by less than the first integrator's ``psr`` at x1 = 0 suggests (64 to
76 dB on nominal devices), because the supply coupling grows with x1. The OTA's gain moves with VDD, and
the summing nodes carry x1 over that gain, so the coupling at 10 kHz is about 3e-4, 6.5e-4 and 1.5e-4 V/V
at x1 = 0 and changes by -0.017, -0.064 and +0.071 V/V per volt of x1 at tt, slow and fast. In the loop x1
has a mean that follows the input, and with it the spur. The model takes both terms from ``psr``'s three
operating points, and over 16 ripple periods it lands within 1.6 dB of the transistors at slow and fast.
In an earlier run with integrator1 extracted and the other blocks as schematics, the model with the
coupling at x1 = 0 alone read 67.6 and 63.4 dB at slow and fast over one period, which is its own idle
pattern, 16.4 and 14.3 dB above the transistors' rejection.

The fit's accuracy sets what the comparison can show. Over one ripple period the loop's own idle pattern
leaves 13 to 29 uV at 10 kHz at this input (the model's run without ripple), against under 1 uV over 16
periods. The row's bound of 3 dB is the error of a one-period reading of a spur 2.4 times that floor,
20 log10(1 + 1/2.4). At slow and fast the spur stands 1.8 and 4.9 times over it. At tt the
transistors' spur of 17.3 uV equals the floor of 17.0 uV, so the reading of 61.3 dB is the floor rather
than a rejection, and the difference of 3.4 dB reads the floor rather than the model. Lifting it would take about 16 ripple periods of transistor run
(about 14 hours on one thread of the host that timed the README) or a ripple beyond the supply range, so ``supply_spur_model`` stands in
``signoff/pending`` with that reason. The worst ``psr`` sample draws its mismatch in the ``psr`` deck, whose
netlist differs from the modulator's, so the same draw cannot be run on the whole loop. The model with that
sample's coupling predicts 43.3 dB at fast for the whole loop.

One ``supply_spur`` transient of 1 088 cycles after a 1 us reset took 3 002 to 3 237 s on one thread
with the core extracted (the clean-clone run that the README describes), and the bench about 3 minutes
more for the model's block runs, the 20 ``psr`` samples and the model. 77 to 81 % of ngspice's time is
spent evaluating the devices, at about 205 accepted and 40 to 42 rejected time steps per clock cycle. Every modulator bench sets a largest time step of
1 ns. Against 0.5 ns it cut a 96-cycle trial from 185 s to 127 s with the same bitstream, while 2 ns
stopped a supply run on a time step too small and 4 ns changed the trial's last bits.

6.2 Supply noise, ripple near fs/2 and clock jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model (``make model-limits``, block parameters with integrator1 extracted and the other blocks as
schematics, run before the rest of the core was drawn and not repeated) gives the largest
disturbance of each kind that keeps the ``sndr`` row at 70 dB, each found by ten bisection steps with fixed
seeds. A supply ripple moves the DAC edges by the FF1 or FF2 delay plus the switch delay per volt, measured
by ``dac_path`` at the corner's supply +-30 mV. Clock jitter moves every edge by its own Gaussian error.
Each limit holds with the other two absent, and together they share one noise budget. Because the loop's
bit pattern changes with the amplitude, each limit is good to about +-10 %, and the ripple limits extend the
measured edge sensitivity linearly well beyond +-30 mV. The following table lists the limits.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Limit
     - tt
     - slow
     - fast
   * - DAC1, DAC2, DAC3 edge shift per volt of supply
     - -770, -770, -678 ps/V
     - -1373, -1376, -1291 ps/V
     - -442, -422, -439 ps/V
   * - white supply noise in 20 kHz at 0.01 V/V (40 dB of first-integrator supply rejection)
     - 5.98 mV rms
     - 5.87 mV rms
     - 5.87 mV rms
   * - same, at the nominal coupling
     - 202 mV rms
     - 91 mV rms
     - 378 mV rms
   * - single supply tone at 9.84 kHz, 0.01 V/V
     - 8.2 mV peak
     - 8.0 mV peak
     - 8.0 mV peak
   * - ripple at 5.13 MHz, edge shifts and 0.01 V/V
     - 162 mV peak
     - 85 mV peak
     - 264 mV peak
   * - clock jitter, white, on every edge
     - 103 ps rms
     - 104 ps rms
     - 104 ps rms

A user beside a serializer should therefore keep the in-band supply noise at the modulator below about
6 mV rms and any single in-band supply tone below 8 mV peak, keep ripple near fs/2 below about 80 mV peak
and clock jitter below about 100 ps rms. The two in-band limits assume 40 dB of first-integrator supply
rejection, which the ``psr`` row misses at slow and at 1.14 V and 85 C (section 8); where the rejection
falls short of 40 dB, the in-band supply noise that keeps 70 dB falls in proportion to the coupling.

7. Characteristics
------------------

The following table lists every row with values, with its worst figure over the corners, inputs and
mismatch samples, its limit, the margin to that limit, where the worst figure was found and what it comes
from (``signoff run signoff/matin.toml`` on a clean clone, written by ``make results``). A row marked
stretch gates nothing, and every other row with a negative margin stands in ``signoff/pending``.

.. results: made by make results from the last signoff run

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 12 22 16

   * - Row
     - Worst
     - Limit
     - Margin
     - Where
     - From
   * - ``dc_error``
     - 0.3365 % of FS
     - <= 1
     - 0.663
     - fast vin_fs=-0.5
     - core extracted
   * - ``dc_error_schematic``
     - 0.2404 % of FS
     - <= 1
     - 0.76
     - tt vin_fs=-0.5
     - schematic
   * - ``startup``
     - 14 cycles
     - <= 32
     - 18
     - fast vin_fs=-0.5
     - core extracted
   * - ``ota_gain``
     - 36.72 dB
     - >= 30
     - 6.72
     - fast
     - dac, integrator1, integrator2 extracted
   * - ``ota_ugf``
     - 69.11 MHz
     - >= 50
     - 19.1
     - slow
     - dac, integrator1, integrator2 extracted
   * - ``psr``
     - 39.51 dB
     - >= 40
     - -0.486
     - slow sample 6
     - dac, integrator1, integrator2 extracted
   * - ``psr_stretch``
     - 39.51 dB
     - >= 55 (stretch)
     - -15.5
     - slow sample 6
     - dac, integrator1, integrator2 extracted
   * - ``stability_int1``
     - 83.72 deg
     - >= 45
     - 38.7
     - slow
     - dac, integrator1, integrator2 extracted
   * - ``stability_int2``
     - 83.96 deg
     - >= 45
     - 39
     - slow
     - dac, integrator1, integrator2 extracted
   * - ``power``
     - 0.8404 mW
     - <= 1
     - 0.16
     - tt
     - core extracted
   * - ``sndr``
     - 75.39 dB
     - >= 70
     - 5.39
     - slow
     - model, block parameters with the core extracted
   * - ``sndr_stretch``
     - 75.39 dB
     - >= 76 (stretch)
     - -0.61
     - slow
     - model, block parameters with the core extracted
   * - ``model_agreement``
     - 4.48 %
     - <= 10
     - 5.52
     - slow
     - model against the modulator with the core extracted
   * - ``logic_bench``
     - 0 failures
     - <= 0
     - 0
     - tt
     - RTL
   * - ``logic_reset``
     - 0 outputs
     - <= 0
     - 0
     - tt
     - RTL
   * - ``logic_setup_slack``
     - 40.94 ns
     - >= 0
     - 40.9
     - tt
     - routed decimator
   * - ``logic_hold_slack``
     - 0.1632 ns
     - >= 0
     - 0.163
     - tt
     - routed decimator
   * - ``logic_route``
     - 0 violations
     - <= 0
     - 0
     - tt
     - routed decimator
   * - ``supply_spur``
     - 49.9 dB
     - >= 40
     - 9.9
     - fast
     - core extracted; model beside it
   * - ``supply_spur_nyquist``
     - 71.49 dB
     - >= 40
     - 31.5
     - slow
     - core extracted
   * - ``supply_spur_model``
     - 3.422 dB
     - <= 3
     - -0.422
     - tt
     - core extracted; model beside it
   * - ``ota_hysteresis``
     - 0.000587 mV
     - <= 1
     - 0.999
     - slow sample 20
     - schematic
   * - ``ota_gnet``
     - 3.195 uS
     - >= 0
     - 3.2
     - slow, 3sigma of 20 samples, 3sigma
     - schematic
   * - ``ota_linear_range``
     - 86.03 mV
     - >= 125
     - -39
     - slow
     - schematic
   * - ``int1_offset``
     - 0.8651 mV
     - -1.35 to 1.35
     - 0.485
     - fast sample 18
     - dac, integrator1, integrator2 extracted
   * - ``ota_ugf_margin``
     - 2.489 dB
     - >= 2
     - 0.489
     - slow
     - dac, integrator1, integrator2 extracted
   * - ``ota2_linear_range``
     - 73.43 mV
     - >= 90
     - -16.6
     - fast
     - schematic
   * - ``ota_noise``
     - 21.42 uV
     - <= 25
     - 3.58
     - slow
     - dac, integrator1, integrator2 extracted
   * - ``stability_cm1``
     - 66.44 deg
     - >= 45
     - 21.4
     - tt
     - dac, integrator1, integrator2 extracted
   * - ``stability_cm2``
     - 66.14 deg
     - >= 45
     - 21.1
     - slow
     - dac, integrator1, integrator2 extracted
   * - ``cm_settle``
     - 53 cycles
     - <= 32
     - -21
     - tt vin_fs=-0.5
     - core extracted
   * - ``dac_ron``
     - 351.9 ohm
     - <= 500
     - 148
     - slow
     - dac, integrator1, integrator2 extracted
   * - ``dac_delay``
     - 0.252 ns
     - <= 0.5
     - 0.248
     - slow
     - dac, integrator1, integrator2 extracted
   * - ``dac_glitch``
     - 11.88 mV
     - <= 20
     - 8.12
     - fast
     - dac, integrator1, integrator2 extracted
   * - ``quantizer_delay``
     - 1.233 ns
     - <= 10
     - 8.77
     - slow vin_cm=0.47
     - dac, quantizer extracted
   * - ``quantizer_d_delay``
     - 0.436 ns
     - <= 0.5
     - 0.064
     - slow vin_cm=0.47
     - dac, quantizer extracted
   * - ``quantizer_sign``
     - 0 decisions
     - <= 0
     - 0
     - tt vin_cm=0.47
     - dac, quantizer extracted
   * - ``quantizer_reset``
     - 0 outputs
     - <= 0
     - 0
     - tt vin_cm=0.47
     - dac, quantizer extracted
   * - ``quantizer_power``
     - 3.866 uW
     - <= 60
     - 56.1
     - tt vin_cm=0.69
     - dac, quantizer extracted
   * - ``quantizer_offset``
     - 13.72 mV
     - -15 to 15
     - 1.28
     - fast vin_cm=0.69 sample 19
     - quantizer extracted
   * - ``quantizer_kickback``
     - 2.64 mV
     - <= 5
     - 2.36
     - fast vin_cm=0.69
     - dac, quantizer extracted
   * - ``ota_gain_cm``
     - 35.24 dB
     - >= 30
     - 5.24
     - fast vcm=0.55
     - dac, integrator1, integrator2 extracted
   * - ``ota_ugf_cm``
     - 2.414 dB
     - >= 0
     - 2.41
     - slow vcm=0.65
     - dac, integrator1, integrator2 extracted
   * - ``pin_r_in``
     - 455 kohm
     - >= 450
     - 4.96
     - fast
     - dac, integrator1, integrator2 extracted
   * - ``pin_ref_current``
     - 7.867 uA
     - <= 8
     - 0.133
     - fast
     - dac, integrator1, integrator2 extracted
   * - ``pin_edge_charge``
     - 79.87 fC
     - <= 100
     - 20.1
     - slow
     - dac, integrator1, integrator2 extracted
   * - ``power_corners``
     - 1.177 mW
     - <= 1 (stretch)
     - -0.177
     - fast
     - core extracted

.. end of results

The figures below were taken from the same run by ``make plots``, except the SNDR against level, which
``make model-long`` made before the core past integrator1 was drawn and which was not repeated.

.. figure:: plots/model_spectrum.png

   Model spectrum at -6 dBFS at the corner with the lowest SNDR, 65 536 cycles, Blackman window (bench
   ``model``, model with block parameters from the core extracted).

.. figure:: plots/sndr_levels.png

   Model SNDR in 20 kHz against input level at each corner (``make model-long``, model, block parameters
   with integrator1 extracted and the other blocks as schematics).

.. figure:: plots/modulator_tt.png

   Integrator states and bitstream at +0.5 of full scale, tt, from reset (bench ``dc_accuracy``, core
   extracted).

.. figure:: plots/ota_gain.png

   OTA gain in integrator1 with the loop open at the gates, C1 into a summing node loaded by a replica
   OTA input, and integrator2 as its load (bench ``ota_ac``, integrators and DACs extracted).

.. figure:: plots/loop_gain.png

   Loop gains of both integrators at the sum-to-gate break, by double injection (bench ``stability``,
   integrators and DACs extracted). The low-frequency rise comes from the input resistors, which load the summing node, and
   phase margin is taken at the last 0 dB crossing.

8. Verification
---------------

The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 0 C, slow resistors and capacitors) and fast (ff,
1.26 V, 85 C, fast resistors and capacitors). Mismatch runs use 20 fixed seeds. Every bench that holds
a drawn block runs on its extraction, so the modulator's benches run on the whole extracted core with
the routes between the blocks as estimated wire loads, and the whole schematic is judged at tt by
``dc_schematic``. The ``ota_dc`` rows judge the OTA cell alone on its schematic, because it has no
layout of its own; the extracted integrators carry it into every other bench.

Longer runs were made once outside CI on this design, and the design notes give their results: ``make
psr-200`` (supply rejection at slow with 200 samples), ``make dc-mismatch`` (the DC error with 6 mismatch
samples at +-0.5 of full scale at slow and fast), ``make crossings`` (the block benches and the modulator
at the range crossings), ``make model-long`` (the model's SNDR against level, a 262 144-cycle spectrum, the
R22 and R23 scan and the R C and duty sweep), ``make model-limits`` (section 6.2), ``make
supply-spur-nyquist`` (section 6.1), ``make chopper-study``, ``make cm-cost``, ``make cm-range``, ``make
pins`` and ``make pin-limits`` (section 2). ``make crossings`` was run on the extracted core, and every
row that is met at the corners is met at its seven crossings except ``ota_ugf_margin``, which reads
0.69 dB with slow transistors at 1.14 V and 85 C (``ota_ugf`` 54.8 MHz there). The other long runs were
made before the core past integrator1 was drawn and were not repeated on the extracted core. The supply rejection of 200 samples at slow had 4
samples below 40 dB (worst 38.0 dB, mean 44.9 dB), a yield near 98 % per sample at slow. With the core
extracted, the DAC extraction changes the order of the mismatch draws, and one of the 20 fixed samples at
slow reads 39.5 dB, so the ``psr`` row is missed and stands in ``signoff/pending``. The row also fails at
1.14 V and 85 C with typical, slow and fast transistors.

The SNDR rows are judged on the model, with every block parameter simulated at the corner and no
transistor-level SNDR run, because a 65 536-cycle transient is far beyond the CI time. The model is held
to the transistors on the peak x1 swing of a mid-scale run (``model_agreement``) and on the whole loop's
10 kHz supply spur (``supply_spur_model``). Three planted faults are caught by the modulator's
configuration in CI: an OTA wiring slip (``dc_error_schematic``), an R22 T-network shunt at R23's length
in the schematic and the layout alike (``sndr``, 45.9 to 46.4 dB), and a comb with two words of delay
(``logic_bench``). The drawn blocks' configurations catch a C1 dummy moved into the sump side (LVS,
``signoff/integrator1.toml``), DAC3's two entries exchanged in integrator2 (LVS) and the same R22 shunt
slip (``int2_r22_ratio``, ``signoff/integrator2.toml``).

The following were not run: a transistor-level SNDR record, the supply spur at a mismatch sample of the
whole loop (the ``psr`` samples' draws cannot be repeated in the modulator's netlist), a supply spur
record longer than one ripple period, clock jitter on the transistors (the model's limit of section 6.2
stands for it), any resistance extraction, mismatch in the model's parameters, a gate-level simulation of
the routed decimator with delays, and the flow's DRC and LVS. Noise is an estimate from ``.noise``,
because ngspice has no periodic noise analysis and its devices are silent in transient.
