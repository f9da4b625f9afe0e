hiprange_sense datasheet
========================

hiprange_sense reads the in-phase impedance of skin between two iontophoresis
electrodes of the patch. It drives a square current at 5 kHz through the
electrodes, amplifies the electrode voltage, demodulates it with the same
phase and filters it. A search state machine then holds the filtered output
inside a window of VL = 90 mV to VH = 360 mV (at 1.8 V, ratiometric to VDD)
with the least current that does so. The reading is the filtered output
divided by the nominal gain and current, and it is not trimmed.

Every figure below names the run that made it and says whether it comes
from the model, the schematic or the extracted layout. Unless a line says
otherwise, the figures are from the sign-off run of commit 5268511 (``.ci/run``
on a clean clone), in which the comparator, the bias block, the current
DAC, the PGA's OTA, the common-mode amplifier and the H-bridge are
simulated from their extracted layouts and every other block (the PGA's
string, the demodulator and the references) from its schematic with
junction areas and estimated wire loads. Every channel run of it starts
from VDD and IREF ramped from zero.

Block diagram
-------------

::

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

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - bias
     - cascoded mirror tree from IREF, 10 uA to each block (drawn)
   * - current_dac
     - binary PMOS source and NMOS sink, eight codes, four times the unit
       in load mode, the mode taken from the logic, a start-up device on
       its cascode bias (drawn)
   * - h_bridge
     - chops the DAC current through the electrodes at PH, bypasses the
       skin while BYP is high (drawn)
   * - cm_amp
     - holds the electrode midpoint at VMID by trimming the sink (drawn)
   * - pga
     - two non-inverting Miller OTAs (pga_ota, drawn) around one tapped
       res_high_po string (pga_string, drawn, simulated as its schematic),
       0 to 32 dB in 8 dB steps
   * - demodulator
     - transmission-gate commutator at PH into a 2 MOhm and 30 pF
       differential low-pass (tau 120 us)
   * - references
     - 40-unit res_high_po string for VMID, VL and VH
   * - comparator
     - two, each a cross-coupled preamplifier, a StrongARM latch and an SR
       latch, strobed at STB (drawn)
   * - search
     - chopping divider, strobes, dwell counter, search policy and the
       synchronised mode for the DAC

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Reference current IREF
     - 10 uA, sunk by the channel
   * - Clock CLK
     - 20 kHz, four periods a chopping cycle (5 kHz)
   * - Tissue mode (MODE low)
     - 10 to 80 uApp in 10 uApp steps, loads of 1 kOhm to 50 kOhm
   * - Load mode (MODE high)
     - 40 to 320 uApp in 40 uApp steps, loads of 100 Ohm to 5 kOhm
   * - Gain
     - 0, 8, 16, 24 and 32 dB
   * - Electrode load
     - the skin between ELP and ELN, and 2 pF from each electrode to
       ground (pad and lead), as in every channel run and loop bench. The
       common-mode loop's margins are given with it; with no capacitance
       on the electrodes the loop is unstable at ss_cold.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IREF
     - input
     - 10 uA reference current
   * - CLK
     - input
     - 20 kHz clock
   * - RSTN
     - input
     - reset, active low. Once VDD and IREF have settled, while RSTN is
       low the H-bridge closes all four switches, so no current flows
       through the skin. Release it away from a rising CLK edge.
   * - MODE
     - input
     - 0 tissue, 1 load. It is synchronised, and a change restarts the
       search. It reaches the current DAC only through the logic, so the
       current changes on the clock edge on which LOCK falls.
   * - ELP, ELN
     - analog
     - electrodes
   * - OUTP, OUTN
     - analog out
     - demodulated and filtered output, for a high-impedance load (2 pF in
       the benches)
   * - CODE[2:0], GAIN[2:0]
     - output
     - current code and gain step of the search
   * - LOCK
     - output
     - the output is a settled reading inside the window for the CODE and
       GAIN shown. It does not fall while the load is steady, and it falls
       at most two dwells (1.6 ms) after the reading leaves the window.
   * - OVER, UNDER
     - output
     - out of range: above VH at CODE 0 and 0 dB, or below VL at CODE 7
       and 32 dB

