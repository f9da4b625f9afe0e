# hiprange_sense

hiprange_sense is a dual-range skin impedance sensing channel for a SKY130
transdermal drug-delivery patch chip. It chops a programmable current through
the electrodes at 5 kHz, amplifies the electrode voltage in a programmable gain
amplifier, demodulates it synchronously and filters it. A window comparator and
a search state machine then hold the filtered output between VL and VH with the
least current. The reading is the filtered output divided by the nominal gain
and current.

Tissue mode injects 10 to 80 uApp for 1 kOhm to 50 kOhm, load mode 40 to
320 uApp for 100 Ohm to 5 kOhm. The gain spans 0 to 32 dB in 8 dB steps. Every
analog block is hand-written SPICE on the kit's 1.8 V devices with
`res_high_po` and `cap_mim_m3_1`, and the search logic is SystemVerilog,
co-simulated in ngspice through `d_cosim` and Icarus. The comparator, the
bias block, the current DAC, the PGA's OTA and its tapped string, the
common-mode amplifier and the H-bridge are drawn in Magic, and every
channel run simulates their extracted layouts. The demodulator and the
references are not drawn yet and are simulated from their schematics. Every channel run starts as a chip does, from VDD and IREF
ramped from zero, with reset released after the ramp.

LOCK means a settled reading inside the window for the CODE and gain shown.
After every restart the search waits one dwell before it decides, and while
LOCK is high it steps only after two out-of-window dwells in a row, so LOCK
does not fall at a steady load. MODE reaches the current DAC only through
the logic, on the clock edge on which LOCK falls.

```
              IREF      CLK  RSTN  MODE
               |          |    |     |
             bias       +-------- search (rtl/search.sv) --------+
               |        |  PH  STB  CODE  GSEL  BYP     HI  LO   |
               |        +---|---|----|-----|----|-------^---^----+
               |            |   |    v     |    |       |   |
 ELP o---+--[h_bridge]<-----+---|-[current_dac] |       |   |
         |      |   ^           |    ^ sink     |       |   |
 ELN o---+------+   +-----------|----+--[cm_amp]<-- CMS |   |
         |                      |          ^ VMID       |   |
         +----> [pga: 2 x pga_ota, tapped string] --+   |   |
                                |                   v   |   |
                                |          [demodulator, RC] --> OUTP, OUTN
                                |                   |   |   |
                                +---> 2 x [comparator] -+---+ <-- [references]
```

## Results

