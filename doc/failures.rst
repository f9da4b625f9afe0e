Design failures
===============

Each entry is a failure met while building the channel, with its cause and
the fix that is now in the sources.

Search logic
------------

- **Outputs arrived in the wrong bits.** The first co-simulated run showed
  CODE on the strobe pins. Cause: ``d_cosim`` maps the nets of an
  A-element port list onto the Verilog vector most significant bit first.
  Fix: the decks list the nets from ``under`` down to ``ph`` and from
  ``lo_ok`` down to ``clk``, as the wrapper's port comments give them.
- **A restart right after reset.** The MODE synchroniser came out of reset
  holding 0, so a channel released in load mode saw a mode change two
  clocks later and restarted. Fix: the change detector is armed two clock
  edges after BYP falls, once the synchroniser holds the sampled mode.
- **The directed test passed a wrong decision rule.** Its first sequences
  had both strobes agree, so a rule of "too low on both strobes" passed as
  well as the intended "either". Fix: sequences with one strobe low and one
  strobe high are in the directed test, for both thresholds.
- **The state after a load step depended on the path.** The cocotb bench
  found two drawn load-mode steps upward (100 to 502 Ohm, 454 Ohm to
  2.6 kOhm) that ended one gain step above where a search from reset ends.
  On a reading above the window the search went to CODE 0 and then lowered
  the gain one step a dwell, so it stopped at the highest gain inside the
  window, while a search from reset stops at the lowest. The current was
  the least either way. Fix: a reading above the window, and the periodic
  retry above CODE 0, restart the search from CODE 0 at 0 dB.

- **Output bits after the DAC mode output.** The co-simulated output
  vector grew by ``dac_mode``, which is now its most significant bit, so
  every deck lists the nets from ``dac_mode`` down to ``ph``.
- **LOCK on a falling reading after reset.** At ss_cold, with the filter
  at full scale at reset release, a load 2 % below VL at 0 dB read inside
  the window at the first decision, LOCK rose, fell a dwell later, and the
  run ended 48 % off (``channel_restart``, old logic, schematic). Fix: after
  every restart the search waits one whole dwell and decides nothing, so
  its first decision comes eight cycles after the restart. The same run now
  locks once at 8 dB and reads 0.07 %.
- **The cocotb bench missed the two-dwell rule.** A copy of the logic
  without the rule passed, because a steady noiseless load never gives a
  single out-of-window dwell. Fix: the test ``single_dwells_outside``
  steps the load out of the window for one dwell and for two, and the copy
  now fails 24 checks.

Benches
-------

- **ngspice's .if stopped the channel deck.** Any ``.if`` block in the
  channel deck ended in a fatal error with no message, although the same
  construct ran in a small deck. Fix: the filter precharge is two
  B-sources scaled by ``precharge`` and switched off by a PWL at reset
  release, which carry no current when it is 0.
- **No sum() in the control language.** Fix: LOCK edges are counted as
  the mean of the edge vector times its length, rounded.
- **A stacked DAC found a dead operating point.** Behind an ideal 10 uA
  source the DAC bench settled with IB at -4.9 MV and no current in the
  reference. Fix: a ``.nodeset`` of IB one volt below VDD and the same
  operating-point check that the injector bench has.
- **Layout and sign-off run together.** A sign-off run failed with no GDS,
  because ``make layout-plot`` was redrawing the layout while it read it.
  The drawing scripts delete their old GDS first, so a layout build and a
  run that reads the layout must not overlap.
- **CI over its 30 minutes once the DAC was drawn.** The run of the
  models configuration took 34 minutes: its extracted DAC carries 256
  shorted dummies, which ngspice evaluates as devices, and ngspice's
  subcircuit expansion of SKY130 devices grows faster than their number
  (0.34 s for 100 devices, 21.7 s for 1,600, measured on this machine), so
  the two-copy loop bench spent 24 s of each 32 s run expanding. The
  planted DAC fault also ran the model at three corners, two at a time.
  Fix: the DAC's script writes Magic's flat extraction with parallel
  devices merged, which leaves its 250 devices and five dummies with m
  (a channel run at tt fell from 88 s to 58 s with the same figures);
  the loop bench breaks the loop in one copy with two AC runs; and the
  fault is judged at the typical corner by ``model_nominal``, the model
  from its blocks alone without the mismatch samples (2 min 42 s at tt
  beside other runs, where the whole model bench took 7 minutes in the
  faults of a CI run).