The clock must not be stopped while RSTN is high, because PH would then hold
a DC current through the skin. Hold RSTN low first.

Power-up
--------

Hold RSTN low while VDD and IREF come up, and release it once both have
settled. Every channel run of the sign-off starts as a chip does, with VDD
and IREF ramped from zero over 50 us and reset released 50 us after the
ramp, so every row of the channel is also a power-up test.

The current DAC's cascode bias is a loop with a zero-current state, in
which its cascode gate sits near VDD and every cascode is off. A small
start-up pfet (XSU) feeds the loop while the DAC's reference node is a
threshold under that gate, and it is off in operation (about 1e-20 A at
every corner on the schematic). The other bias loops of the channel have
no such state.

.. list-table::
   :header-rows: 1

   * - Mode
     - Skin current at 90 % of CODE 0 after reset release
     - Row limit
   * - tissue
     - 36.3 to 37.0 us
     - 200 us, one chopping cycle
   * - load
     - 136.3 to 136.9 us
     - 200 us, one chopping cycle

The figures are the spread over the three corners and the rows' loads
(rows startup_current_tissue and startup_current_load). The skin current
is sensed through a 5 us low-pass, so the first figure is the first PH
edge after reset release plus that filter. In load mode the DAC's mode is
the logic's synchronised MODE, which reaches the DAC on the third clock
edge after reset release, and the current reaches its load-mode level
then.

Reading
-------

The impedance is

    Z = mean(OUTP - OUTN) / (G x Iu x (1 + CODE))

with G = 10^(GAIN x 8 dB / 20), Iu = 5 uA in tissue mode and 20 uA in load
mode (the peak of the square current). The mean must be taken over whole
chopping cycles, between rising edges of PH. The amplifier's offset,
amplified and chopped by the demodulator, leaves a 5 kHz ripple on the
output that cancels only over whole cycles. Over the model's 30 mismatch
samples at each corner its half peak-to-peak reached 59 % (tt, model run of 2026-12-23 on the schematic blocks) of a reading
at VL at 32 dB (``model``, ``worst_ripple_pct``), so a single sample, or a
sample at a strobe, is not a reading. Take the reading while LOCK is high,
from the second chopping cycle after LOCK rises: over the 1 kOhm tissue run
at tt the mean from there differs from the mean 24 cycles later by
0.002 %.

Z is the square-wave demodulated impedance. For the bench skin model (Rs =
0.2 R in series with Rp = 0.8 R parallel to Cp, Rp Cp = 10 us) it is

    Z = Rs + Rp (1 - (2 / h) tanh(h / 2)),  h = T / (2 Rp Cp)

with T = 200 us, that is 0.84 R. The readout error is Z against this ideal
demodulation of the same skin model.

Search
------

The search starts from CODE 0 at 0 dB, the least current and gain. Each step
lasts one dwell of four chopping cycles, and the decision uses the two
strobes of the dwell's last cycle, one in each half of the chopping period.
After every restart (reset, a MODE change, a reading above the window) the
search waits one whole dwell and decides nothing, so neither the power-up
state of the filter nor the reading before the restart can decide it. Its
first decision comes eight cycles after the restart.

.. list-table::
   :header-rows: 1

   * - Decision
     - Condition
     - Action
   * - too low
     - a strobe below VL
     - raise the gain at CODE 0 up to 32 dB, then raise CODE. UNDER at
       CODE 7 and 32 dB.
   * - too high
     - both strobes above VH and not too low
     - restart from CODE 0 at 0 dB. OVER at CODE 0 and 0 dB.
   * - hold
     - neither
     - set LOCK, unless OVER or UNDER is set.

While LOCK is high the search acts only on the second of two out-of-window
dwells in a row, so comparator noise on a reading near an edge does not
drop LOCK. A held state stays until its reading leaves the window. A load
that drifts up inside the window therefore keeps its state, and the skin
current can be up to the window's 4:1 above the least that would read,
until the reading leaves the window or the controller pulses RSTN. There
is no timed restart, because neither comparator can tell whether the next
lower state would still read above VL, and a trial of it would make LOCK
fall on a timer.

