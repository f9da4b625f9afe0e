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
bias block and the current DAC are drawn in Magic, and every channel run
simulates their extracted layouts. The PGA's OTA and its tapped string
(`pga_string`) are drawn as well and pass their own configurations, and
the channel's runs still take them as schematics.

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

The figures below come from one `.ci/run` on a clean clone of commit
9ca167d (2026-12-23), that is `signoff run` on `signoff/comparator.toml`
and `signoff/hiprange_sense.toml` over the corners tt, ss_cold (ss, 1.62 V,
-20 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low
resistors and capacitors). Both configurations end in `SIGNOFF PASS`, and
`signoff/pending` is empty. The comparator is simulated from its extracted
layout in every bench that holds it. Every other block is its schematic,
with junction areas and estimated wire loads, and the search logic is
co-simulated. Each channel run starts from reset and ends 5.6 chopping
cycles after LOCK rises, or after 52 cycles when it never locks. The
readout error is taken against an ideal demodulation of a second copy of
the bench skin model, over the last four whole cycles, which start at the
second PH rise after LOCK. The channel runs use reltol 1e-3 and every other
bench 1e-4.

| Load | Mode | Settle cycles, tt (worst corner) | Readout error, tt (worst corner) | Power, tt |
| --- | --- | --- | --- | --- |
| 1 kOhm | tissue | 20.1 (20.1) | 1.05 % (1.43 %, ss_cold) | 547 uW |
| 7.07 kOhm | tissue | 12.1 (12.1) | 0.16 % (0.41 %, ss_cold) | 547 uW |
| 50 kOhm | tissue | 4.1 (4.1) | 0.03 % (0.24 %, ff_hot) | 547 uW |
| 100 Ohm | load | 24.1 (24.1) | 1.06 % (1.47 %, ss_cold) | 547 uW |
| 707 Ohm | load | 16.1 (16.1) | 0.09 % (0.38 %, ss_cold) | 547 uW |
| 5 kOhm | load | 8.1 (8.1) | 0.14 % (0.38 %, ff_hot) | 547 uW |

Limits: settling within 48 cycles, readout error within 5 % (stretch 2 %,
met at every load and corner), power at most 600 uW at tt excluding the load
current. With mismatch added, the readout budget in the datasheet comes to
2.79 %.

| Row | Limit | Worst figure (where) | Netlist | Status |
| --- | --- | --- | --- | --- |
| pga_noise | at most 40 nV/rtHz | 29.3 nV/rtHz (ss_cold, 85 C) | schematic | met (stretch 25 missed) |
| pga_phase_margin | at least 55 deg | 61.5 deg (ff_hot, 0 dB) | schematic | met |
| cm_phase_margin | at least 55 deg | 67.0 deg (ss_cold, 0 dB, CODE 0, load mode) | schematic | met |
| cm_startup | at most 400 us | 12.5 us (ff_hot, from VDD) | schematic | met |
| comparator_offset | sigma at most 1.5 mV | 0.73 mV (tt, 30 samples) | extracted layout | met |
| comparator_noise | at most 0.4 mVrms | 0.085 mVrms (ff_hot, estimate from .noise) | extracted layout | met |
| model_agreement | at most 1 pp | 0.137 pp (tt; 0.022 ss_cold, 0.125 ff_hot) | model against schematic, comparator extracted | met |
| logic_bench | 0 failures | 0 (7 tests, 75 cases, 302 checks) | cocotb around the model | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | met |
| flow_violations | 0 | 0 (routing, antenna, KLayout DRC, slew, capacitance, fanout) | stock OpenROAD flow, sky130hd | met |
| flow_setup_slack | at least 0 | 4,997.6 ns (slow corner, 5 % derate) | routed | met |
| flow_hold_slack | at least 0 | 0.14 ns (fast corner, 5 % derate) | routed | met |

In the OpenROAD flow the search logic is 197 cells, 1,932 um2 of cells on
a die of 74.8 um by 74.8 um.

