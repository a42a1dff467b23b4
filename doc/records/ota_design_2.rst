..
   ----------------------------------------------------------------------------
   ota_design_2.rst         Record of the second OTA design
   ----------------------------------------------------------------------------

OTA design 2
============

The second OTA, sized for supply rejection (``xschem/ota.sch`` at commit 7977e91), simulated on the
schematic with the ``psr`` and ``ota_dc`` benches of the third design through ``signoff sim
signoff/matin.toml ota_dc --corner tt,slow,fast`` (design notes, section 2).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Inverter
     - PMOS W/L (um), fingers
     - NMOS W/L (um), fingers
   * - INV1, INV2
     - 60/3, 10
     - 13/3.5, 2
   * - INV4, INV5 diode loads
     - 18.75/2, 2
     - 4.8/4.8, 1
   * - INV3, INV6 cross-coupled loads
     - 20.16/2, 2
     - 4.415/4.8, 1

The following figures were recorded at tt, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - ``ota_linear_range`` (mV, at least 125)
     - 121.4
     - 101.3
     - 107.7
   * - ``ota2_linear_range`` (mV, at least 90)
     - 117.8
     - 114.4
     - 97.1
   * - ``psr``, worst of 20 samples (dB, at least 40)
     - 46.0
     - 42.0
     - 42.3
   * - loaded OTA gain in integrator1 (dB)
     -
     -
     - 31.5

``ota_linear_range`` was missed at every corner. ``ota2_linear_range`` was met, but the loaded gain of
31.5 dB at fast is below the 36 dB that the DC error budget needs.