Because every search climbs from the least state, the state it holds for a
load is the same whether it came from reset, from a load step or from a
mode change. A step in current is at most a factor of 2 and a step in gain
2.51, both less than the window's 4, so the output enters the window from
below and the amplifier never overloads. For the loads of the specified
ranges the search from reset ends at CODE 1 and 32 dB at most (100 Ohm in
load mode), which takes five steps, the wait dwell and the confirming dwell,
28 cycles. At the rows' loads it took 8.1 to 28.1 cycles at every corner
(table below). A load that needed CODE 7 at 32 dB, which no load of either
range does, would take eleven steps, 52 cycles.

.. image:: plots/search_tissue_7071.png

One search from reset at 7.07 kOhm in tissue mode, tt, from the sign-off run
of commit 5268511 (``channel_tissue``, the comparator, bias block, current
DAC, OTA, common-mode amplifier and bridge extracted, the rest schematic,
the search logic co-simulated). The supply ramps up over the first
50 us and reset is released at 100 us. The search
waits one dwell, the gain steps to 16 dB at CODE 0, and LOCK rises after
the confirming dwell. The run ends 5.6 cycles after LOCK.

Electrical characteristics
--------------------------

The worst figure of each row over the corners tt, ss_cold (ss, 1.62 V,
-20 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low
resistors and capacitors), from the sign-off run of commit 5268511. The
table is written by ``scripts/characteristics_table.py`` from that run's
folders (``make datasheet-plots``), and its last column names the netlist
of each figure. The rows bias_*, dac_*, bridge_*, pga_ota_*,
string_ratio_error, cm_amp_* and comparator_alone_trip come from the
blocks' own configurations, on their extracted layouts alone. The OTA's
gain-bandwidth is read from its open-loop gain at 1 MHz, into the load
that the channel gives it (the string, its lead capacitor, the wires and
the demodulator). The gain falls monotonically from +3 dB on and passes
0 dB once at every corner, at 20.2 dB a decade or more.

.. include:: characteristics_table.rst

Readout error against load
--------------------------

.. image:: plots/readout_vs_load.png

Points are the transistor runs at the rows' loads (comparator, bias block,
current DAC, OTA, common-mode amplifier and bridge extracted, the rest
schematic) and lines the model across
both ranges with the parameters that its bench measured at the same corner,
both from the sign-off run of commit 5268511.

Readout error budget
--------------------

The readout is divided by the nominal gain and current, and it is not
trimmed, so the error of a part is the channel's error at its corner plus
the spread that mismatch adds there. Two blocks set that spread: the
injector's current and the amplifier's gain at 32 dB. Their 3-sigma figures
come from 30 fixed-seed samples each at the same corner and are
independent, so they add in root-sum-square, and the sum adds linearly to
the corner's worst channel run. The injector's figure is the end of its
band (mean plus or minus 3 sigma) farther from zero, which keeps its mean
in the sum.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst channel run (load)
     - Injector, 3 sigma band of 30 samples
     - Gain at 32 dB, 3 sigma of 30 samples
     - Mismatch, root-sum-square
     - Budget
   * - tt
     - 1.85 % (100 Ohm, load mode)
     - -0.60 to 0.43 %
     - 0.41 %
     - 0.73 %
     - 2.57 %
   * - ss_cold
     - 2.13 % (100 Ohm, load mode)
     - -0.88 to 0.40 %
     - 0.41 %
     - 0.97 %
     - 3.10 %
   * - ff_hot
     - 1.77 % (100 Ohm, load mode)
     - -0.40 to 0.46 %
     - 0.40 %
     - 0.61 %
     - 2.39 %

