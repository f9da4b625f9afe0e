Channel model
=============

The model in ``model/`` reads the channel from a few block figures. The
demodulated output is the demodulator's gain times the amplifier's gain at
the step times the skin current at the code, times the skin's demodulated
impedance. The reading divides that output by the nominal gain and current,
as the readout does, and its error is taken against the ideal demodulation
of the bench skin model.

Two effects of the blocks enter beside the plain gains and currents:

- The skin current changes with the skin voltage. The injector is read at
  100 Ohm and at the compliance extreme (250 mV), and the model applies the
  straight line through both to the mean skin voltage of each state.
- The amplifier delays the skin voltage. Each edge loses the area of its
  low-frequency group delay, so the model treats the amplifier as one pole
  with that delay, in series with the skin's own 10 us pole.

Parameters
----------

The command bench ``model`` (``model/bench.py``) simulates the blocks at its
corner and writes ``model_params.json`` in its run folder. The bench
``model_nominal`` runs the same command with ``--nominal``, which simulates
the blocks alone, without the mismatch samples and the whole-channel run,
and prints only the readout figures; it takes about a third of the time. Every key but the
last two is required, and a file that lacks one, or holds anything but a
finite number where a number belongs, is refused with a ``ParamError``.

.. list-table::
   :header-rows: 1

   * - Key
     - Contents
     - Deck
   * - ``gain``
     - amplifier gain at steps 0 to 4, from the electrodes, at 100 Hz
     - ``pga``
   * - ``amplifier_delay_us``
     - group delay at each step, from the phase at 10 kHz (optional)
     - ``pga``
   * - ``current_ua``
     - skin current at 0 V, each code in both modes
     - ``injector``
   * - ``current_slope_ua_per_v``
     - change of that current with the skin voltage (optional)
     - ``injector``
   * - ``demodulator_gain``, ``demodulator_tau_us``
     - mean output over a chopped input, and the 1 - 1/e time of its step
     - ``demodulator``
   * - ``comparator.vl``, ``comparator.vh``
     - trip offset from VL and VH (ramp), and input noise (``.noise``)
     - ``comparator_trip``, ``comparator_noise``

The comparator's noise is an estimate from ``.noise`` integrated through
the preamplifier's pole, because ngspice has no periodic noise analysis. It
keeps the noise of the string and of the demodulator's resistors, which the
channel decides with.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``agreement_pp``
     - model readout error less the transistors', in percentage points, at
       1 kOhm, tissue mode, CODE 0, 32 dB, with the whole channel held in that
       state for 12 chopping cycles and read over the last four
   * - ``worst_readout_error_pct``
     - largest absolute readout error over 8 codes, 5 gains and 2 modes, each
       state read at the load that puts its nominal output halfway between VL
       and VH
   * - ``wrong_dwell_rate``
     - share of dwells whose decision differs from the one that the reading
       calls for against the nominal VL and VH, worst of four readings 1 mV
       inside and outside each edge, over 2,000,000 dwells each
   * - ``lock_loss_per_hour``
     - falls of LOCK per hour of 800 us dwells at the worse reading inside
       the window. LOCK falls on the second of two wrong dwells in a row, so
       a share p of wrong dwells gives p^2 / (1 + p) falls a dwell. There is
       no planned fall to leave out.
   * - ``expected_wrong_dwell_rate``, ``expected_lock_loss_per_hour``
     - the same two figures from the normal distribution of the strobe
       noise, which reach rates that no record of fixed length can show
   * - ``readout_yield_pct``
     - share of 10,000 parts, drawn from the mismatch samples of the same
       run, whose worst state reads within 5 %
   * - ``current_sigma_pct_tissue``, ``current_sigma_pct_load``
     - sigma of the CODE 0 source current over the samples, against its
       mean
   * - ``gain_sigma_pct_0`` to ``gain_sigma_pct_4``
     - sigma of the amplifier gain at each step over the samples
   * - ``cell_sigma_pct_MODE_CELL``
     - sigma of each DAC bit cell's current against its nominal
   * - ``offset_sigma_vl_mv``, ``offset_sigma_vh_mv``
     - sigma of each comparator's preamplifier offset over the samples
   * - ``worst_ripple_pct``
     - largest ripple of the amplified offset over the samples, half its
       peak-to-peak against a reading at VL, at 32 dB

A dwell decides from the first and the last strobe of its last cycle, as
the search logic does: too low when either is below VL, too high when both
are above VH. Every strobe gets its own noise draw.

We leave out the ripple of the amplified amplifier offset at the strobes,
and the comparator offset does not enter the readout yield, because a
reading in the middle of the window does not depend on it.

Mismatch samples
----------------

The same command runs 30 fixed-seed mismatch samples at its corner before
the model reads them (``model/mismatch.py``). A sample is the corner's
header with the kit's mismatch switch on and the seed of the sample, as a
mismatch sample of the sign-off is, and it runs three decks:

- ``pga``: the amplifier's gain at every step and its output offset at
  32 dB with the inputs shorted.
- ``dac``: the bias block and the DAC alone, the source held 10 mV above
  mid-supply, reading the source current at CODE 0, 1, 2 and 4 in both
  modes. The base cell is the CODE 0 current and bit k's cell is the
  current at CODE 2^k less it.
- ``offset``: each comparator's preamplifier at the operating point, with
  its input at the threshold and 1 mV above it. The offset is the output at
  the threshold over the gain, which leaves out the latch's offset divided
  by that gain.

The samples go to ``model_samples.json`` in the run folder, and the model
reads them back. A part draws the five gains and the eight cell currents
from normal distributions with the samples' covariance, so the share of
the bias chain that every cell carries moves them together while each cell
keeps its own spread, and each comparator's offset from its own sigma:

    gain(step) = gain_corner(step) (1 + g_step)

    I(mode, code) = I_corner(mode, code) + sum of d_cell over the cells
    that the code enables

The ripple is that of the output offset Vo chopped by the demodulator into
a square of +-Vo, which the filter of time constant tau leaves as
+-Vo tanh(T / (4 tau)) about the mean. Against a reading at VL it is the
largest share that any held reading carries.

Results
-------

One run of the bench at each corner (``signoff sim``, comparator from its
extracted layout, every other block from its schematic) gave the figures
below, and the sign-off run of commit 9ca167d printed the same ones:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, 1 kOhm
     - Model, 1 kOhm
     - agreement_pp
     - worst_readout_error_pct (state)
     - readout_yield_pct (worst part)
     - Run time
   * - tt
     - -1.182 %
     - -1.045 %
     - 0.137
     - 1.08 (load, CODE 7, 32 dB)
     - 100 (2.60 %)
     - 3 min 56 s
   * - ss_cold
     - -1.505 %
     - -1.483 %
     - 0.022
     - 1.57 (load, CODE 7, 32 dB)
     - 100 (3.09 %)
     - 4 min 2 s
   * - ff_hot
     - -0.933 %
     - -0.808 %
     - 0.125
     - 0.83 (load, CODE 7, 32 dB)
     - 100 (2.36 %)
     - 3 min 58 s

No dwell decided wrongly in any record. The comparator offset at the trip
points was 0.34 mV at most (ff_hot) and its noise 0.12 mVrms at most, so a
reading 1 mV from an edge is more than five sigma away from it. Without the
amplifier's delay the model reads -0.28 % at tt, 0.90 points from the
transistors, which is why the delay is part of it.

Running it
----------

``build/venv/bin/python -m pytest tests/model`` runs the model's tests, and
``build/venv/bin/python -m model.bench --params FILE --samples FILE`` prints
the model's figures for a parameter file and a sample file without
simulating.
