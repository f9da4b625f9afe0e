.. Written by scripts/characteristics_table.py from sign-off run of commit cd7c375. Do not edit.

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
     - 0.0156
     - 0.0156 to 1.17
     - 1.47
     - %
     - at most 5
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - readout_load
     - 0.068
     - 0.111 to 1.18
     - 1.49
     - %
     - at most 5
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - settle_tissue
     - 8.08
     - 8.08 to 24.1
     - 24.1
     - cycles
     - at most 48
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - settle_load
     - 8.08
     - 12.1 to 28.1
     - 28.1
     - cycles
     - at most 48
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - power_tissue
     - 552
     - 552 to 552
     - 552
     - uW
     - at most 600
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - power_load
     - 552
     - 552 to 552
     - 552
     - uW
     - at most 600
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - lock_falls_tissue
     - 0
     - 0 to 0
     - 0
     - 
     - at most 0
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - lock_falls_load
     - 0
     - 0 to 0
     - 0
     - 
     - at most 0
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - hold_dwells
     - 41.4
     - 41.4
     - 41.4
     - 
     - at least 40
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - restart_lock_rises
     - 1
     - 
     - 1
     - 
     - at most 1
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - restart_lock_falls
     - 0
     - 
     - 0
     - 
     - at most 0
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - restart_over_lock
     - 0
     - 
     - 0
     - 
     - at most 0
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - offset_readout
     - 1.01
     - 1.17
     - 1.17
     - %
     - at most 5
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - reset_current
     - 1.43e-08
     - 6.02e-07
     - 4.26e-05
     - uA
     - at most 0.05
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - injector_error
     - 0.0773
     - 0.0773
     - 0.267
     - %
     - at most 1
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - injector_mismatch
     - -0.815
     - -0.576 to 0.486
     - 0.516
     - %
     - at least -1.5 at most 1.5 (3sigma of 30 samples)
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - bias_output_error
     - 0.051
     - 0.051
     - 0.219
     - %
     - at most 0.5
     - extracted layout
   * - bias_reference_mismatch
     - 0.0945
     - 0.107
     - 0.122
     - %
     - at most 0.2 (sigma of 30 samples)
     - extracted layout
   * - dac_current_error
     - 0.0101
     - 0.0433
     - 0.0939
     - %
     - at most 1
     - extracted layout
   * - dac_unit_mismatch
     - 0.115
     - 0.137
     - 0.17
     - %
     - at most 0.22 (sigma of 30 samples)
     - extracted layout
   * - bridge_overlap
     - 1.82
     - 2.22
     - 3.15
     - ns
     - at least 0.5 at most 10
     - extracted layout
   * - bridge_switch_drop
     - 69.2
     - 80.4
     - 130
     - mV
     - at most 140
     - extracted layout
   * - pga_noise
     - 29.4
     - 
     - 29.4
     - nV/rtHz
     - at most 40
     - bias and pga_ota extracted, the rest schematic
   * - pga_phase_margin
     - 62.5
     - 70.6 to 88.1
     - 98.5
     - deg
     - at least 55
     - bias and pga_ota extracted, the rest schematic
   * - pga_gain_mismatch
     - 0.136
     - 0.137
     - 0.138
     - %
     - at most 0.33 (sigma of 30 samples)
     - pga_ota extracted, the rest schematic
   * - pga_tail_margin
     - 63.9
     - 339
     - 632
     - mV
     - at least 50
     - bias and pga_ota extracted, the rest schematic
   * - pga_ota_gain
     - 82.3
     - 83.6
     - 83.9
     - dB
     - at least 75
     - extracted layout
   * - pga_ota_unity_gain
     - 18.6
     - 22.9
     - 76.6
     - MHz
     - at least 10
     - extracted layout
   * - string_ratio_error
     - 2.20e-04
     - 4.07e-04
     - 1.46e-03
     - %
     - at most 0.05
     - extracted layout
   * - cm_phase_margin
     - 58
     - 65.4 to 94.6
     - 97.2
     - deg
     - at least 55
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - cm_startup
     - 1.25
     - 1.25 to 15.5
     - 18
     - us
     - at most 400
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - cm_tail_margin
     - 52
     - 156
     - 262
     - mV
     - at least 50
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - cm_amp_gm
     - 28
     - 29.2
     - 29.2
     - uS
     - at least 22 at most 38
     - extracted layout
   * - cm_amp_offset
     - -2.95
     - -1.98
     - -0.988
     - mV
     - at least -5 at most 5
     - extracted layout
   * - comparator_offset
     - 0.606
     - 0.632
     - 0.706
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
     - bias and comparator extracted, the rest schematic
   * - comparator_trip_vh
     - 0.021
     - 0.169
     - 0.355
     - mV
     - at most 3
     - bias and comparator extracted, the rest schematic
   * - comparator_alone_trip
     - 4.80e-03
     - 0.138
     - 0.352
     - mV
     - at most 3
     - extracted layout
   * - model_agreement
     - 0.0549
     - 0.131
     - 0.131
     - pp
     - at most 1
     - model, parameters from transistors (bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic)
   * - model_readout
     - 1.02
     - 1.19
     - 1.56
     - %
     - at most 5
     - model, parameters from transistors (bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic)
