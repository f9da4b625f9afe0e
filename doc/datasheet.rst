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
otherwise, the figures are from the sign-off run of commit 9ca167d (``.ci/run`` on a
clean clone), in which the comparator is simulated from its extracted
layout and every other block from its schematic with junction areas and
estimated wire loads.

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
     - cascoded mirror tree from IREF, 10 uA to each block
   * - current_dac
     - binary PMOS source and NMOS sink, eight codes, four times the unit
       in load mode
   * - h_bridge
     - chops the DAC current through the electrodes at PH, bypasses the
       skin while BYP is high
   * - cm_amp
     - holds the electrode midpoint at VMID by trimming the sink
   * - pga
     - two non-inverting Miller OTAs around one tapped res_high_po string,
       0 to 32 dB in 8 dB steps
   * - demodulator
     - transmission-gate commutator at PH into a 2 MOhm and 30 pF
       differential low-pass (tau 120 us)
   * - references
     - 40-unit res_high_po string for VMID, VL and VH
   * - comparator
     - two, each a cross-coupled preamplifier, a StrongARM latch and an SR
       latch, strobed at STB
   * - search
     - chopping divider, strobes, dwell counter and search policy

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
     - reset, active low. While it is low the H-bridge closes all four
       switches, so no current flows through the skin. Release it away from
       a rising CLK edge.
   * - MODE
     - input
     - 0 tissue, 1 load. It is synchronised, and a change restarts the search.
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
     - the output is inside the window and the reading is valid
   * - OVER, UNDER
     - output
     - out of range: above VH at CODE 0 and 0 dB, or below VL at CODE 7
       and 32 dB

The clock must not be stopped while RSTN is high, because PH would then hold
a DC current through the skin. Hold RSTN low first.

Reading
-------

The impedance is

    Z = mean(OUTP - OUTN) / (G x Iu x (1 + CODE))

with G = 10^(GAIN x 8 dB / 20), Iu = 5 uA in tissue mode and 20 uA in load
mode (the peak of the square current). The mean is taken over whole
chopping cycles, between rising edges of PH, because the amplified offset
leaves a 5 kHz ripple of about 5 % on the output. A single sample is not a
reading. Take it while LOCK is high, from the second chopping cycle after
LOCK rises: over the 1 kOhm tissue run at tt the mean from there differs
from the mean 24 cycles later by 0.002 %.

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
     - set LOCK. Every 32nd hold above CODE 0 restarts from CODE 0 at 0 dB,
       so a load that drifted up is read with the least current.

Because every search climbs from the least state, the state it holds for a
load is the same whether it came from reset, from a load step or from a
mode change. A step in current is at most a factor of 2 and a step in gain
2.51, both less than the window's 4, so the output enters the window from
below and the amplifier never overloads. From reset the search takes at most
eleven steps and a confirming dwell, 48 cycles. At the loads of the rows it
takes 4 to 24 cycles (table below).

.. image:: plots/search_tissue_7071.png

One search from reset at 7.07 kOhm in tissue mode, tt, from the sign-off run of commit 9ca167d
(``channel_tissue``, schematic with the comparator extracted and the search logic co-simulated). The
gain steps to 16 dB at CODE 0 and LOCK rises after the confirming dwell.
The run ends 5.6 cycles after LOCK.

Electrical characteristics
--------------------------

The worst figure of each row over the corners tt, ss_cold (ss, 1.62 V,
-20 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low
resistors and capacitors), from the sign-off run of commit 9ca167d. The
table is written by ``scripts/characteristics_table.py`` from that run's
folder (``make datasheet-plots``).

.. include:: characteristics_table.rst

Readout error against load
--------------------------

.. image:: plots/readout_vs_load.png

Points are the transistor runs at the rows' loads (schematic, comparator
extracted) and lines the model across both ranges with the parameters that
its bench measured at the same corner, both from the sign-off run of commit 9ca167d.

Readout error budget
--------------------

The readout is divided by the nominal gain and current, and it is not
trimmed, so the error of a part is the worst corner of the channel runs
plus the spread that mismatch adds. Two blocks set that spread: the
injector's current and the amplifier's gain at 32 dB. Their 3-sigma figures
come from 30 fixed-seed samples each and are independent, so they add in
root-sum-square, and the sum adds linearly to the worst corner.

.. list-table::
   :header-rows: 1

   * - Line
     - Figure
     - Run
   * - worst corner of the channel runs (load mode, 100 Ohm, ss_cold)
     - 1.47 %
     - ``channel_load``, schematic with the comparator extracted
   * - injector current, 3 sigma of 30 samples (tissue mode, CODE 0, at
       the compliance extreme, tt); the samples' mean is -0.22 %
     - 1.16 %
     - ``injector``, schematic
   * - amplifier gain at 32 dB, 3 sigma of 30 samples (tt)
     - 0.63 %
     - ``pga_gain``, schematic
   * - mismatch, root-sum-square of the two lines above
     - 1.32 %
     -
   * - total, worst corner plus mismatch
     - 2.79 %
     - against the specification's 5 %

