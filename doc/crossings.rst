Corner crossings
================

The sign-off corners pair slow devices with low supply, cold and high
passives, and fast devices with high supply, hot and low passives. The
specification's ranges allow other crossings, so each block's shortest
bench was run once at each of them, outside CI, with ``make crossings``
(configuration ``crossings/hiprange_sense.toml``, which adds these corners
to the sign-off configuration, mismatch samples left out):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_low_cold
     - ss
     - 1.62 V
     - -20 C
     - typical
   * - ss_low_hot
     - ss
     - 1.62 V
     - 85 C
     - typical
   * - ff_low_hot
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ff_high_cold
     - ff
     - 1.98 V
     - -20 C
     - typical
   * - ss_passives_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - 85 C
     - high

The benches are ``injector``, ``cm_loop``, ``cm_startup``, ``pga_loop``,
``pga_ota_dc``, ``pga_noise``, ``comparator_trip`` and
``comparator_noise``, all on the schematic except the comparator, which is
its extracted layout. The whole channel was then run at its lowest load in
each mode (``make crossings-channel``) at the crossing named below.

Findings
--------

Every binding row was met at every crossing. The stretch row of the
amplifier noise (25 nV/rtHz) is missed at all of them, at 29.2 to
30.2 nV/rtHz. The margins that the crossings moved most:

- ss_low_hot set the largest injector error (0.62 %) and, with
  ss_passives_low, the lowest amplifier phase margins (66.7 and 64.2 deg).
- ff_passives_high and ff_high_cold set the lowest common-mode loop margins
  (67.5 and 69.1 deg), because low-threshold devices and high passives push
  the crossover toward the string's centre-tap pole.
- The amplifier's and the common-mode amplifier's tails keep 67 mV and
  64 mV of saturation margin at the slow crossings, as at ss_cold.

An earlier pass of the same benches, before the string unit and the
common-mode amplifier's mirrors were changed, found that loop at 46 deg at ss_low_cold and 54 deg at
ss_low_hot (noted in ``doc/failures.rst``), and the figures above are those
of the mended circuit.

ss_low_hot hurt most, so the whole channel was run there at its lowest load
in each mode (``make crossings-channel CROSSING=ss_low_hot``, schematic with
the extracted comparator):

.. list-table::
   :header-rows: 1

   * - Run
     - Final state
     - Settle cycles
     - Readout error
     - Electrode error
   * - channel_tissue, 1 kOhm
     - CODE 0, 32 dB
     - 20.1
     - 1.24 %
     - -0.24 %
   * - channel_load, 100 Ohm
     - CODE 1, 32 dB
     - 24.1
     - 1.27 %
     - -0.26 %

The runs were made on commit e8f3c4f. The block table below is written by
the generator named in its first lines.

.. include:: crossings_table.rst