The channel runs are ``channel_tissue`` and ``channel_load``, the injector
``injector`` with the tissue-mode CODE 0 current at the compliance extreme,
and the gain ``pga_gain`` at 32 dB, all with the comparator, bias block,
current DAC, OTA, common-mode amplifier and bridge extracted and the
string schematic, in the sign-off run of commit 5268511. Every corner
stays within the specification's 5 %, and none within the 2 % stretch
once mismatch is added: tt by 0.57 points, ss_cold by 1.10 points and
ff_hot by 0.39 points. The OTA's compensation for a monotonic gain and
its margin within 3 dB of the crossing lowered the gain-bandwidth to
12.6 MHz at ss_cold and raised the worst channel run there from 1.76 %
to 2.13 % (against the run of 95c2738 before it, which already stood at
1.76 % against 1.49 % for the compensation before that); the
amplifier's share at 32 dB is not yet reduced, and the item stays on the
pending list. The model's draw of 10,000 parts at each corner from its
own samples (``model``, same run) puts the worst part at 2.66 % (tt),
3.11 % (ss_cold) and 2.50 % (ff_hot), each over every code, gain and
mode at the load that puts the output in the middle of the window.

Amplifier
---------

.. image:: plots/pga_loop.png

The differential loop gain of the amplifier at each gain step at tt
(``pga_loop``, bias block and OTA extracted, the string schematic, the
sign-off run of commit 5268511). Each loop's margin is given at its
crossing and as the least within 3 dB of it, because a flat stretch near
0 dB would take phase that the crossing alone does not show. The worst of
the five gain steps at each corner, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at the crossing
     - Least margin within 3 dB
   * - tt
     - 72.7 deg (0 dB)
     - 66.3 deg (0 dB)
   * - ss_cold
     - 78.2 deg (0 dB)
     - 73.5 deg (0 dB)
   * - ff_hot
     - 65.0 deg (8 dB)
     - 56.2 deg (0 dB)

The project's rows aim at 60 deg at the crossing and 55 deg within 3 dB,
and the specification's limit is 55 deg at the crossing. The OTA's
compensation is 3.1 pF of Miller capacitance with a nulling resistor of
about 1.5 kOhm, whose zero lies well above the crossover, and its
first-stage poles (the mirror at 16/1, the cascodes at 100/1) lie above
the crossover too, so the open-loop gain falls monotonically through
0 dB once. The gain-bandwidth is 12.6 MHz (ss_cold) to 13.8 MHz
(ff_hot), from the OTA's own configuration in the same run. The lower
gain-bandwidth raised the readout error at 1 kOhm and ss_cold from
1.73 % to 2.11 % against the compensation before it (the run of
95c2738).

.. image:: plots/pga_noise.png

The amplifier's input-referred noise at 32 dB at ss and 85 C
(``pga_noise``, .noise, bias block and OTA extracted, the string
schematic, the sign-off run of commit 5268511).

Comparator
----------

.. image:: plots/comparator_offset.png

The input offset of the 30 fixed-seed samples of ``comparator_offset`` at
tt, with the comparator and the bias block extracted (the sign-off run of
commit 5268511). The row now samples tt, ss_cold and ff_hot, and the
largest sigma was at ff_hot.

.. image:: plots/comparator_layout.png

The comparator is drawn in Magic by ``layout/comparator.tcl`` with the
kit's device generators and the procedures it shares with the other drawn
blocks (``layout/common.tcl``). Each input device is eight 15 um fingers in two
rows of sixteen, with a dummy at each end, placed so that the four devices
share one centroid. The loads are eight 62.5 um units of the 1.41 um
res_high_po each, interleaved with dummies at both ends, the two MIM load
capacitors are mirror images, and the StrongARM core is mirrored about one
axis. The cell is 82.2 um by 212.3 um (17,482 um2). It passes DRC in Magic
and KLayout with no error and matches its schematic in Netgen (55 devices,
9 ports). The picture is made by ``make layout-plot``, and each drawn
block's script also writes its LEF abstract, which sign-off's ``lef``
check passes.

Injector layout
---------------

.. image:: plots/bias_layout.png

The bias block (``layout/bias.tcl``) is 410.3 um by 48.0 um (19,692 um2).
Each NMOS mirror device is four 15/15 units, two in parallel in series
with two, and the IREF diode and the four outputs sit in one
common-centroid row of twenty units with a dummy at each end, the diode and
the DAC's reference output side by side at the centre. The PMOS
turn-around diode and its three outputs are four 12.5/2 units each in a
second common-centroid row, and the cascodes sit beside their rows. It
passes DRC in Magic and KLayout and matches its schematic (23 devices,
9 ports).