- **Open-electrode runs stalled on the DAC's own netlist.** Every
  ``channel_open`` run hit its 10-minute limit in the first CI run with the
  DAC's flat extraction, against 100 s before. The flattened cell gave 444
  capacitors of exactly 0 F, and with them ngspice crept at steps of about
  a nanosecond once the open electrodes drove the DAC out of compliance;
  dropping only those capacitors restored an 88 s run. Fix: the netlist
  leaves out capacitors under 1 aF, which keeps its total of 15.28 pF.
- **The hold started last.** Its run of its own was queued after every
  other row's, so it set the end of the rows' phase. Fix: its rows stand
  first among the configuration's own rows.
- **The hold still set the end of CI.** Own rows start only after every
  locked row's runs, so the hold began 499 s into the rows' phase and,
  with the OTA, common-mode amplifier and bridge extracted, took 963 s:
  ``.ci/run`` of 096fc7a took 31.5 minutes against the 30 aimed at.
  Fix: the hold rides in the typical corner's 100 Ohm run of
  ``channel_load``, which the locked readout rows start among the first,
  and the run of its own is gone.

- **CI passed 200 core-minutes.** With every channel run started from the
  supply ramp, the skin current sensed in every run and the recompensated
  OTA, ``.ci/run`` on a clean clone of 0f1e885 took 200.5 core-minutes by
  ``times`` and 29.4 minutes on 8 cores. At tt and 1 kOhm a
  ``channel_tissue`` run with the ramp and the sense took 176 s with the
  new OTA beside 174 s with the old one. With the old OTA and no sense it
  took 170 s, and the run of 13d3e30 took 162 s, each beside other runs
  that were not the same. The 40-dwell hold took 1,125 s. Fix: the comparator's
  offset search runs eight halvings of an 8 mV window instead of ten of
  32 mV, the same 31 uV step, and the DAC's mismatch samples read tissue
  mode at CODE 0 alone, as the injector's do. Both rows gave the same
  figures to the last digit (0.7060909 mV and 0.1793125 %). The next
  clean-clone run, of 078bab7, still took 204.9 core-minutes and
  30.6 minutes: the same channel runs took from 13 % less to 32 % more
  time than in the run of 0f1e885 on the same machine, so the run-to-run
  spread of this machine moves CI's figures by more than the cut. ``cm_loop`` then read its tail
  replica through ideal buffers in the same operating point instead of a
  second one (51.9589 mV against 51.9587 mV, phase margins equal), which
  takes a sixth of each of its 63 runs. The OTA's compensation for a
  monotonic gain then made a channel run 10 % longer (158 s against
  143 s at tt and 1 kOhm, side by side). The cause of the cost was in
  the simulator: any XSPICE device, here the co-simulated logic and its
  bridges, makes ngspice lower trtol for the whole circuit from its
  default 7 to 1. Fix: every channel run sets ``xtrtol`` to 7, the
  default of every deck without the logic, including the model's
  whole-channel deck. The same run then took 102 s against 183 s side by
  side, with a readout error of 1.7379 % against 1.7402 % and the same
  settling time and power; at ss_cold and 100 Ohm 2.0719 % against
  2.0737 %. ``.ci/run`` on a clean clone of 6e6949c took 140.2
  core-minutes and 21.6 minutes, and of 5268511, with the OTA's final
  mirror, 190.0 core-minutes and 28.1 minutes, in which benches that
  hold no OTA took 44 to 46 % longer than in the run before.
- **The CPU time printed zero.** ``times`` on the left of a pipe runs in a
  subshell, which has waited for no child. Fix: its output goes to a file
  from the script's own shell.

- **Control blocks that printed nothing.** ``{vdd}`` is not expanded
  inside ``.control``, and ``>`` there redirects output to a file. Fix:
  parameters reach the control block through ``.csparam``, and comparisons
  use ``gt`` and ``lt``.
- **No reference reading.** The first channel run stopped at the ideal
  demodulation because ngspice has no ``sgn`` function in vector
  expressions. Fix: the sign of PH is written as ``2*(v(ph) gt half) - 1``.

Amplifier
---------