The comparator's own configuration (`signoff/comparator.toml`, kind analog)
passes: zero DRC errors in Magic and KLayout, an LVS match of 55 devices and
9 ports, and its trip row at most 0.35 mV from the string's threshold at
every corner on the extracted netlist. It is 82.2 um by 212.3 um
(17,482 um2). The planted layout fault (one tail's drain wired to the other
tail) is caught by LVS.

Rows of the project's own configuration, kept from the design reviews:

| Row | Limit | Worst figure (where) | Status |
| --- | --- | --- | --- |
| injector_error | at most 1 % | 0.45 % (ss_cold, every code and mode) | met |
| injector_mismatch | 3 sigma within 1.5 % | mean -0.22 %, 3 sigma 1.16 % (tt, 30 samples) | met |
| pga_gain_mismatch | sigma at most 0.33 % | 0.21 % (tt, 32 dB, 30 samples) | met |
| pga_tail_margin | at least 50 mV | 66.9 mV (ss_cold) | met |
| cm_tail_margin | at least 50 mV | 63.6 mV (ss_cold) | met |
| comparator_trip_vl, comparator_trip_vh | within 3 mV | 0.36 mV, 0.35 mV (ff_hot, extracted comparator) | met |
| offset_readout (4 mV amplifier offset, 1 kOhm, 32 dB) | at most 5 % | 1.12 % (ss_cold) | met |
| open_over, open_lock | OVER set, LOCK low | OVER 1, LOCK 0 at every corner | met |
| reset_current | at most 0.05 uA | 0.0002 uA (ff_hot) | met |
| model_readout (worst of 8 codes, 5 gains, both modes, model) | at most 5 % | 1.57 % (ss_cold, load mode, CODE 7, 32 dB) | met |

The model's long records found no wrong dwell and no loss of LOCK at any
corner, and of its 10,000 fixed-seed parts a corner every one read within
5 %, the worst at 3.09 % (ss_cold); `doc/model.rst` gives them.

The planted faults are all caught: the demodulator's phases swapped fails
open_over, a DAC bit cell with one unit too few fails model_nominal, a
search that locks on a reading above the window fails logic_bench, and the
comparator's layout fault fails LVS in the analog configuration.

That `.ci/run` took 19.5 minutes on 8 cores with nothing else running. By
the times its checks print, the comparator's configuration took about
1.2 minutes, the rows of the models configuration 12.1 minutes and its
three planted faults 5.9 minutes. A channel run takes 1 to 5 minutes on one
core.

The corner crossings that the sign-off corners leave out are recorded in
`doc/crossings.rst`. The complete table of rows is printed by `.ci/run`, and
`signoff/pending` lists every figure not met; it is empty at this commit.

## Using it

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
| --- | --- |
| `make channel` | Runs the whole channel at the typical corner, tissue mode, 7.07 kOhm, prints the settle cycles, readout error and power, and saves the search as `build/channel_search.png`. |
| `make test` | Builds the logic and draws every drawn block's layout in Magic (`build/layout`), installs the Python packages of `requirements.txt` into `build/venv`, then runs the project's tests: the reset test and the directed test of the search logic in Icarus, a short co-simulation in ngspice, and the model's tests (pytest, `tests/model`). |

`.ci/run` installs what it needs, runs `make test`, then `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`.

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
| `layout/` | the Magic scripts of the comparator, the bias block, the current DAC, the PGA's OTA and its string, each placing the kit's devices and writing its own routing and LEF, and the via, tap, device row, array and netlist procedures they share (`common.tcl`) |
| `benches/` | ngspice decks named as the rows name them |
| `tests/` | logic tests, the cocotb bench of the search logic (`search_bench/`), the model's tests (`model/`), test inputs (`cases/`) and planted faults (`faults/`) |
| `signoff/` | the sign-off configurations (the channel's, kind models, and one of kind analog for each drawn block), the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings, outside CI |
| `scripts/` | the flow script, the search plot, the datasheet's curves and table, the layout pictures, the crossings table and the device area sum |
| `doc/` | datasheet, model, design review, design failures, crossings and plots |
