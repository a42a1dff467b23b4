..
   ----------------------------------------------------------------------------
   ota_design_3.rst         Record of the third OTA design
   ----------------------------------------------------------------------------

OTA design 3
============

The present OTA (``xschem/ota.sch`` since commit 2063350), found by a search over the six inverters with
the loaded gain of at least 36 dB at every corner, the gain at 50 MHz, the offset and the supply rejection
as bounds and the linear range as the figure to raise (design notes, section 2.1). The figures come from
``signoff run signoff/matin.toml`` (``ota_dc`` on the schematic, ``psr`` with integrator1 extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Inverter
     - PMOS W/L (um), fingers
     - NMOS W/L (um), fingers
   * - INV1, INV2
     - 72.96/2.75, 12
     - 23.72/5.2, 4
   * - INV4, INV5 diode loads
     - 21.44/1.67, 4
     - 4.84/4.1, 2
   * - INV3, INV6 cross-coupled loads
     - 22.8/1.67, 4
     - 4.88/4.1, 2

The following figures were recorded at tt, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - ``ota_linear_range`` (mV, at least 125)
     - 99.5
     - 86.0
     - 86.3
   * - ``ota2_linear_range`` (mV, at least 90)
     - 84.5
     - 73.5
     - 73.4
   * - ``psr``, worst of 20 samples (dB, at least 40)
     - 47.0
     - 41.0
     - 42.9
   * - loaded OTA gain in integrator1 (dB)
     - 39.6
     - 40.7
     - 36.7

Every design of the search that kept 36 dB of loaded gain at every corner gave 90 mV or less of linear
range at its worst corner, because the gates are held at 0.6 V while the PMOS drive follows VDD, so the
output common mode spreads from about 420 to 720 mV over the corners.