- **The drawn OTA lost phase margin to its own wells.** The lvt pair and
  cascodes sit in n-wells tied to TAIL, which put 0.63 pF from TAIL to
  ground in the first layout and left the loop 50.0 deg at tt and 0 dB
  against 73.1 deg on the schematic (``pga_loop`` on the extracted OTA).
  Packing the two rows into two tight wells brought it to 0.37 pF and
  56.8 deg, still short of margin at the other corners. A 2.2 pF Miller
  capacitor restored 65 to 70 deg on the extracted OTA, but on the
  schematic it lowered the crossover and raised the readout error at
  100 Ohm and ss_cold from 1.31 % to 1.59 %. The third attempt, on the
  extracted OTA with every wiring capacitor removed in turn, showed the
  tail's and D1/D2's wiring costing 14 deg at ff_hot and 0 dB (48.8 deg
  against 62.8 deg with none), the nulling resistor already near its best
  and the pole of XRZ with the STG1 node near the crossover. Fix: XM6 at
  0.5 um instead of 1 um, a quarter of its gate on STG1, and two 21 um
  Miller units (1.78 pF). ``pga_loop`` on the extracted OTA gives 70.6 deg
  at tt and 62.5 deg at ff_hot; the readout error at 1 kOhm and ss_cold
  rose from 1.30 % to 1.42 % on the schematic and 1.46 % with the OTA
  extracted (one ``channel_tissue`` run each).
- **The OTA's unity-gain figure jumped at ss_cold.** With the Miller zero
  under the output pole, the open-loop gain into ``pga_ota_open``'s load
  at ss_cold stayed within 2 dB of unity from about 25 to 75 MHz (0.76 dB
  at 30 MHz, 2.09 dB at 50 MHz), so its first fall through 0 dB was at
  76.6 MHz against 21.5 MHz of gain-bandwidth read at 1 MHz, and the PGA's
  loop kept only 50.0 to 53.4 deg within 3 dB of its crossing at 0 dB.
  Fix: the bench loads the OTA as the channel does (the string and its
  lead capacitor, the wires and the demodulator), reads the
  gain-bandwidth from the gain at 1 MHz and prints every crossing, and
  ``pga_loop`` prints the least margin within 3 dB of the crossing. The
  Miller capacitance is 2.3 pF (two 24 um units), XRZ 4.7 kOhm
  (l = 19 um) and XM6 48/0.3, which puts the zero just above the
  crossover. The gain now falls through 0 dB once, at 20 to 27 dB a
  decade, and the loop keeps 60.8 deg at its crossing and 58.7 deg within
  3 dB of it at worst (ff_hot) on the extracted OTA. The lower
  gain-bandwidth, 16.4 MHz at ss_cold against 21.5 MHz, raised the readout
  error at 1 kOhm and ss_cold from 1.47 % to 1.73 % (``channel_tissue``).
- **The OTA's gain still rose below unity.** Between 33 and 68 MHz the
  gain rose again by up to 1.61 dB, to 2.65 dB under unity at ss_cold
  (0.43 dB at ff_hot), so ``pga_ota_gain_rise`` was not met. The first
  stage lagged about 35 deg at the 13 to 15 MHz crossover, more than half
  of it in the degenerated mirror (about 2 pF of gate on MIR against about
  70 uS, a pole near 5 MHz), and only a zero below the output pole won
  that back, which flattened the gain. Five attempts on the extracted OTA
  failed: a shorter XRZ alone (l = 6 to 10 um) gave a monotonic gain but
  38 to 41 deg at ff_hot and 0 dB; up to 3.6 pF of Miller capacitance
  with XRZ at 5 to 9 um stayed at 50 deg or less at ff_hot, because the
  lower crossover moved toward the mirror's pole; XM6 from 24 to 144 um
  wide and 0.25 to 0.5 um long moved the margin by about 2 deg; Miller
  capacitance to D2 instead of STG1 gave under 31 deg at 0 dB; and the
  sizes nearest the old ones brought the bump to 0.1 dB under unity at
  ss_cold, one step from three crossings. The sixth attempt moved the
  poles instead of the zero: a shorter mirror moves its pole up by its gm
  over its gate capacitance. On the schematic at ff_hot, with
  the mirror at 8/1 and XRZ at 6 um, the phase lag beyond 90 deg at
  18 MHz was 24.6 deg with the string and demodulator as load and
  16.7 deg without; without load, quartering the cascodes' gate area
  (100/0.5) took 6.8 deg of it, halving the pair 3.1 deg, halving the
  mirror again 1.4 deg, and 1 pF from CASC to TAIL nothing. Fix: the
  mirror is 16/1 with about 7 kOhm of degeneration (see the next entry),
  the cascodes 100/1 with the level shift at 0.6/1 (DC gain 76.6 dB at
  ff_hot against 75; 100/0.5 gave 73.8 dB), XRZ 5.2 um (about 1.5 kOhm)
  and two 28 um Miller plates (3.1 pF). A grid of XRZ and Miller sizes on
  the extracted OTA showed the trade that is left: a longer XRZ or a
  smaller capacitor raises the margin within 3 dB of the 0 dB crossing at
  ff_hot and flattens the gain through 0 dB at ss_cold (with the 8/1
  mirror, 6 um and 25 um gave 49.3 deg and 20.4 dB a decade, 8 um and
  26 um 58.8 deg and 18.3 dB a decade), so the chosen pair holds both,
  with 56.2 deg and 20.2 dB a decade. The gain now falls monotonically
  through 0 dB once at every corner (``pga_ota_open`` on the extracted
  OTA, gain-bandwidth 12.6 MHz at ss_cold). The lower gain-bandwidth
  raised the readout error at 1 kOhm from 1.42 % to 1.84 % at tt and
  from 1.73 % to 2.11 % at ss_cold (``channel_tissue``, one run each),
  and at 100 Ohm in load mode at ss_cold from 1.76 % to 2.13 % (the
  clean-clone CI runs of 95c2738 and 5268511), so the 2 % stretch is
  missed at ss_cold; a run with the 8/1 mirror and
  the new cascodes but the old XRZ and capacitor read 1.38 % at tt
  against 1.38 % for the old OTA, so that cost is the compensation's.
