seed = 5

# LOADS FROM RESET
# The specification's loads, at both ends and the geometric middle of each range.
[specification]
tissue = [1000, 7071, 50000]
load = [100, 707.1, 5000]

# Drawn log-uniform over each mode's range with the seed above.
[drawn]
per_mode = 6
tissue = [1000, 50000]
load = [100, 5000]

# LOAD STEPS WHILE LOCKED
# Each list is the load from reset followed by the loads stepped to, in ohm.
[[step]]
mode = "tissue"
loads = [7071, 50000, 7071]

[[step]]
mode = "load"
loads = [100, 707.1, 100]

[[step]]
mode = "load"
loads = [100, "open", 100]

[[step]]
mode = "tissue"
loads = [7071, "short", 7071]

# Drawn steps up by a factor within the range below, then back down.
[drawn_step]
per_mode = 2
factor = [2.0, 8.0]

# OPEN AND SHORTED ELECTRODES
[electrodes]
modes = ["tissue", "load"]

# MODE CHANGES
# Mid-search changes come this many chopping cycles after reset is released.
[[mode_change]]
mode = "tissue"
load = 7071
after_cycles = 10.3

[[mode_change]]
mode = "load"
load = 707.1
after_cycles = 9.6

[[mode_change]]
mode = "tissue"
load = 1000
locked = true

[[mode_change]]
mode = "load"
load = 100
locked = true

# RESET DURING A SEARCH
[[reset]]
mode = "load"
load = 100
after_cycles = 13.7

[[reset]]
mode = "tissue"
load = 1000
after_cycles = 6.2

# RESTARTS FROM A FULL-SCALE FILTER
# The filter's time constant at each corner is demodulator_tau_us of the
# model bench, from the block's schematic. When reset is released the filter
# stands at each share of VDD in start_shares. Every state gets one load that
# reads margin below VL there and one that reads margin above, and each mode
# one load that reads margin above VH at CODE 0 and 0 dB.
[[corner]]
name = "tt"
vdd = 1.8
tau_us = 124.2

[[corner]]
name = "ss_cold"
vdd = 1.62
tau_us = 150.0

[[corner]]
name = "ff_hot"
vdd = 1.98
tau_us = 100.8

[restart]
start_shares = [1.0, -1.0]
states = [[0, 0], [0, 1], [0, 4], [1, 4]]
margin = 0.02

# HOLDS AT STEADY LOADS
# Each mode's range ends and a load in the middle of the window at every
# state between theirs are held for the dwells below after LOCK. The load
# then drifts up to drift_margin below VH at the held state.
[hold]
dwells = 40
drift_dwells = 8
drift_margin = 0.02

# DWELLS OUTSIDE THE WINDOW WHILE LOCKED
# Each load is locked, then read for one dwell and later for two at a load
# whose reading at the held state is the share below of VL or of VH.
[excursion]
tissue = [1000, 7071, 50000]
load = [100, 707.1, 5000]
below = 0.8
above = 1.2

# STROBE SAMPLING
# Each load is searched twice, the second time with hi and lo_ok inverted
# twice a strobe period away from the strobes.
[sampling]
tissue = [1000, 7071, 50000]
load = [100, 707.1, 5000]
