Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing
case. The table keeps the case, its severity, what was done and the run
that covers it. A run named as pending is on the list that CI prints.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A comparator whose one pair takes the signal and whose other pair
       takes the threshold is fully switched at the trip, so tail mismatch
       alone sets the decision (VH trip moved from 360 to 280 mV by 0.1 %).
     - blocking
     - Cross-coupled nfet_01v8_lvt pairs, OUTP against VMID + V/2 and
       VMID - V/2 against OUTN, drains summed, about 300 um2 a device.
     - Rows comparator_offset and comparator_noise, and the project rows
       comparator_trip_vl and comparator_trip_vh (trip within 3 mV at
       every corner).
   * - R2
     - At ss, 1.62 V, -20 C an electrode at 0.935 V left the lvt PMOS
       pair 15 to 95 mV for its tail.
     - major
     - Pair at W/L 1000 in weak inversion, n-well tied to the pair's
       common source, tail sized to saturate within 0.1 V.
     - The project row pga_tail_margin (``pga_ota_dc``, electrodes 140 mV
       above mid-supply, 0.95 V at ss_cold, at least 50 mV), and rows
       readout_tissue and settle_tissue at 50 kOhm at ss_cold.
   * - R3
     - In common mode each OTA sees its inverting gate through tens of
       kOhm of string, a pole near 4 MHz under the GBW, about 13 deg.
     - blocking
     - A 1.6 pF MIM lead capacitor from each OTA output to its own
       inverting gate. Loop benches break both OTA loops together.
     - Row pga_phase_margin, the worse of differential and common-mode
       margin at every gain and corner.
   * - R4
     - Steering the sink gates makes the electrode common-mode loop gain
       follow the enabled sink current, 32:1, and load mode at CODE 7
       fails 55 deg.
     - major
     - The common-mode amplifier has a current output into the sink node,
       so its loop gain does not follow the DAC code.
     - Rows cm_phase_margin and cm_startup.
   * - R5
     - The kit's nfet flicker noise made an ordinary mirror load give
       66 to 89 nV/rtHz per OTA.
     - major
     - Mirror loads of 300 um2, their doublet carried in the margin.
     - Rows pga_noise and pga_phase_margin.
   * - R6
     - Weak-inversion gm falls as 1/T, so a GBW sized at 27 C misses its
       settling budget when hot.
     - major
     - GBW and A0 sized at ff_hot, with more first-stage current.
     - Rows readout_tissue at 1 kOhm and readout_load at 100 Ohm at
       ff_hot, and the corner crossings at ss and 85 C
       (``doc/crossings.rst``).
   * - R7
     - An open electrode ended a dwell with no possible step and set LOCK
       together with OVER.
     - major
     - LOCK only after a Hold dwell, and held low while OVER or UNDER is
       set.
     - Open and short sequences in the directed test of the search logic (``tests/search_directed_tb.sv``), and the
       project rows open_over and open_lock on the whole channel
       (``channel_open``).
   * - R8
     - The offset ripple crosses its mean 38 to 42 us after the edge, so
       the two strobes see it with opposite signs. With "too low on both
       strobes" 100 Ohm at ss locked below VL.
     - minor
     - Too low when either strobe is below VL, too high only when both are
       above VH. Tau about 120 us.
     - One-strobe sequences in the directed test of the search logic (``tests/search_directed_tb.sv``), and rows
       settle_load and readout_load at 100 Ohm at ss_cold. The model's
       decision records near VL and VH are pending.

Second review
-------------