- **A short mirror took the follower's common-mode rejection.** With the
  mirror at 8/1 and 10 kOhm of degeneration the readout error at 50 kOhm
  and ff_hot, where the PGA is a follower, rose from 0.22 % to 0.68 %
  (``channel_tissue``). The PGA at 0 dB had a gain of 1.003 at zero
  swing and 1.010 at 0.2 V differential (ff_hot, a DC sweep of the PGA
  alone), against 1.0007 and 1.0019 with the 40/5 mirror. The error grew
  with a mirror of lower W/L (8/2 gave 1.011 at 0.2 V), with the smaller
  level shift and with more degeneration, all of which take headroom
  from the cascode on MIR, so the input's common-mode swing reached the
  output. Fix: a 16/1 mirror (W/L 16) with 7 kOhm instead of 10 kOhm in
  each source, which gave 1.0001 and 1.0005, and 0.11 % at 50 kOhm and
  ff_hot; ``pga_noise`` reads 33.0 nV/rtHz (34.8 with the 8/1 mirror,
  29.3 with the 40/5 one).
- **The extracted OTA slowed the channel run by 41 %.** Magic's extraction
  lists every finger as a device, about 130 an OTA against 13 in the
  schematic. Fix: the OTA's netlist merges parallel fingers into one device
  with m and mult (``write_netlist``), which gave the same readout figure to
  the last digit and the schematic's run time (86.4 s against 86.7 s, side
  by side, ss_cold, 1 kOhm).
- **A 33 um Miller plate could not be drawn.** The kit's generator draws no
  MIM plate over 30 um, so LVS saw 30 um. Fix: two units in parallel.
- **The string's unit could not keep its size in a drawable width.** The
  1.41 um resistor's heads alone are 255 Ohm, and 2.85 um would need
  1.04 um of length, 3 um2 against the unit's 9.7 um2. Fix: 5.73 um by
  3.19 um (about 248 Ohm, 18.3 um2).
- **Results of a string bench vanished.** Values set with ``let`` belong
  to the plot of the last analysis and were gone after the next one. Fix:
  they are kept in the ``const`` plot.

- **Gain 3.5 % low at 32 dB at ss, 1.62 V, -20 C.** The tap switches were
  standard devices, barely on at mid-supply there, and the current of the
  lead capacitor flows through the selected switch. Fix: the tap switches
  are nfet_01v8_lvt and pfet_01v8_lvt. The readout error at 1 kOhm, ss_cold,
  went from 4.9 % to 1.5 % (channel_tissue, schematic).
- **Amplifier latched with its output high.** With the input at VDD the
  input branch carrying the feedback had no current, the cascode gate bias
  mirrored from MIR stopped with it, and both cascodes shut off. At tt
  leakage freed it in about 2 us, at ss_cold it stayed latched, so the
  electrodes stayed 0.75 V off mid-supply (cm_startup, start at VDD). Fix:
  the cascode gate current is mirrored from IB.
