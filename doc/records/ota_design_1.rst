..
   ----------------------------------------------------------------------------
   ota_design_1.rst         Record of the first OTA design
   ----------------------------------------------------------------------------

OTA design 1
============

The first OTA of the project (``xschem/ota.sch`` at commit 657f401), simulated on the schematic with the
``psr`` and ``ota_dc`` benches of the third design through ``signoff sim signoff/matin.toml ota_dc
--corner tt,slow,fast`` (design notes, section 2).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Inverter
     - PMOS W/L (um), fingers
     - NMOS W/L (um), fingers
   * - INV1, INV2
     - 60/2, 10
     - 13/3.5, 2
   * - INV4, INV5 diode loads
     - 15/1.6, 2
     - 4.8/4.8, 1
   * - INV3, INV6 cross-coupled loads
     - 15.6/1.6, 2
     - 4.99/4.8, 1

The following figures were recorded at tt, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - ``ota_linear_range`` (mV, at least 125)
     - 119.8
     - 119.2
     - 89.9
   * - ``ota2_linear_range`` (mV, at least 90)
     - 107.0
     - 114.1
     - 87.2
   * - ``psr``, worst of 20 samples (dB, at least 40)
     - 40.6
     - 35.1
     - 37.0

Both linear ranges were missed at fast and ``psr`` at slow and fast.