Taking the injector samples' largest excursion, -1.37 % with their mean,
in place of their 3 sigma gives 2.98 %. The model's draw of 10,000 parts
with the same sigmas at each corner (``model``) has every part within 5 %,
the worst at 3.09 % (ss_cold).

The DAC's switched unit groups are simulated as one instance of k units,
whose mismatch the kit draws once with its sigma divided by sqrt(k). The
statistics are those of k separate units, but the draws differ, and the
injector's 3 sigma went from 0.92 % with separate units to 1.16 % with
the groups, on the same seed.

Amplifier
---------

.. image:: plots/pga_loop.png

The differential loop gain of the amplifier at each gain step at tt (schematic,
``pga_loop``, the sign-off run of commit 9ca167d). The phase margin is least at 0 dB and ff_hot.

.. image:: plots/pga_noise.png

The amplifier's input-referred noise at 32 dB at ss and 85 C (schematic,
``pga_noise``, .noise, the sign-off run of commit 9ca167d).

Comparator
----------

.. image:: plots/comparator_offset.png

The input offset of the 30 fixed-seed samples of ``comparator_offset`` at
tt, on the extracted layout (the sign-off run of commit 9ca167d).

.. image:: plots/comparator_layout.png

The comparator is drawn in Magic by ``layout/comparator.tcl`` with the
kit's device generators. Each input device is eight 15 um fingers in two
rows of sixteen, with a dummy at each end, placed so that the four devices
share one centroid. The loads are eight 62.5 um units of the 1.41 um
res_high_po each, interleaved with dummies at both ends, the two MIM load
capacitors are mirror images, and the StrongARM core is mirrored about one
axis. The cell is 82.2 um by 212.3 um (17,482 um2). It passes DRC in Magic
and KLayout with no error and matches its schematic in Netgen (55 devices,
9 ports). The picture is made by ``make layout-plot``.

Power
-----

The channel draws 547.4 uW at tt excluding the load current, against the
specification's 600 uW (``channel_tissue`` and ``channel_load`` at every
load, schematic with the comparator extracted, the sign-off run of commit 9ca167d). The split by block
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
     - bias diode, tail and output mirrors
   * - references
     - 2.5 uA
     - 40 units of about 18 kOhm across VDD
   * - total
     - 306 uA
     - 551 uW at 1.8 V

Area
----

The comparator's area is that of its drawn layout. The other blocks are not
drawn, so their areas are estimates: twice the sum of their devices' gate,
resistor body and capacitor areas (``scripts/device_area.py`` on the
schematics), which leaves room for dummies, guard rings and wiring. The
search logic's area is the routed result of the stock flow
(``search_flow``, the sign-off run of commit 9ca167d).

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
   * - pga (two pga_ota and the string)
     - 14,354
     - 28,700
     - estimate
   * - demodulator
     - 16,291
     - 32,600
     - estimate
   * - current_dac
     - 8,228
     - 16,500
     - estimate
   * - bias
     - 2,532
     - 5,100
     - estimate
   * - references
     - 2,160
     - 4,300
     - estimate
   * - h_bridge and cm_amp
     - 109
     - 1,000
     - estimate, set by wiring
   * - search logic
     - 1,932 of cells
     - 5,600 (74.8 um by 74.8 um)
     - routed by the stock flow
   * - total
     -
     - about 0.13 mm2
     - estimate

Search logic
------------

The search logic (``rtl/search.sv``) is co-simulated with the transistors
in every channel run. Its own checks are these:

.. list-table::
   :header-rows: 1

   * - Check
     - Result (the sign-off run of commit 9ca167d)
   * - Reset test in Icarus, unknown outputs after reset
     - 0 unknown outputs over 165 samples
   * - cocotb bench around the model (``search_bench``): the six loads of
       the rows, five fixed-seed loads a range, load steps, open and shorted
       electrodes, MODE changes during the search and during LOCK, reset
       during the search, and strobe sampling
     - 7 tests, 75 cases, 302 checks, 0 failed
   * - Stock OpenROAD flow for sky130hd (``search_flow``), routed, slow
       (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 %
       derate
     - 197 cells, 0 routing, antenna and KLayout DRC violations; setup slack 4,997.6 ns (slow), hold slack 0.14 ns (fast)

The clock is 20 kHz. HI and LO come from the comparators after a rising
edge of STB and are sampled at the next clock edge, MODE passes a
two-stage synchroniser, and RSTN is released by the host away from a clock
edge, so the constraints bound these inputs' paths rather than timing them
against the clock.