.. image:: plots/current_dac_layout.png

The current DAC (``layout/current_dac.tcl``) is 344.5 um by 457.4 um
(157,560 um2). Its 35 source units are a five by seven array inside a ring
of dummy units, with the turn-around unit at the centre, the two reference
units beside it, and every bit cell's units spread about the centre so
that each whole cell shares the array's centroid. The 33 sink units are one
row in a ring of dummies, centred on the sink diode. The selects, the sink
switches, the cascode bias and its start-up device sit in two rows below.
It passes DRC in Magic and KLayout and matches its schematic (251 devices,
9 ports). Each
source unit carries two 27/18 lvt mirror devices in series (972 um2) for
its matching at every corner, and those set the block's area.

Amplifier layout
----------------

.. image:: plots/pga_ota_layout.png

The PGA's OTA (``layout/pga_ota.tcl``), which the PGA places twice, is
158.9 um by 155.1 um, 24,650 um2 by the LVS area of its own configuration. The lvt input pair is
twenty 25/0.5 units a side in one row, ABBA and mirrored, with the cascodes
(four 25/1 units a side) in the same pattern in the row above, both rows
in tight n-wells tied to TAIL. The lvt NMOS mirror loads are two 8/1 units
each, ABBA between dummies, with their degeneration resistors ABBA between
grounded dummies, and the PMOS mirror's 10/1 units sit symmetric about the
diode. The two 28 um Miller units stand beside the second stage, and the
nulling resistor ends the resistor row.

.. image:: plots/pga_string_layout.png

The tapped string (``layout/pga_string.tcl``) is 212.3 um by 313.4 um: one
array of identical 5.73 by 3.19 um units, the P half left of the axis and
the N half its mirror image, each run as a serpentine outwards from the
centre tap inside a ring of shorted dummy units. The tap switches lie in a
row under each half in tap order, mirrored, and the lead capacitors are
mirrored under the halves.

.. image:: plots/cm_amp_layout.png

The common-mode amplifier (``layout/cm_amp.tcl``, 81.0 um by 43.3 um) has
its pair as two 1/2 units a side, ABBA, its two half tails mirrored about
the centre of the bias row between the diode's four units, its PMOS
mirrors in one mirrored row so that the diodes and both outputs share one
centroid, and its output sink mirror ABBA. The four 0.35 um units of the
degeneration between the half tails stand upright beside the rows between
two grounded dummies.

.. image:: plots/h_bridge_layout.png

The H-bridge (``layout/h_bridge.tcl``, 56.8 um by 52.1 um) is mirror
symmetric about one axis: the source switches (four 5/0.35 lvt units a
side), the sink switches (one 5/0.15 finger a side) and the overlap
generators, each side's wiring to ELP or ELN the mirror image of the
other's.

Each of the four passes DRC in Magic and KLayout with no error, matches its
schematic in Netgen, and has its LEF judged by sign-off's ``lef`` check
(its own configuration of kind analog in ``signoff/``). The OTA, the
common-mode amplifier and the bridge are simulated from their extracted
layouts in every bench that holds them, from a flat Magic extraction with
capacitance and with parallel fingers merged into one device with m and
mult (``write_netlist`` in ``layout/common.tcl``). From commit 4791b28 the
string is simulated from its extraction too, in every bench that holds it,
with the coupling on its units' own nodes lumped to ground at its full
value, which counts it as heavily as a quiet neighbour does and takes the
fill-in out of ngspice's matrix.

Power
-----