- **Noise 49.2 nV/rtHz against 40 at ss and 85 C.** The NMOS mirror
  load set about 41 nV/rtHz of it (flicker and thermal), because its gm was
  0.55 times the pair's and its VGS sat right under the tracking cascode, so
  it could not be made longer at the same current. Fix: the load is an
  nfet_01v8_lvt 40/5 with 10.1 kOhm of res_high_po in each source, which
  brings its gm to about a fifth of the pair's, and the first stage takes
  36 uA of the 94 uA of each amplifier instead of 24 uA. pga_noise reads
  29.4 nV/rtHz at ss and 85 C (schematic).
- **A degenerated standard nfet load pushed a cascode into triode.** With
  the standard device MIR rose to 0.91 to 1.0 V, the cascode on that side
  left saturation, the two halves no longer cancelled, and tail and bias
  noise reached the output (38.5 to 74 nV/rtHz). Fix: the lvt load, whose
  lower VGS leaves room for the degeneration.
- **Cascodes in triode with the input below mid-supply.** The level shift
  left about 0.25 V across the pair and almost nothing for the cascode at
  ff_hot, where the follower error reached -2 mV. Fix: the level-shift
  device is 1.2/1, which keeps the pair near 0.13 V of VSD and every
  cascode at least 52 mV into saturation at every corner. With the
  cascodes halved to 100/1 it is 0.6/1, and the cascode on MIR keeps
  56 mV at ff_hot with the input 140 mV under mid-supply.
- **Gain margin of 9.3 dB at ss_cold.** A zero resistor of l = 25 to 28
  flattened the open-loop gain near 0 dB between 15 and 60 MHz and moved
  the crossover to 41 MHz. Fix: l = 22 with a slightly larger Cc, at least
  12.8 dB of gain margin at every corner.
- **Tail margin of 49.9 mV with a 44 uA tail.** At ss_cold the pair's VSD
  fell to about 80 mV and the noise rose to 38.8 nV/rtHz. Fix: the split
  is 36 uA in the tail and 58 uA in the second stage.
- **A doubled string doubled the settling of its upper half.** The larger
  string halved the static gain error, but its upper sections charge the
  lead capacitors more slowly. Fix: lead capacitors of 1.07 pF, the least
  that keeps 55 deg at ff_hot and 8 dB (0.8 pF gave 57.8 deg).
- **Gain mismatch rose with the lighter string.** Halving the unit's width
  to double the string's resistance raised the gain sigma at 32 dB from
  0.30 to 0.42 % over 30 samples, because the 20 units of the centre set
  it. A unit of 6 um by 3.3 um, the same 248 Ohm at 20 um2, brought the
  sigma to 0.17 % (pga_gain, tt, schematic), but see the next entry.
- **The larger string unit cost the common-mode loop 25 deg.** At 6 um by
  3.3 um the string's distributed capacitance put a pole near 2 MHz at the
  centre tap, which the common-mode loop senses, and cm_loop read 38.8 deg
  at ss_cold and 0 dB. Fix: the unit is 4.5 um by 2.16 um (gain sigma
  0.21 %), and the common-mode amplifier's output mirrors are 1:1 instead
  of 2:1, which halves the loop's crossover. The worst margin is 67 deg at
  ss_cold and at every crossing of the ranges.

Demodulator
-----------

- **A 3-sigma amplifier offset moved the reading by 15 % at ss_cold.** The
  commutator was standard devices, barely on at mid-supply at ss, 1.62 V
  and -20 C. Their on-resistance then differed between the two levels of
  the amplified offset, so the offset square wave no longer averaged out
  (channel_offset, 4 mV in series with the skin, 1 kOhm at 32 dB). Fix: the
  commutator is nfet_01v8_lvt and pfet_01v8_lvt. The same run gives 4.3 %.

Injector and common-mode loop
-----------------------------

- **The wider string unit cost common-mode margin.** The 5.73 um string
  units carry about twice the substrate capacitance of the old ones, which
  lowers the pole at the centre tap, and cm_phase_margin at ss_cold fell
  from 68.2 to 59.8 deg on the schematic (``cm_loop``, all 20 points).
  Still met; the common-mode amplifier's crossover is to be looked at
  again with its layout in the channel.
- **Narrow units were weaker than the schematic's wide devices.** Drawn as
  2.5 um fingers the bridge's sink switches dropped 144 mV at ss_cold
  against 130 mV, and 4 um units of the common-mode tail left 47.1 mV of
  tail margin against 63.6 mV, because narrow devices fall into a weaker
  model bin. Fix: the sink switches are one 5 um finger each and the tail
  and its diode 8 um units, which gives 130 mV and 52.0 mV.