These cases came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - PH is static while RSTN is low, so reset drove 5 or 20 uA of DC
       through the skin for as long as it was held.
     - major
     - BYP is high in reset and closes all four H-bridge switches, so the
       DAC current bypasses the skin. The clock must not be stopped
       unless RSTN is low.
     - Project row reset_current (``channel_reset``, mean skin current
       over 0.8 ms of reset, load mode).
   * - 2
     - After a short cleared, the search stopped at the first code under
       VH, up to 2.5 times the current a reading needs.
     - major
     - A reading above the window, unless at CODE 0 and 0 dB, restarts
       the search from CODE 0 at 0 dB, and so does every 32nd hold dwell
       above CODE 0. The search then ends where a search from reset ends.
     - The short-cleared and retry sequences in
       the directed test of the search logic (``tests/search_directed_tb.sv``),
       and the load steps of the cocotb bench (``search_bench``).
   * - 3
     - The amplified PGA offset leaves a 5 kHz ripple on OUTP and OUTN of
       up to 38 % of a reading at 1 kOhm and 32 dB, so one sample is not
       a reading.
     - major
     - The reading is defined as the mean of OUTP - OUTN over whole
       chopping cycles (datasheet), as the channel benches measure it.
     - The project row offset_readout (``channel_offset``, 4 mV in series
       with the skin at 1 kOhm and 32 dB), which also prints the ripple.
       It found the demodulator's commutator at fault at ss_cold, now
       fixed.
   * - 4
     - The comparator rows are judged on the schematic in a configuration
       of kind models, so an unchecked layout would still pass.
     - major
     - The comparator is to be drawn and held in its own configuration of
       kind analog on the extracted netlist.
     - Pending until the layout exists.

Review of the first circuit
---------------------------

The first whole-channel circuit was read against the specification and the
plan, with 30 mismatch samples of the bias block and current DAC and the
channel run on nine further loads. Its findings and the runs that now cover
them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The readout is divided by the nominal current, and the uncascoded
       chain from IREF left the skin current 1.40 % sigma over 30 samples
       and 2.9 to 3.1 % low at ss_cold, so a part 0.1 sigma low failed
       5 % there.
     - serious
     - Cascoded mirrors from IREF to the units (lvt cascodes sharing the
       mirror gates), one N-to-P turn-around, 400 um2 NMOS and 192 um2 lvt
       PMOS mirror devices, and a switch at each unit's source instead of
       group switches at the output.
     - Project rows injector_error (every code, both modes, both
       compliance extremes, every corner) and injector_mismatch (30
       samples, 3 sigma), the readout rows, and the readout budget in the
       datasheet.
   * - R10
     - The comparator benches drove the thresholds through 4 kOhm and the
       inputs through 100 kOhm, 20 to 45 times stiffer than the string
       (about 180 kOhm) and the low-pass (2 MOhm into 30 pF).
     - minor
     - The benches drive both through those impedances. The noise bench
       prints the comparator's own noise for the row and, beside it, the
       noise with the sources.
     - Rows comparator_offset and comparator_noise, project rows
       comparator_trip_vl and comparator_trip_vh.
   * - R11
     - The amplifier and comparator benches biased from an ideal 10 uA,
       while the bias block's outputs ran 2 to 3 % high at ff_hot.
     - minor
     - The benches take their current from the bias block, whose outputs
       are now cascoded.
     - Rows pga_phase_margin, pga_noise, the comparator rows and the
       project rows pga_tail_margin and pga_gain_mismatch.
   * - R12
     - PH, STB, BYP, CODE and the gain selects reached the channel
       straight from ``dac_bridge``.
     - minor
     - Each logic output passes through 4 kOhm, the output resistance of
       a sky130_fd_sc_hd__buf_1 (2.0 kOhm down, 5.7 kOhm up at tt).
     - Every channel bench (``benches/channel_run.inc``).
   * - R13
     - The common-mode amplifier's tail at ss_cold (unconfirmed).
     - confirmed
     - The tail was 113 mV into triode. The pair is now
       nfet_01v8_lvt and the tail W/L 4.
     - Project row cm_tail_margin (``cm_loop``, at least 50 mV at every
       corner, code, mode and gain).
   * - R14
     - Codes above 1 were never read on transistors, so a wrong bit weight
       passed CI.
     - major
     - The injector bench reads every code in both modes.
     - Project row injector_error. The model's row over every state is
       still to be built and is on the pending list.
   * - R15
     - The amplifier and demodulator added about 1.6 % to the readout at
       tt, 1 kOhm and 32 dB.
     - minor
     - A study bench (``amplifier_share``) split it: 0.60 points of static
       loop gain, about 0.73 of settling, 0.24 from the lead capacitors,
       0.06 from the tap switches, under 0.01 from the demodulator. A
       larger first-stage share of the current, longer cascodes, a
       doubled string and 1.07 pF lead capacitors bring it to about
       1.0 point.
     - The ``amplifier_share`` bench (printed, no row) and the readout
       rows.