The channel draws 551.8 uW at tt excluding the load current, against the
specification's 600 uW (``channel_tissue`` and ``channel_load`` at every
load, the comparator, bias block, current DAC, OTA, common-mode amplifier
and bridge extracted, the rest schematic, the sign-off run of commit
5268511; 547.4 uW with the last three as schematics in the run of
bcd1f29). The split by block
below comes from the bias currents of the schematics at tt, not from a
measurement, and its sum is within 1 % of the measured total.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Made of
   * - bias
     - 20 uA
     - IREF and the PMOS turn-around branch
   * - pga
     - 210 uA
     - two pga_ota, each a 36 uA tail, a 58 uA second stage and 11 uA of
       bias
   * - current_dac, without the skin current
     - 16 uA
     - reference units, turn-around and cascode bias
   * - comparator
     - 40 uA
     - two, each a 10 uA bias diode and two 5 uA preamplifier tails
   * - cm_amp
     - 18 uA
     - bias diode, two half tails and output mirrors
   * - references
     - 2.5 uA
     - 40 units of about 18 kOhm across VDD
   * - total
     - 306 uA
     - 551 uW at 1.8 V

Area
----

The areas of the comparator, the bias block, the current DAC, the PGA's
OTA and its string, the common-mode amplifier and the H-bridge are those of
their drawn layouts (the LVS area of each
block's own configuration). The other blocks are not drawn, so their areas
are estimates: twice the sum of their devices' gate, resistor body and
capacitor areas (``scripts/device_area.py`` on the schematics), which
leaves room for dummies, guard rings and wiring. The drawn blocks came to
3.9 (bias), 4.2 (string), 4.4 (current DAC), 5.3 (comparator), 8.3
(OTA, whose pair and cascodes sit in wells of their own), 13 (common-mode
amplifier) and 114 (H-bridge, whose area is its taps and wiring) times
their device area with their wiring channels and dummy rings, so the
estimates of the other two blocks are likely low. The search logic's
area is the routed result of the stock flow (``search_flow``, the sign-off
run of commit 5268511).

.. list-table::
   :header-rows: 1

   * - Block
     - Device area (um2)
     - Area (um2)
     - Source
   * - comparator, two
     - 2 x 3,308
     - 2 x 17,482
     - drawn layout
   * - pga_ota, two
     - 2 x 2,987
     - 2 x 24,650
     - drawn layout
   * - pga_string
     - 15,674
     - 66,488
     - drawn layout
   * - demodulator
     - 16,291
     - 32,600
     - estimate
   * - current_dac
     - 35,531
     - 157,560
     - drawn layout
   * - bias
     - 5,032
     - 19,692
     - drawn layout
   * - references
     - 2,160
     - 4,300
     - estimate
   * - h_bridge
     - 26
     - 2,959 (56.8 um by 52.1 um)
     - drawn layout
   * - cm_amp
     - 263
     - 3,523 (81.0 um by 43.3 um)
     - drawn layout
   * - search logic
     - 1,640 of cells
     - 4,800 (69.0 um by 69.0 um)
     - routed by the stock flow
   * - total
     -
     - about 0.376 mm2
     - drawn and estimated

Search logic
------------

The search logic (``rtl/search.sv``) is co-simulated with the transistors
in every channel run. Its own checks are these:

.. list-table::
   :header-rows: 1

   * - Check
     - Result (the sign-off run of commit 5268511)
   * - Reset test in Icarus, unknown outputs after reset
     - 0 unknown outputs over 165 samples
   * - cocotb bench around the model (``search_bench``): the six loads of
       the rows, six fixed-seed loads a range, load steps, open and shorted
       electrodes, MODE changes during the search and during LOCK, reset
       during the search, strobe sampling, searches from a full-scale
       filter 2 % either side of VL and above VH at each corner's filter
       time constant, 40-dwell holds at every state the range ends reach,
       and single and double dwells outside the window while locked
     - 10 tests, 221 cases, 1,218 checks, 0 failed
   * - Stock OpenROAD flow for sky130hd (``search_flow``), routed, slow
       (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 %
       derate
     - 170 cells, 0 routing, antenna and KLayout DRC violations; setup slack 4,997.4 ns (slow), hold slack 0.145 ns (fast)

The clock is 20 kHz. HI and LO come from the comparators after a rising
edge of STB and are sampled at the next clock edge, MODE passes a
two-stage synchroniser whose third stage drives the DAC's mode, and RSTN is released by the host away from a clock
edge, so the constraints bound these inputs' paths rather than timing them
against the clock.
