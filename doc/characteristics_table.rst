.. Written by scripts/characteristics_table.py from sign-off run of commit 9ca167d. Do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Minimum
     - Typical (tt)
     - Maximum
     - Unit
     - Limit
     - From
   * - readout_tissue
     - 0.0269
     - 0.0269 to 1.05
     - 1.43
     - %
     - at most 5
     - schematic, comparator extracted
   * - readout_load
     - 0.0449
     - 0.0856 to 1.06
     - 1.47
     - %
     - at most 5
     - schematic, comparator extracted
   * - settle_tissue
     - 4.08
     - 4.08 to 20.1
     - 20.1
     - cycles
     - at most 48
     - schematic, comparator extracted
   * - settle_load
     - 4.08
     - 8.08 to 24.1
     - 24.1
     - cycles
     - at most 48
     - schematic, comparator extracted
   * - power_tissue
     - 547
     - 547 to 547
     - 547
     - uW
     - at most 600
     - schematic, comparator extracted
   * - power_load
     - 547
     - 547 to 547
     - 547
     - uW
     - at most 600
     - schematic, comparator extracted
   * - offset_readout
     - 0.813
     - 1.06
     - 1.12
     - %
     - at most 5
     - schematic, comparator extracted
   * - reset_current
     - 5.45e-08
     - 2.33e-06
     - 1.67e-04
     - uA
     - at most 0.05
     - schematic, comparator extracted
   * - injector_error
     - 0.136
     - 0.136
     - 0.445
     - %
     - at most 1
     - schematic
   * - injector_mismatch
     - -1.37
     - -1.37 to 0.938
     - 0.938
     - %
     - at least -1.5 at most 1.5 (3sigma of 30 samples)
     - schematic
   * - pga_noise
     - 29.3
     - 
     - 29.3
     - nV/rtHz
     - at most 40
     - schematic
   * - pga_phase_margin
     - 61.5
     - 72.2 to 81.1
     - 93.1
     - deg
     - at least 55
     - schematic
   * - pga_gain_mismatch
     - 0.209
     - 0.209
     - 0.209
     - %
     - at most 0.33 (sigma of 30 samples)
     - schematic
   * - pga_tail_margin
     - 66.9
     - 342
     - 634
     - mV
     - at least 50
     - schematic
   * - cm_phase_margin
     - 67
     - 71.6 to 95.4
     - 98.4
     - deg
     - at least 55
     - schematic, comparator extracted
   * - cm_startup
     - 0.95
     - 1.1 to 12.1
     - 12.5
     - us
     - at most 400
     - schematic, comparator extracted
   * - cm_tail_margin
     - 63.6
     - 163
     - 263
     - mV
     - at least 50
     - schematic, comparator extracted
   * - comparator_offset
     - 0.733
     - 0.733
     - 0.733
     - mV
     - at most 1.5 (sigma of 30 samples)
     - extracted layout
   * - comparator_noise
     - 0.0498
     - 0.064
     - 0.0847
     - mV
     - at most 0.4
     - extracted layout
   * - comparator_trip_vl
     - 0.0267
     - 0.178
     - 0.356
     - mV
     - at most 3
     - extracted layout
   * - comparator_trip_vh
     - 0.021
     - 0.169
     - 0.355
     - mV
     - at most 3
     - extracted layout
   * - model_agreement
     - 0.0222
     - 0.137
     - 0.137
     - pp
     - at most 1
     - model against transistors
   * - model_readout
     - 0.833
     - 1.08
     - 1.57
     - %
     - at most 5
     - model
