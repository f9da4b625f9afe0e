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

# STROBE SAMPLING
# Each load is searched twice, the second time with hi and lo_ok inverted
# twice a strobe period away from the strobes.
[sampling]
tissue = [1000, 7071, 50000]
load = [100, 707.1, 5000]