- **The bridge's delay capacitor could not be drawn.** An ideal 10 fF fails
  LVS. Fix: a 1.5 um by 1.5 um pfet MOS capacitor to VDD, which stays
  inverted on the rising edge that sets the overlap (1.09 ns at tt on the
  schematic against 1.06 ns before; a 1 um device gave 0.86 ns).
- **The bridge bench crawled.** A 0.1 ns step limit over 115 us took 2.5
  minutes. Fix: 2 ns, which gives the same overlap in 13 s.
- **The common-mode amplifier's LVS saw a 24 um diode against 16 um.** The
  bias row's pattern held three units of it. Fix: the pattern.
- **The loop bench's tail probe names a schematic device.** With the drawn
  common-mode amplifier keyed in, ``@m.xv.xcore.xcm.xmt...`` does not exist
  and every ``cm_loop`` run gives no value. Fix: the bench reads the tail
  from a replica device, as the bias bench does.

- **The drawn string took the common-mode loop to 48.5 deg.** With the
  string's extraction keyed into a copy of the channel's configuration,
  ``cm_loop`` read 48.5 deg at ss_cold, CODE 0, 0 dB and load mode against
  56.1 deg with the string's schematic. The centre tap was not the cause:
  without its 3.7 fF the run read 48.5 deg, and without the 1.34 pF from
  the units' own nodes to ground it read 56.1 deg. With the loop broken at
  the amplifier's gate, the string between the amplifier outputs and the
  centre tap lagged 35.7 deg at the 0.83 MHz crossing (27.6 deg with the
  schematic string, whose kit model already carries the bodies'
  capacitance). At 0 dB no lead capacitor bypasses the string, so this is
  the worst gain. A divider of its own on the amplifier outputs took the
  string out of the loop (82 deg at 0 dB), but at 32 dB the outputs'
  common mode peaks 6.3 dB over the electrodes' through the lead
  capacitor and the OTA's gate, and the loop read 33.8 deg there, and the
  divider's xhigh_po model found a false operating point at tt. Halving
  the amplifier's gm by its output mirrors gave 74.5 deg but halved the
  current it can steer, which the sink's mismatch needs at CODE 7 (up to
  2.9 uA over 30 samples at ss_cold). Fix: the tail is split in two with
  about 86 kOhm of degeneration between the halves, which halves the gm
  and keeps the whole 5 uA. The crossover falls to 0.33 MHz, and with
  every leaf but the demodulator and references extracted the worst of
  120 points (3 corners, 5 gains, 2 codes, 2 modes, both PH states) is
  67.95 deg at the crossing and 59.4 deg within 3 dB (ss_cold, 0 dB,
  CODE 0). The halved gm doubled the amplifier's systematic offset to
  6.9 mV at ff_hot; mirrors of 4 um by 4 um instead of 2 by 2 bring it
  to 4.65 mV (cm_amp_offset, 5 mV), extracted.
- **The common-mode tail kept 52 mV.** The 5 uA tail of 8/2 left 52.0 mV
  over its VDSAT at ss_cold, drawn. Fix: each half tail is an 8/2 unit at
  2.5 uA under a 32/2 diode, so its VDSAT falls by a third: 69.9 mV at
  worst over the same 120 points.
- **The string's extraction tripled each loop run.** Its 1,933
  couplings between unit nodes took a ``cm_loop`` run from 11 s with the
  schematic string to 27 s. Fix: the string's netlist writer lumps every
  capacitor on a node that is not a port to ground at its full value on
  each side (``write_netlist`` in ``layout/common.tcl``), 3,478 fF
  against Magic's 2,617 fF, and the run takes 9 s. Lumped, the coupling
  counts as a quiet neighbour's, so the old loop read 41.6 deg instead of
  48.5 deg.
- **Injector mismatch at ss_cold.** The tissue-mode CODE 0 skin current
  read a mean of -0.50 % and a sigma of 0.465 % over 30 samples at ss_cold,
  -1.89 % at 3 sigma against the row's 1.5 % (``injector``, schematic).
  The bias block's IBN3 against IREF had a sigma of 0.19 % and the DAC's
  unit against IB 0.40 %. At a fixed W/L and current the mismatch falls
  only with L, and the kit's models end at L = 20 um. Fix: each bias mirror
  device is two 30/15 halves in series, which act as one 30/30 device
  (0.12 % extracted), and each DAC unit's mirror two 27/18 lvt devices in
  series (0.17 % extracted). A regular-threshold PMOS unit would match
  better, but its 1.14 V threshold at ss_cold left IB at 0.06 V.