Review of the finished channel
------------------------------

The signed-off channel was run on cases that no bench named, and the plan
beyond the specification was read against it. The findings below are
covered here. R21, the quadrature reading's ripple, comes with that reading
and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Load mode at ss_cold, a load 2 % below VL at CODE 0 and 0 dB. The
       filter was still falling from the power-up state at the first
       decision, LOCK rose on a reading 13 % high and fell a dwell later.
     - serious
     - After every restart the search waits one whole dwell before it
       decides (R23).
     - ``channel_restart`` at ss_cold with the filter precharged to full
       scale, both modes, loads 2 % below VL at 0 dB, 2 % above VL at
       8 dB and 2 % above VH at 0 dB (rows restart_lock_rises,
       restart_lock_falls, restart_lock, restart_gain, restart_code,
       restart_over_lock, restart_over). The same cases at tt, ss_cold and
       ff_hot in the cocotb bench (``restarts_at_corners``).
   * - R17
     - At a steady 100 Ohm in load mode (CODE 1, 32 dB) every 32nd hold
       restarted the search, so LOCK was low 16 % of the time.
     - serious
     - The timed restart is gone. A held state stays until its reading
       leaves the window.
     - Rows lock_falls_tissue and lock_falls_load at every load and
       corner, and hold_lock_falls and hold_dwells, 40 dwells at 100 Ohm
       in load mode at tt on transistors, riding in the 100 Ohm run of
       ``channel_load`` at tt that the readout rows make anyway. The deck
       tells that run from the other corners' by its load and its supply
       (1.8 V), so any 100 Ohm run at 1.8 V, the crossings' too, holds as
       well. A run of its own, as first built, started after every locked
       row's run and set the end of CI. The cocotb bench holds 40 dwells
       at every state the range ends reach (``steady_holds``). The model's
       ``lock_loss_per_hour`` counts every fall.
   * - R18
     - Mismatch was judged at tt only. At ss_cold the injector's 3 sigma
       was -1.89 % against 1.5 %, and the model drew its parts from sigmas
       typed in at tt with one current scale for every code.
     - serious
     - The bias mirrors and the DAC units are longer, each as two devices
       in series. The model takes its sigmas from 30 samples simulated in
       its own command at its corner, and draws each DAC bit cell.
     - Rows injector_mismatch, pga_gain_mismatch and comparator_offset at
       tt, ss_cold and ff_hot, bias_reference_mismatch and
       dac_unit_mismatch on the extracted blocks, and the model's
       figures (``model``).
   * - R19
     - The search time was stated for every load, the channel plot said
       schematic with the comparator extracted, and the ripple of one
       sample reached 23 % of the mean at ss_cold.
     - minor
     - The datasheet states the search time for the row loads with the
       wait dwell, every plot and table names its extracted blocks, and
       the ripple figure is the worst over the model's mismatch samples.
     - The datasheet, ``make channel``, and the model's
       ``worst_ripple_pct``.
   * - R20
     - MODE reached the current DAC straight from the pin, 100 to 150 us
       before the logic dropped LOCK, so a change at 32 dB clipped the
       amplifier while LOCK was high. The quadrature half of the finding
       comes with that reading.
     - serious
     - The DAC takes ``dac_mode``, the synchroniser's last stage, which
       changes on the edge on which the restart drops LOCK.
     - The directed test and the cocotb bench (LOCK low from the edge on
       which the DAC mode changes, and the DAC mode never changes under
       LOCK), ``search_smoke`` and every channel run.
   * - R22
     - A trial of the next lower state would make LOCK fall on a timer,
       and a reading within 2 mV of VL would lose LOCK on comparator noise.
     - serious
     - No trial. While LOCK is high the search steps only after two
       out-of-window dwells in a row.
     - The cocotb bench (``single_dwells_outside``: one dwell outside keeps
       state and LOCK, two in a row step) and the directed test.
   * - R23
     - The first decision after a restart came 600 to 650 us after it, with
       the output still 1.3 to 1.8 % low, so a reading just above VH held
       and LOCK rose for a dwell before OVER.
     - serious
     - The wait dwell of R16 puts the first decision eight cycles after the
       restart, 10 filter time constants at ss_cold.
     - As R16, and rows settle_tissue and settle_load, which now count the
       wait dwell (at most 28 cycles at the rows' loads).
   * - R24
     - Extracted blocks slow every channel run, which no run had measured.
     - minor
     - Each drawn block was timed in one extracted channel run before its
       layout key went in (table below).
     - ``channel_tissue`` at 1 kOhm, tt or ss_cold, one run each.

The timing runs were ``signoff sim`` of ``channel_tissue`` at 1 kOhm and tt
on this machine, each beside one other run of the same length, and for the
OTA, the common-mode amplifier, the bridge and the string, ngspice on a
copy of one such run's deck with the block's netlist swapped:

.. list-table::
   :header-rows: 1

   * - Blocks extracted
     - Run time
   * - none (schematic)
     - 1 min 30 s, and 1 min 43 s in the second pair
   * - comparator and bias
     - 1 min 39 s, against 1 min 30 s
   * - comparator, bias and current_dac
     - 3 min 27 s, against 1 min 43 s
   * - comparator, bias and current_dac, with KLU
     - 2 min 41 s
   * - the same, with the DAC's shorted dummies merged
     - 1 min 49 s, beside two other channel runs and a model run
   * - the same, with the string extracted as well (not yet keyed in)
     - 5 min 32 s for the three tissue loads in one thread, against
       4 min 18 s without it, side by side
   * - comparator, bias and current_dac, and pga_ota with every finger a
       device (ss_cold, 1 kOhm)
     - 127.6 s, against 90.8 s with the OTA's schematic, side by side
   * - the same with the OTA's fingers merged (ss_cold, 1 kOhm)
     - 86.4 s, against 86.7 s with the OTA's schematic, side by side
   * - comparator, bias, current_dac, pga_ota, cm_amp and h_bridge, the
       last three with their fingers merged (tt, 1 kOhm)
     - 88.2 s, against 82.6 s with the last three's schematics, side by
       side; keyed in
   * - the same with the string's own extraction (ss_cold, 1 kOhm)
     - 128.5 s, against 89.3 s without it, side by side; not keyed in

The DAC's 506 extracted devices (250 that LVS matches, the rest its dummies) and 1,259 wiring
capacitors doubled the run. KLU, which gives the same figures, takes back
a fifth of it, and it is now the channel runs' solver. The DAC's script
then wrote its own flat extraction with the shorted dummies merged into
five devices with m. Dropping the dummies from signoff's own extraction
left the readout error at 7.07 kOhm and tt at 0.140883 % and cut that run
from 88 s to 58 s (one ngspice run each, beside each other); the script's
netlist, whose wiring capacitance is within 0.2 % of signoff's, gives
0.14095 %.

Review of the drawn blocks
--------------------------

The channel with six leaves extracted was run from a supply ramp, as a
chip starts, and its loops were read within 3 dB of their crossings. With
R27 and R28 the drawn string is in every channel run, so seven of the nine
leaves are extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The extracted OTA's gain fell to +0.74 dB at 32 MHz, rose to
       +2.1 dB and first crossed 0 dB at 76.6 MHz (ss_cold), so the
       unity-gain row read 3.6 times the gain-bandwidth.
     - serious
     - ``pga_ota_open`` loads the OTA as the channel does, reads the
       gain-bandwidth from the gain at 1 MHz and prints every crossing
       and any rise. The mirror load is 16/1 and the cascodes 100/1, which
       move the first stage's poles above the crossover, XRZ is about
       1.5 kOhm and the Miller capacitance 3.1 pF, so the gain falls
       monotonically through 0 dB once, at 20 dB a decade or more, at
       every corner (design failures, amplifier).
     - Rows pga_ota_unity_gain (from the gain at 1 MHz),
       pga_ota_crossing_slope, pga_ota_crossings and pga_ota_gain_rise in
       ``signoff/pga_ota.toml`` on the extracted OTA at every corner, met
       in the clean-clone CI run of 5268511 (12.6 MHz, 20.2 dB a decade,
       one crossing, no rise).
   * - R26
     - Within 3 dB of the PGA's crossing the phase left 52.8 deg at
       ss_cold and 53.7 deg at ff_hot, while the crossing showed 62.5 deg.
     - serious
     - As R25. ``pga_loop`` prints the least margin within 3 dB of the
       crossing beside the margin at it.
     - Rows pga_margin_aim (60 deg at the crossing) and pga_margin_near
       (55 deg within 3 dB) at every gain step and corner on the extracted
       OTA, beside the locked pga_phase_margin, met in the clean-clone CI
       run of 5268511 (65.0 deg and 56.2 deg at worst, ff_hot).
   * - R27
     - With the drawn string keyed in, the common-mode loop read 50.2 deg
       at ss_cold, CODE 0 and 0 dB, under the 55 deg limit. The run
       that isolated it (design failures) showed the delay of the
       string's own distributed capacitance, 35.7 deg at the crossing,
       and not the centre tap's.
     - serious
     - The common-mode amplifier's tail is split in two with about
       86 kOhm of degeneration between the halves, which halves its gm
       and the loop's crossover (0.33 MHz) and keeps the 5 uA it can
       steer. The string's netlist lumps its unit nodes' coupling to
       ground, which makes each run faster and counts the coupling fully.
     - Rows cm_margin_aim (60 deg at the crossing) and cm_margin_near
       (55 deg within 3 dB) at every corner, gain step, both codes, both
       modes and both PH states, beside the locked cm_phase_margin, with
       the string, OTA, DAC, bridge, bias block, comparator and the
       common-mode amplifier extracted, in the clean-clone CI run of
       4791b28.
   * - R28
     - ``cm_loop`` held PH high only, and the tail kept 52.0 mV over its
       VDSAT at ss_cold.
     - minor
     - ``cm_loop`` takes the PH state as a parameter. Each half tail is an
       8/2 unit at 2.5 uA under a 32/2 diode, so its VDSAT falls by a
       third.
     - Rows cm_margin_aim and cm_margin_near at ph_state 0 and 1, and
       cm_tail_margin_aim (60 mV), in the clean-clone CI run of 4791b28.
   * - R29
     - With VDD and IREF ramped from zero over 50 us, the DAC's cascode
       bias held its zero-current state for 6.7 ms at ss_cold, and 1 kOhm
       and 7.07 kOhm in tissue mode never locked within 52 cycles.
     - serious
     - A start-up pfet XSU feeds ``ngate`` while IB is a threshold under
       ``pcas``, so the cascode bias loop cannot hold its zero-current
       state, and it is off in operation. Every channel run starts from
       the ramp with reset released 50 us after it. The other bias loops
       were read and none has such a state (design failures, start-up).
     - Every channel run, and rows startup_current_tissue and
       startup_current_load (90 % of the CODE 0 current at the skin within
       one chopping cycle of reset release, every corner and row load);
       dac_current_error and dac_unit_mismatch on the extracted DAC,
       injector_error and injector_mismatch, all met in the clean-clone
       CI run of 5268511 (36.3 to 37.0 us in tissue mode, 136.3 to
       136.9 us in load mode).
   * - R30
     - The documents' electrode load, the skin alone, leaves the
       common-mode loop unstable at ss_cold; the reset claim needs a
       settled supply.
     - minor
     - 2 pF per electrode stated; reset claim narrowed.
     - cm_margin_near and reset_current, clean-clone CI run of a1a26e7.