The readout table, the margins of both loops and the common-mode tail
below come from `.ci/run` on a clean clone of commit 4791b28 (2026-12-24),
which ended with exit 0 in 25.3 minutes and 170.7 core-minutes, every
configuration SIGNOFF PASS, with the string extracted in every channel
run; the other figures come from one `.ci/run` on a clean clone of commit
5268511 (2026-12-24), that is `signoff run` on each configuration in
`signoff/`: the channel's (`signoff/hiprange_sense.toml`, kind models) over
the corners tt, ss_cold (ss, 1.62 V, -20 C, high resistors and capacitors)
and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors), and one of kind
analog for each of the seven drawn blocks. The channel's and all seven
drawn blocks' end in `SIGNOFF PASS`. In every channel run the comparator, the bias block, the
current DAC, the PGA's OTA and string, the common-mode amplifier and the
H-bridge are simulated from their extracted layouts (Magic, capacitance
only, the string's coupling lumped to ground), and the demodulator and the
references from their schematics,
with junction areas and estimated wire loads; the search logic is
co-simulated. In these runs, as in every loop bench, the skin model lies
between ELP and ELN with 2 pF from each electrode to ground. Each channel
run starts from VDD and IREF ramped from zero over 50 us, releases reset
50 us after the ramp, and ends 5.6 chopping cycles after LOCK rises, or
after 52 cycles when it never locks; the run at 100 Ohm and tt holds 40
dwells more. The readout error is taken against an
ideal demodulation of a second copy of the bench skin model, over four
whole cycles from the second PH rise after LOCK. The channel runs use
reltol 1e-3 and every other bench 1e-4, and the channel runs keep
ngspice's default trtol of 7, which the co-simulated logic's XSPICE
devices would otherwise lower to 1 for the whole circuit.

| Load | Mode | Settle cycles, tt (worst corner) | Readout error, tt (worst corner) | Power, tt | Skin current after reset, tt (worst corner) |
| --- | --- | --- | --- | --- | --- |
| 1 kOhm | tissue | 24.1 (24.1) | 1.80 % (2.07 %, ss_cold) | 551.8 uW | 36.7 us (36.7 us) |
| 7.07 kOhm | tissue | 16.1 (16.1) | 0.23 % (0.36 %, ss_cold) | 551.8 uW | 36.7 us (36.9 us) |
| 50 kOhm | tissue | 8.1 (8.1) | 0.03 % (0.13 %, ss_cold) | 551.7 uW | 36.6 us (37.0 us) |
| 100 Ohm | load | 28.1 (28.1) | 1.81 % (2.10 %, ss_cold) | 551.9 uW | 136.7 us (136.7 us) |
| 707 Ohm | load | 20.1 (20.1) | 0.36 % (0.53 %, ss_cold) | 551.8 uW | 136.7 us (136.7 us) |
| 5 kOhm | load | 12.1 (12.1) | 0.15 % (0.28 %, ff_hot) | 551.8 uW | 136.7 us (136.7 us) |

Limits: settling within 48 cycles, readout error within 5 % (stretch 2 %,
met at every load and corner but 1 kOhm and 100 Ohm at ss_cold), power at most 600 uW at tt excluding the load
current, and the skin carrying 90 % of its CODE 0 current within one
chopping cycle (200 us) of reset release. In load mode the DAC takes the
synchronised MODE on the third clock edge after reset release, which sets
that figure. The OTA's compensation for a gain that falls through unity
once and monotonically lowered its gain-bandwidth to 12.6 MHz at ss_cold
and raised the worst readout error from 1.76 % to 2.13 % (1.49 % before
the compensation of 95c2738). With 3-sigma mismatch added, the readout
budget in the datasheet comes to 2.57 % (tt), 3.10 % (ss_cold) and
2.39 % (ff_hot), all over the 2 % aimed at, and stays on the pending list.

LOCK in these runs: in each of the 18 searches from reset at the rows'
loads LOCK rose once and never fell (lock_falls 0), at 100 Ohm and tt it
stayed high for 41.4 dwells without a fall, and in the six searches at
ss_cold from a filter precharged to full scale it rose at most once and
never fell, held CODE 0 and 8 dB where the load reads 2 % above VL, stepped
past 0 dB where it reads 2 % below, and never rose with OVER set on a load
2 % above VH. Every one of these runs started from the supply ramp.

| Row | Limit | Worst figure (where) | Netlist | Status |
| --- | --- | --- | --- | --- |
| pga_noise | at most 40 nV/rtHz | 33.0 nV/rtHz (ss_cold, 85 C) | bias and OTA extracted, string schematic | met (stretch 25 missed) |
| pga_phase_margin | at least 55 deg | 62.9 deg (ff_hot, 8 dB) | bias, OTA and string extracted | met |
| cm_phase_margin | at least 55 deg | 67.95 deg (ss_cold, 0 dB, CODE 0, load mode) | channel netlist above | met |
| cm_startup | at most 400 us | 26.9 us (ss_cold, from VDD; CI run of a1a26e7) | channel netlist above | met |
| comparator_offset | sigma at most 1.5 mV | 0.71 mV (ff_hot, 30 samples) | extracted layout | met |
| comparator_noise | at most 0.4 mVrms | 0.085 mVrms (ff_hot, estimate from .noise) | extracted layout | met |
| model_agreement | at most 1 pp | 0.114 pp (tt; 0.052 ss_cold, 0.068 ff_hot) | model against the channel netlist above | met |
| logic_bench | 0 failures | 0 (10 tests, 221 cases, 1,218 checks) | cocotb around the model | met |
| logic_reset | 0 unknown outputs | 0 (165 samples) | Icarus | met |
| flow_violations | 0 | 0 (routing, antenna, KLayout DRC, slew, capacitance, fanout) | stock OpenROAD flow, sky130hd | met |
| flow_setup_slack | at least 0 | 4,997.4 ns (slow corner, 5 % derate) | routed | met |
| flow_hold_slack | at least 0 | 0.145 ns (fast corner, 5 % derate) | routed | met |

In the OpenROAD flow the search logic is 170 cells, 1,640 um2 of cells on
a die of 69.0 um by 69.0 um.

Rows of the project's own configuration, kept from the design reviews:

| Row | Limit | Worst figure (where) | Status |
| --- | --- | --- | --- |
| startup_current_tissue, startup_current_load | at most 200 us | 37.0 us, 136.9 us (every corner and row load) | met |
| pga_margin_aim (at the crossing) | at least 60 deg | 62.9 deg (ff_hot, 8 dB, string extracted) | met |
| pga_margin_near (within 3 dB of the crossing) | at least 55 deg | 55.6 deg (ff_hot, 0 dB, string extracted) | met |
| cm_margin_aim, cm_margin_near (both PH states) | at least 60 deg, 55 deg | 67.95 deg, 59.4 deg (ss_cold, 0 dB, CODE 0, load mode) | met |
| injector_error | at most 1 % | 0.27 % (ss_cold, every code and mode) | met |
| injector_mismatch | 3 sigma band within 1.5 % | -0.88 to 0.40 % (ss_cold; tt and ff_hot inside, 30 samples each) | met |
| pga_gain_mismatch | sigma at most 0.33 % | 0.136 % (ss_cold, 32 dB, 30 samples a corner) | met |
| pga_tail_margin | at least 50 mV | 68.8 mV (ss_cold) | met |
| cm_tail_margin, cm_tail_margin_aim | at least 50 mV, 60 mV | 69.9 mV (ss_cold, common-mode amplifier extracted) | met |
| comparator_trip_vl, comparator_trip_vh | within 3 mV | 0.36 mV, 0.35 mV (ff_hot) | met |
| offset_readout (4 mV amplifier offset, 1 kOhm, 32 dB) | at most 5 % | 1.83 % (tt) | met |
| open_over, open_lock | OVER set, LOCK low | OVER 1, LOCK 0 at every corner | met |
| reset_current | at most 0.05 uA | 0.00004 uA (ff_hot) | met |
| hold_lock_falls, hold_dwells | no fall, at least 40 dwells | 0 falls, 41.4 dwells (tt, 100 Ohm) | met |
| restart rows (seven) | LOCK once, no fall, CODE 0 at 8 dB, OVER above VH | all met (ss_cold, both modes) | met |
| model_readout (worst of 8 codes, 5 gains, both modes, model) | at most 5 % | 2.20 % (ss_cold) | met |
| model_nominal (blocks alone, tt) | at most 5 % | 1.85 % | met |

Every netlist of these rows is the channel's above, except pga_tail_margin,
pga_gain_mismatch and the two pga_margin rows (the PGA with its OTAs
extracted) and comparator_trip (bias block and comparator extracted).

Each drawn block's own configuration passes DRC in Magic and KLayout with no
error, an LVS match and its LEF, and holds its rows on its extracted
netlist at every corner:

| Block | Size | Row | Worst figure (limit) |
| --- | --- | --- | --- |
| comparator | 82.2 um by 212.3 um | comparator_alone_trip | 0.35 mV (within 3 mV) |
| bias | 410.3 um by 48.0 um | bias_output_error, bias_reference_mismatch | 0.22 % (at most 0.5 %), sigma 0.12 % (at most 0.2 %) |
| current_dac | 344.5 um by 457.4 um | dac_current_error, dac_unit_mismatch | 0.094 % (at most 1 %), sigma 0.18 % (at most 0.22 %) |
| pga_ota | 158.9 um by 155.1 um | pga_ota_gain, pga_ota_unity_gain (from the gain at 1 MHz) | 76.6 dB (at least 75), 12.6 MHz (at least 10) |
| pga_ota | | pga_ota_crossing_slope, pga_ota_crossings, pga_ota_gain_rise | 20.2 dB a decade falling (at least 20), 1 (at most 1), 0 dB (at most 0) |
| pga_string | 212.3 um by 313.4 um | string_ratio_error | 0.0015 % (at most 0.05 %) |
| cm_amp | 51.0 um by 35.9 um | cm_amp_gm, cm_amp_offset | 28.0 to 29.2 uS (22 to 38), -2.95 mV (within 5 mV) |
| h_bridge | 56.8 um by 52.1 um | bridge_overlap, bridge_switch_drop | 1.82 to 3.15 ns (0.5 to 10 ns), 130 mV (at most 140 mV) |

The OTA's open-loop bench holds the string and the demodulator as its
load, from their schematics, which sign-off notes as devices in no layout.

The planted faults are all caught: the demodulator's phases swapped fails
open_over, a DAC bit cell with one unit too few fails model_nominal, a
search that locks on a reading above the window fails logic_bench, and the
comparator's and the DAC's layout faults fail LVS in their analog
configurations.

That `.ci/run` took 28.1 minutes on 8 cores with nothing else running and
190.0 core-minutes of CPU time, which `.ci/run` prints at its end from
bash's `times`. The run before it, of 6e6949c, whose circuits differ
only in the OTA's mirror, degeneration and nulling resistor, took
21.6 minutes and 140.2 core-minutes on the same machine: benches that
hold no OTA at all, `injector` and `comparator_trip`, took 44 % and 46 %
longer in the later run, so this machine's speed moves CI's figures by
that much from one run to the next. Both are within the 30 minutes and 200 core-minutes aimed at. A later clean-clone run of 5633317, whose
circuits and benches are those of 5268511 (it adds only docs and
comments), took 22.3 minutes and 146.8 core-minutes; every figure of
its eight configurations was the same to the digit except start-up
times, which moved by at most 0.4 us, and a reset current in the sixth
digit, and every figure given here is the same.
A search run from reset takes 1 to 3.5 minutes on one core beside the others, and
the hold at 100 Ohm and tt 10 to 15 minutes.

The corner crossings that the sign-off corners leave out are recorded in
`doc/crossings.rst`; they were not rerun with the newly extracted blocks,
the start-up device or the OTA's present sizes. The complete table of rows is
printed by `.ci/run`. `signoff/pending` lists what is not met or not built
yet: the drawn string's ratio with wire resistance extracted is 0.053 to
0.065 % against its row's 0.05 %, and the readout budget with 3-sigma
mismatch is over the 2 % aimed at at every corner.

The latest `.ci/run`, on a clean clone of commit a1a26e7 (2026-12-25),
whose circuits are those of 4791b28 (since then only docs, comments and
the reading of the string's ports in `layout/common.tcl` changed), ended with exit 0 in 24.1 minutes and 161.2
core-minutes on 8 cores, with all eight configurations `SIGNOFF PASS`.
Its readout errors (2.07 % and 2.10 % at worst), common-mode margins
(67.95 deg and 59.4 deg), PGA margins and reset current (0.00004 uA) are
those of the run of 4791b28 given above.

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
| --- | --- |
| `make channel` | Runs the whole channel at the typical corner, tissue mode, 7.07 kOhm, prints the settle cycles, readout error and power, and saves the search as `build/channel_search.png`. |
| `make test` | Builds the logic and draws every drawn block's layout in Magic (`build/layout`), installs the Python packages of `requirements.txt` into `build/venv`, then runs the project's tests: the reset test and the directed test of the search logic in Icarus, a short co-simulation in ngspice, and the model's tests (pytest, `tests/model`). |

`.ci/run` installs what it needs, runs `make test`, then `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending` and its own
CPU time in core-minutes.

Outside CI, `make crossings` runs each block's shortest bench at the
crossings of the supply, temperature and process ranges that the sign-off
corners leave out and writes `doc/crossings_table.rst`, and
`make crossings-channel CROSSING=NAME` runs the channel at its lowest loads
at one of them. `make layout-plot` renews the layout pictures, `make flow`
runs the search logic through the stock OpenROAD flow into `build/flow`, and
`make datasheet-plots RUN=FOLDER LABEL=NAME` draws the datasheet's curves from
one sign-off run folder of the models configuration.

## Sign-off

The project needs `signoff`, the sign-off command of this flow. It runs the
benches at the typical, slow and fast corners, holds each figure to the
specification's limits, and checks the planted faults. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item is on the pending list.

Tools used: ngspice 45 with `d_cosim`, Icarus Verilog, Magic, Netgen and
KLayout (the last two through `signoff`), OpenROAD and Yosys with the
OpenROAD flow scripts under `$FLOW_HOME` (platform sky130hd), GNU make,
Python 3 with cocotb, pytest, numpy and matplotlib from PyPI (installed by
`make test` into `build/venv`), KLayout's Python module for the layout
picture, and the SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `spice/` | one subcircuit a file: bias, current_dac, h_bridge, cm_amp, pga_ota, pga_string, pga, demodulator, references, comparator, and the analog top `channel` |
| `rtl/` | the search logic and its co-simulation wrapper |
| `model/` | the channel model, its command bench, its decision records and the mismatch samples it draws parts from |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the search logic |
| `layout/` | the Magic scripts of the comparator, the bias block, the current DAC, the PGA's OTA and its string, the common-mode amplifier and the H-bridge, each placing the kit's devices and writing its own routing and LEF, and the via, tap, device row, array, label and netlist procedures they share (`common.tcl`) |
| `benches/` | ngspice decks named as the rows name them |
| `tests/` | logic tests, the cocotb bench of the search logic (`search_bench/`), the model's tests (`model/`), test inputs (`cases/`) and planted faults (`faults/`) |
| `signoff/` | the sign-off configurations (the channel's, kind models, and one of kind analog for each drawn block), the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings, outside CI |
| `scripts/` | the flow script, the search plot, the datasheet's curves and table, the layout pictures, the crossings table and the device area sum |
| `doc/` | datasheet, model, design review, design failures, crossings and plots |