- **DAC mirror stack at the edge of saturation.** With the longer stack the
  mirror device had 7 mV of margin at the compliance extreme at ss_cold.
  Fix: the cascode bias diode XMB1 is 12 um long instead of 10, which
  gives 44 mV on the mirror and 168 mV on the cascode. At 18 um the cascode
  margin fell to 67 mV in tissue mode, too little for load mode at CODE 7.
- **The DAC's units shared one mismatch draw.** The switched units of a
  group were one instance of k units, which the kit draws once, so the
  model could not draw each cell on its own. Fix: every unit is its own
  instance, as it is drawn.

- **Common-mode amplifier tail in triode.** The input pair at W/L 1/4 took
  the whole headroom above VMID, so the tail ran at 1.4 to 3.7 uA instead
  of 5 uA across the corners. Fix: the pair is W/L 1. The loop crossover
  rose to about 1.7 MHz and its margin stays above 55 deg.
- **Common-mode amplifier tail in triode at ss_cold.** With the standard
  nfet pair at VMID = 0.81 V the tail's VDS was 113 mV under its VDSAT at
  ss, 1.62 V and -20 C (cm_loop, tail margin printed from the operating
  point). Fix: the pair is nfet_01v8_lvt at the same W/L, and the tail is
  W/L 4 from a W/L 8 diode. The margin is 76 mV at ss_cold and the loop's
  worst margin 61 deg.
- **Skin current followed the supply.** The channel bench's electrode
  error showed the DAC output 2.9 % under nominal at ss_cold, 1 % under at
  tt and 2.9 % over at ff_hot, and 30 samples gave 1.40 % sigma at tissue
  CODE 0. The bias outputs and the DAC units were not cascoded, so their
  currents followed drain voltages that move with VDD, and the single
  36 um2 unit set the mismatch. Fix: every mirror from IREF to the units
  has a gate-shared lvt cascode, the NMOS mirror devices are 400 um2 and
  the PMOS units 192 um2 lvt at about 0.4 V of overdrive. The injector bench
  reads a worst error of 0.14 % at tt, 0.45 % at ss_cold and 0.14 % at
  ff_hot, and 0.31 % sigma at CODE 0 over 30 samples (schematic).
- **No compliance left for a cascoded source.** The regular 10/0.15 source
  switch of the H-bridge has about 0.1 V of overdrive at ss_cold with its
  source near 1 V, and dropped 0.32 V at 160 uA. Fix: lvt 20/0.35, which
  drops 0.11 V.
- **DAC group switches leaked and dropped.** At ff_hot the seven open group
  switches at the output leaked 14 nA each, which put tissue CODE 0 at
  +2.1 %, and at ss_cold a closed one dropped 0.22 V at 60 uA. Fix: each
  source unit has its own switch at VDD, where it has the whole supply as
  gate drive, and the reference units keep theirs closed, so the drop
  cancels in the ratio.
- **PMOS mirror headroom.** A regular pfet at the 0.3 V of overdrive that
  matching needs would put the DAC's reference node near 0.14 V at ss_cold,
  too low for the cascoded NMOS feed. Fix: lvt mirror devices, with a
  separate diode leg for the cascode gate, because the kit has no
  lower-threshold pfet for a gate-shared cascode.
- **An operating point that silently fell back.** When gmin and source
  stepping fail, ngspice returns a 10 us transient as the operating point,
  and a failed op leaves the previous plot current. Fix: the injector bench
  checks a node behind 1 GOhm and 1 uF that reaches its DC value only in a
  true operating point, and prints no figure otherwise.
- **False loop gain in the common-mode loop bench.** The two copies of
  Tian's method shared one supply feed, so the injected current of one
  moved the supply of the other. Fix: each copy has its own feed.
- **Tail margins read through a schematic device name.** ``cm_loop`` and
  ``pga_ota_dc`` read VDSAT from the tail device by its schematic name,
  which the extracted netlists do not have. Fix: each bench holds a replica
  of the tail at the tail's node voltages and reads VDSAT from it after a
  second operating point; the common-mode figure at ss_cold was 63.522 mV
  against 63.523 mV by name.
- **The drawn common-mode amplifier lost 11.6 mV of tail margin.** Its pair
  is drawn as two 1/2 fingers each for the common centroid, whose narrow
  width raises their threshold and lowers the tail node: 51.96 mV at
  ss_cold on the extracted block against 63.52 mV on the schematic, with
  cm_phase_margin 57.98 deg against 59.20 deg. Both rows are met; not yet
  widened.
