.. Written by scripts/characteristics_table.py from the sign-off run of commit 5268511. Do not edit.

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
     - 0.033
     - 0.033 to 1.84
     - 2.11
     - %
     - at most 5
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - readout_load
     - 0.112
     - 0.112 to 1.85
     - 2.13
     - %
     - at most 5
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - settle_tissue
     - 8.13
     - 8.13 to 24.1
     - 24.1
     - cycles
     - at most 48
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - settle_load
     - 8.13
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
   * - startup_current_tissue
     - 36.3
     - 36.7 to 36.7
     - 37
     - us
     - at most 200
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - startup_current_load
     - 136
     - 137 to 137
     - 137
     - us
     - at most 200
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - offset_readout
     - 1.76
     - 1.83
     - 1.83
     - %
     - at most 5
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - reset_current
     - 1.46e-08
     - 6.02e-07
     - 4.26e-05
     - uA
     - at most 0.05
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - injector_error
     - 0.0772
     - 0.0772
     - 0.267
     - %
     - at most 1
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - injector_mismatch
     - -0.875
     - -0.601 to 0.43
     - 0.462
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
     - 0.11
     - 0.135
     - 0.179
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
     - 33
     - 
     - 33
     - nV/rtHz
     - at most 40
     - bias and pga_ota extracted, the rest schematic
   * - pga_phase_margin
     - 65
     - 72.7 to 81.3
     - 89.7
     - deg
     - at least 55
     - bias and pga_ota extracted, the rest schematic
   * - pga_margin_aim
     - 65
     - 72.7 to 81.3
     - 89.7
     - deg
     - at least 60
     - bias and pga_ota extracted, the rest schematic
   * - pga_margin_near
     - 56.2
     - 66.3 to 78.1
     - 85.7
     - deg
     - at least 55
     - bias and pga_ota extracted, the rest schematic
   * - pga_gain_mismatch
     - 0.135
     - 0.135
     - 0.136
     - %
     - at most 0.33 (sigma of 30 samples)
     - pga_ota extracted, the rest schematic
   * - pga_tail_margin
     - 68.8
     - 344
     - 636
     - mV
     - at least 50
     - bias and pga_ota extracted, the rest schematic
   * - pga_ota_gain
     - 76.6
     - 79.1
     - 80.5
     - dB
     - at least 75
     - extracted layout
   * - pga_ota_unity_gain
     - 12.6
     - 13.3
     - 13.8
     - MHz
     - at least 10
     - extracted layout
   * - pga_ota_crossing_slope
     - -21.6
     - -21
     - -20.2
     - dB/dec
     - at most -20
     - extracted layout
   * - pga_ota_crossings
     - 1
     - 1
     - 1
     - 
     - at most 1
     - extracted layout
   * - pga_ota_gain_rise
     - 0
     - 0
     - 0
     - dB
     - at most 0
     - extracted layout
   * - string_ratio_error
     - 2.20e-04
     - 4.07e-04
     - 1.46e-03
     - %
     - at most 0.05
     - extracted layout
   * - cm_phase_margin
     - 56.1
     - 63.7 to 93.3
     - 96.4
     - deg
     - at least 55
     - bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic
   * - cm_startup
     - 1.26
     - 1.26 to 15.5
     - 17.9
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
     - 0.0523
     - 0.114
     - 0.114
     - pp
     - at most 1
     - model, parameters from transistors (bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic)
   * - model_readout
     - 1.78
     - 1.85
     - 2.2
     - %
     - at most 5
     - model, parameters from transistors (bias, cm_amp, comparator, current_dac, h_bridge and pga_ota extracted, the rest schematic)