- **Start-up bench began from the wrong state.** With only the electrodes
  set by ``.ic`` the operating point failed at ss and ngspice fell back to a
  transient start from a state that had already left the rail. Fix: the
  amplifier outputs are set to the same rail as the electrodes.

Start-up
--------

- **The current DAC started dead after a supply ramp.** The DAC's cascode
  bias is a loop: ``pcas`` comes from the diode XMB1 and the sink XMB2,
  whose gate ``ngate`` is set by the turn-around unit XPT, and XPT's
  cascode takes ``pcas``. With VDD and IREF ramped from zero over 50 us,
  ``pcas`` sat near VDD with every cascode off, IB was pulled to 0 V and
  ``ngate`` rose on leakage alone. At ss_cold the skin carried no current
  until 6.7 ms, and 1 kOhm in tissue mode never locked within 52 cycles
  (61.1 % readout error at the run's end, ``channel_tissue`` at ss_cold).
  Every bench had started from a DC operating point, which lands in the
  live state, so no row saw it. The first fix grounded XPT's cascode gate,
  which removed the dead state but left XPT's mirror 0.36 to 0.71 V more
  drain voltage than the units', so the sink ran 0.8 % over the source and
  the common-mode amplifier's tail margin fell from 52.0 to 49.6 mV at
  ss_cold, under its row's 50 mV (``cm_loop``). Fix: XPT keeps ``pcas``,
  and a small regular pfet XSU from ``pcas`` to ``ngate`` with its gate
  on IB feeds ``ngate`` while IB is a threshold under ``pcas``. In
  operation IB is 0.11 to 0.17 V above ``pcas`` and XSU carries about
  1e-20 A at every corner (schematic). The same run now locks in 24.1
  cycles, with 90 % of the CODE 0 current at the skin 36.6 us after reset
  release; the sink matches the source within 0.1 % again and the tail
  margin is 51.96 mV. On the extracted DAC the worst dac_current_error is
  0.094 % and the dac_unit_mismatch sigma 0.179 %
  (``signoff/current_dac.toml``).
- **Every other bias loop was read for a zero-current state.** We read the
  bias block (its NMOS diode is forced by IREF, and the PMOS turn-around is
  fed forward from an NMOS output), the OTA (XM0 and the cascode bias XM10
  to XM13 are fed from IBN1 and IBN2), the common-mode amplifier (XMB from
  IBP3), the comparator (XMD1 and XMD2 from IBP1 and IBP2), the bridge and
  the string (logic only) and the demodulator and references (no bias).
  None of them closes a bias loop, so none has a zero-current state. Only
  the DAC's cascode bias did. Every channel run now starts from the ramp,
  so a dead state would show in every row of the channel.
- **The first start-up measure took a spike for current.** It looked for
  half the CODE 0 current in the bare skin current, and with the DAC still
  dead at ss_cold it read 25 us, a switching spike at the first PH edge.
  Fix: the skin current's magnitude passes a 5 us low-pass in the bench
  and the level is 90 % of the CODE 0 current.
- **A current measure that found nothing voided the open-electrode run.**
  The first start-up measure ran in every channel run, and with open
  electrodes it found no crossing, which the sign-off takes as a failed
  run. Fix: the measure is made only where the sensed current reaches its
  level after reset release.

Comparator
----------

- **MIM spacing in the first layout.** The top-plate via 3 landing stood
  1.24 um from the MIM layer against 1.34 um (capm.11). Fix: the landing
  is 1.8 um below the plate.
- **Trip moved by 1.82 mV after extraction.** About 2.5 fF of imbalance on
  the latch and StrongARM nodes, and 1.4 fF more clock and strobe coupling
  on pre_p, came from spines along one side. Removing every wiring
  capacitor restored the schematic's 0.012 mV, which located it. Fix: the
  core is mirrored about one axis with local spines, shared tracks and
  shields, and the trip error is 0.14 mV at tt on the extracted netlist.
- **Trip benches caught the latch's power-up resolution.** The NOR latch
  can start from the operating point at its metastable level, and at
  ss_cold the first strobe edge kicked OUT through half the supply, which
  the bench took as the trip. Fix: the benches look for the trip only after
  the first strobes, once the latch holds a decision.

- **Input-referred hysteresis of about a millivolt.** The two StrongARM
  output nodes drove the SR latch gates directly, so their loads differed
  with the last decision. Fix: each latch node drives one minimum
  inverter of its own, and the SR latch is driven from those.
