"""ngspice decks of the model bench, built from small shared pieces."""

import math

from .channel import CHOP_PERIOD_S, CODES, GAIN_STEPS, MODES, VH_SHARE, VL_SHARE, nominal_current_a

HALF_PERIOD_S = CHOP_PERIOD_S / 2
LOGIC_OHM = 4e3                 # standard-cell output driving a channel pin
LOW_LOAD_OHM = 100.0
COMPLIANCE_V = 0.25
CHANNEL_CYCLES = 12
WINDOW_CYCLES = 4
RAMP_S = 50e-6                  # supply ramp of the whole-channel run


# SHARED PIECES
def opening(title, setup, parents=()):
    lines = [f"* model bench: {title}",
             f".include {setup.header}",
             f".include {setup.netlist}"]
    lines += [f".include {setup.root}/spice/{name}.spice" for name in parents]
    lines.append(f".param vdd={setup.vdd}")
    return lines


def supply(reference=True, ramp=False):
    """VDD and IREF, held or ramped from zero over RAMP_S as at power-up."""
    if ramp:
        lines = [f"Vsupply vdd 0 pwl 0 0 {RAMP_S:g} {{vdd}}"]
        reference_line = f"Iref vdd iref pwl 0 0 {RAMP_S:g} 10u"
    else:
        lines = ["Vsupply vdd 0 {vdd}"]
        reference_line = "Iref vdd iref 10u"
    if reference:
        lines.append(reference_line)
    return lines


def driven(pin, value):
    """A logic input reached through a logic driver's output resistance."""
    return [f"V{pin} {pin}_drv 0 {value}",
            f"R{pin} {pin}_drv {pin} {LOGIC_OHM:g}"]


def phase_source():
    # PH starts high and rises every chopping period from 200 us on, so the
    # readout window ends exactly at the last rising edge of the run.
    half = f"{HALF_PERIOD_S * 1e6:g}u"
    return f"pulse({{vdd}} 0 {half} 1n 1n {half} {CHOP_PERIOD_S * 1e6:g}u)"


def strobe_source():
    # Two strobes a chopping cycle, each in the second half of its half period.
    quarter = f"{HALF_PERIOD_S * 0.5e6:g}u"
    return f"pulse(0 {{vdd}} {quarter} 1n 1n {quarter} {HALF_PERIOD_S * 1e6:g}u)"


def skin(name, a, b, load):
    """Bench skin model, Rs = 0.2 R in series with 0.8 R across Cp, Rp Cp = 10 us."""
    middle = f"{name}_m"
    return [f"R{name}s {a} {middle} {{0.2*{load}}}",
            f"R{name}p {middle} {b} {{0.8*{load}}}",
            f"C{name}p {middle} {b} {{10u/(0.8*{load})}}",
            f"C{name}a {a} 0 2p",
            f"C{name}b {b} 0 2p"]


def channel_instance():
    return ["Xdut vdd 0 iref mode elp eln outp outn ph byp stb c0 c1 c2 g0 g1 g2 g3 g4 hi lo channel",
            "Coutp outp 0 2p",
            "Coutn outn 0 2p",
            "Chi hi 0 10f",
            "Clo lo 0 10f"]


def gain_pins(step):
    return [line for index in GAIN_STEPS
            for line in driven(f"g{index}", "{vdd}" if index == step else "0")]


def control(body):
    return [".control", "set num_threads=1", *body, ".endc", ".end", ""]


def report(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def text(lines):
    return "\n".join(lines)


# AMPLIFIER GAIN
# Differential gain at each step from the electrodes, driven by a floating
# source between two 1 kOhm skin series resistances, into the demodulator.
# The gain is read at 100 Hz, and the delay from the phase at 10 kHz.
DELAY_HZ = 10e3
def pga_deck(setup, delay=True, offset=False):
    lines = opening("amplifier gain at every step", setup, parents=("pga", "pga_string"))
    lines += [*supply(), "Xbias vdd 0 iref ib1 ib2 vdd 0 0 0 bias"]
    lines += [f"Vg{index} g{index} 0 dc 0" for index in GAIN_STEPS]
    lines += ["Vsignal sig_p sig_n dc 0 ac 1",
              "Rhold_p sig_p sig_cm 100meg",
              "Rhold_n sig_n sig_cm 100meg",
              "Vhold sig_cm 0 {vdd/2}",
              "Rseries_p sig_p elp 1k",
              "Rseries_n sig_n eln 1k",
              "Celp elp 0 2p",
              "Celn eln 0 2p",
              "Xamp vdd 0 ib1 ib2 elp eln amp_p amp_n cms g0 g1 g2 g3 g4 pga",
              "Ccms cms 0 50f",
              "Xdem vdd 0 vdd amp_p amp_n dem_p dem_n demodulator"]
    ratio = "(v(amp_p) - v(amp_n))/(v(elp) - v(eln))"
    body = []
    # The selects are altered in place, because a reset parses the circuit
    # again, which took most of a sample's time.
    for step in GAIN_STEPS:
        body += [f"alter vg{index} dc = {setup.vdd if index == step else 0:g}" for index in GAIN_STEPS]
        body += ["ac lin 1 100 100",
                 f"let ratio = {ratio}",
                 *report(f"pga_gain_{step}", "mag(ratio)")]
        if delay:
            body += [f"ac lin 1 {DELAY_HZ:g} {DELAY_HZ:g}",
                     f"let ratio = {ratio}",
                     *report(f"pga_delay_{step}_us", f"-1e6*ph(ratio)/(2*{math.pi:.12g}*{DELAY_HZ:g})")]

    # The output offset at the highest gain, the inputs shorted by the source.
    if offset:
        body += ["op", *report("pga_output_offset_mv", "1000*(v(amp_p) - v(amp_n))")]
    return text(lines + control(body))


# INJECTOR
# Skin current into a resistor with PH held high and BYP low, at every code
# in both modes, at 100 Ohm and at the compliance extreme.
def injector_points():
    points = []
    for mode in range(len(MODES)):
        for code in CODES:
            for place, load in (("low", LOW_LOAD_OHM), ("far", compliance_load_ohm(mode, code))):
                points.append((mode, code, place, load))
    return points


def injector_deck(setup):
    lines = opening("injector current at every code", setup, parents=("pga", "pga_string", "channel"))
    lines += supply()
    lines += driven("mode", "dc 0")
    lines += driven("ph", "{vdd}") + driven("byp", "0") + driven("stb", "0")
    lines += [line for bit in range(3) for line in driven(f"c{bit}", "dc 0")]
    lines += gain_pins(0)
    lines += channel_instance()
    lines += ["Vsense elp skin_p 0",
              f"Rskin skin_p eln {LOW_LOAD_OHM:g}",
              "Celp elp 0 2p",
              "Celn eln 0 2p"]

    # A true operating point charges this node to 1 V. The 1 s time constant
    # leaves it near 0 V when ngspice falls back to a transient start.
    lines += ["Vsettled settled_src 0 1",
              "Rsettled settled_src settled 1g",
              "Csettled settled 0 1u"]

    body = []
    for mode, code, place, load in injector_points():
        name = f"current_{MODES[mode]}_{code}_{place}_ua"
        bits = [f"alter vc{bit} dc = {setup.vdd * ((code >> bit) & 1):g}" for bit in range(3)]
        body += [f"alter vmode dc = {setup.vdd * mode:g}", *bits,
                 f"alter rskin = {load:.6g}", "destroy all",
                 "setplot const", "let settled_v = 0", "op",
                 "let settled_v = v(settled)",
                 "if settled_v > 0.5",
                 *["  " + line for line in report(name, "1e6*i(vsense)")],
                 "else",
                 f'  echo "error: operating point failed at {name}"',
                 "end"]
    return text(lines + control(body))


# DAC CELLS
# The bias block and the DAC alone, the source held 10 mV above mid-supply
# and the sink 10 mV below, as a 100 Ohm load leaves them. The cells' shares
# of the source current are read at the codes that enable one cell more.
def dac_cell_deck(setup, codes):
    lines = opening("source current at the codes of single cells", setup)
    lines += [*supply(),
              "Xbias vdd 0 iref ib1 ib2 ib_dac 0 0 0 bias",
              "Vib1 ib1 0 {vdd/2}",
              "Vib2 ib2 0 {vdd/2}"]
    lines += driven("mode", "dc 0")
    lines += [line for bit in range(3) for line in driven(f"c{bit}", "dc 0")]
    lines += ["Xdac vdd 0 ib_dac mode c0 c1 c2 src snk current_dac",
              "Vsrc src 0 {vdd/2 + 10m}",
              "Vsnk snk 0 {vdd/2 - 10m}"]
    body = []
    for mode in range(len(MODES)):
        for code in codes:
            bits = [f"alter vc{bit} dc = {setup.vdd * ((code >> bit) & 1):g}" for bit in range(3)]
            body += [f"alter vmode dc = {setup.vdd * mode:g}", *bits, "op",
                     *report(f"cell_{MODES[mode]}_{code}_ua", "1e6*i(vsrc)")]
    return text(lines + control(body))


# PREAMPLIFIER OFFSET
# Each comparator's preamplifier at the operating point, its input first at
# the threshold and then 1 mV above it. The offset is the output at the
# threshold over the gain, an estimate that leaves out the latch's own offset
# divided by that gain.
def offset_deck(setup):
    lines = opening("comparator preamplifier offsets", setup)
    lines += [f".param vl={{{VL_SHARE:g}*vdd}} vh={{{VH_SHARE:g}*vdd}} step=0", *supply(),
              "Xbias vdd 0 iref vdd vdd vdd ib_vh ib_vl 0 bias",
              "Vstb stb 0 0"]
    for name in ("vl", "vh"):
        lines += [f"Vref_{name}_p ref_{name}_p 0 {{vdd/2 + {name}/2}}",
                  f"Vref_{name}_n ref_{name}_n 0 {{vdd/2 - {name}/2}}",
                  f"Vin_{name}_p in_{name}_p 0 {{vdd/2 + {name}/2 + step/2}}",
                  f"Vin_{name}_n in_{name}_n 0 {{vdd/2 - {name}/2 - step/2}}",
                  f"X{name} vdd 0 ib_{name} in_{name}_p in_{name}_n ref_{name}_p ref_{name}_n stb out_{name} comparator"]
    body = ["op"]
    body += [f"let at_{name} = v(x{name}.pre_p) - v(x{name}.pre_n)" for name in ("vl", "vh")]
    body += ["alterparam step = 1m", "reset", "op"]
    for name in ("vl", "vh"):
        body += [f"let above_{name} = v(x{name}.pre_p) - v(x{name}.pre_n)",
                 *report(f"offset_{name}_mv", f"-op1.at_{name}/(above_{name} - op1.at_{name})")]
    return text(lines + control(body))


# DEMODULATOR
# A chopped differential input, synchronous with PH, switched on at the
# second PH rise. The output settles to the demodulator's gain times the
# input, and its 1 - 1/e crossing gives the time constant.
DEMODULATOR_CYCLES = 12
DEMODULATOR_START_S = CHOP_PERIOD_S


def chopped_pwl(amplitude, start_s, cycles, sign):
    points = [(0.0, 0.0)]
    level = 0.0
    for edge in range(2 * cycles):
        time = start_s + edge * HALF_PERIOD_S
        new = sign * amplitude / 2 * (1 if edge % 2 == 0 else -1)
        points += [(time, level), (time + 1e-9, new)]
        level = new
    return "pwl(" + " ".join(f"{time:.9g} {{vdd/2{value:+.6g}}}" for time, value in points) + ")"


def demodulator_deck(setup, amplitude_v):
    stop = DEMODULATOR_START_S + DEMODULATOR_CYCLES * CHOP_PERIOD_S
    window = stop - WINDOW_CYCLES * CHOP_PERIOD_S
    lines = opening("demodulator gain and time constant", setup)
    lines += supply(reference=False)
    lines += driven("ph", phase_source())
    lines += [f"Vin_p in_p_src 0 {chopped_pwl(amplitude_v, DEMODULATOR_START_S, DEMODULATOR_CYCLES, 1)}",
              f"Vin_n in_n_src 0 {chopped_pwl(amplitude_v, DEMODULATOR_START_S, DEMODULATOR_CYCLES, -1)}",
              "Rin_p in_p_src in_p 100",
              "Rin_n in_n_src in_n 100",
              "Cin_p in_p 0 30f",
              "Cin_n in_n 0 30f",
              "Xdem vdd 0 ph in_p in_n outp outn demodulator",
              "Coutp outp 0 2.08p",
              "Coutn outn 0 2.08p"]
    body = ["save outp outn",
            f"tran 0.5u {stop:.6g} 0 2u",
            "let out_diff = v(outp) - v(outn)",
            f"meas tran out_area integ out_diff from={window:.6g} to={stop:.6g}",
            f"let out_final = out_area/{stop - window:.6g}",
            *report("demodulator_gain", f"out_final/{amplitude_v:.6g}"),
            "let out_knee = out_final*(1 - exp(-1))",
            f"meas tran t_knee when out_diff=out_knee rise=1 td={DEMODULATOR_START_S:.6g}",
            *report("demodulator_tau_us", f"1e6*(t_knee - {DEMODULATOR_START_S:.6g})")]
    return text(lines + control(body))


# COMPARATOR TRIP
# Each comparator has its own input pair, ramped 4 mV across its threshold
# in 500 us through the demodulator's 2 MOhm a side and 30 pF. The trip is
# the input 10 ns before the strobe edge that first sets OUT, because the
# latch kicks its inputs while it decides.
TRIP_STROBE_S = 2e-6


def ramp_inputs(name, threshold):
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        start = f"{{vdd/2 + {sign}*({threshold}/2 - 2m)}}"
        end = f"{{vdd/2 + {sign}*({threshold}/2 + 2m)}}"
        lines += [f"V{name}_{side} {name}_{side}_src 0 pwl(0 {start} 20u {start} 520u {end})",
                  f"R{name}_{side} {name}_{side}_src {name}_{side} 2meg",
                  f"C{name}_{side} {name}_{side} 0 2.04p"]
    lines.append(f"C{name}_diff {name}_p {name}_n 30p")
    return lines


def trip_measure(name, out, threshold):
    edge = TRIP_STROBE_S * 1e6
    return [f"let {name}_diff = v({name}_p) - v({name}_n)",
            f"meas tran {name}_start find v({out}) at=9u",
            f"meas tran {name}_rise when v({out})=half rise=1 td=9u",
            f"if {name}_start < 0.2*supply_v",
            f"  let {name}_edge = 1u + {edge:g}u*floor(({name}_rise - 1u)/{edge:g}u) - 10n",
            f"  meas tran {name}_trip find {name}_diff at={name}_edge",
            *["  " + line for line in report(f"trip_{name}_offset_mv",
                                               f"1000*({name}_trip - {threshold})")],
            "else",
            f'  echo "error: the {name} comparator did not start low"',
            "end"]


def comparator_trip_deck(setup):
    lines = opening("comparator trip points", setup)
    lines += [f".param vl={{{VL_SHARE:g}*vdd}} vh={{{VH_SHARE:g}*vdd}}", *supply(),
              "Xbias vdd 0 iref vdd vdd vdd ib_high ib_low 0 bias",
              "Xref vdd 0 vmid vhp vhn vlp vln references",
              "Cvmid vmid 0 0.5p"]
    lines += ramp_inputs("vl", "vl") + ramp_inputs("vh", "vh")
    lines += driven("stb", f"pulse(0 {{vdd}} 1u 2n 2n 1u {TRIP_STROBE_S * 1e6:g}u)")
    lines += ["Xlow vdd 0 ib_low vl_p vl_n vlp vln stb out_low comparator",
              "Xhigh vdd 0 ib_high vh_p vh_n vhp vhn stb out_high comparator",
              "Cout_low out_low 0 10f",
              "Cout_high out_high 0 10f"]
    body = ["save vl_p vl_n vh_p vh_n out_low out_high vdd",
            "tran 10n 530u 0 250n",
            "let supply_v = v(vdd)[0]",
            "let half = supply_v/2",
            f"let vl = {VL_SHARE:g}*supply_v",
            f"let vh = {VH_SHARE:g}*supply_v",
            *trip_measure("vl", "out_low", "vl"),
            *trip_measure("vh", "out_high", "vh")]
    return text(lines + control(body))


# COMPARATOR NOISE
# The preamplifier's output noise integrated through its own pole, referred
# to the input by its low-frequency gain. It is an estimate, because ngspice
# has no periodic noise analysis. The string's Thevenin resistance at the
# taps and the demodulator's resistors keep their noise, because the channel
# decides with them.
def noise_copy(name, threshold, tap_ohm):
    return [f"Vref_{name}_p ref_{name}_p_src 0 {{vdd/2 + {threshold}/2}}",
            f"Vref_{name}_n ref_{name}_n_src 0 {{vdd/2 - {threshold}/2}}",
            f"Rref_{name}_p ref_{name}_p_src ref_{name}_p {tap_ohm}",
            f"Rref_{name}_n ref_{name}_n_src ref_{name}_n {tap_ohm}",
            f"Cref_{name}_p ref_{name}_p 0 10f",
            f"Cref_{name}_n ref_{name}_n 0 10f",
            f"Vsig_{name} sig_{name}_p_src 0 dc {{vdd/2 + {threshold}/2}} ac 1",
            f"Vsig_{name}_n sig_{name}_n_src 0 {{vdd/2 - {threshold}/2}}",
            f"Rsig_{name}_p sig_{name}_p_src sig_{name}_p 2meg",
            f"Rsig_{name}_n sig_{name}_n_src sig_{name}_n 2meg",
            f"Csig_{name} sig_{name}_p sig_{name}_n 30p",
            f"Csig_{name}_p sig_{name}_p 0 2.04p",
            f"Csig_{name}_n sig_{name}_n 0 2.04p",
            f"Iref_{name} vdd iref_{name} 10u",
            f"Xbias_{name} vdd 0 iref_{name} vdd vdd vdd ib_{name} 0 0 bias",
            f"X{name} vdd 0 ib_{name} sig_{name}_p sig_{name}_n ref_{name}_p ref_{name}_n stb out_{name} comparator",
            f"Cout_{name} out_{name} 0 10f"]


def noise_measure(name, first_plot):
    gain_plot = f"noise{first_plot}"
    return [f"noise v(x{name}.pre_p, x{name}.pre_n) Vsig_{name} dec 20 1 1g",
            f"setplot {gain_plot}",
            "let gain_low = onoise_spectrum[0]/inoise_spectrum[0]",
            f"setplot noise{first_plot + 1}",
            *report(f"noise_{name}_mv_rms", f"1000*onoise_total/{gain_plot}.gain_low")]


def comparator_noise_deck(setup):
    lines = opening("comparator noise at VL and VH", setup)
    lines += [".param vl={0.05*vdd} vh={0.2*vdd}", *supply(reference=False), "Vstb stb 0 0"]
    lines += noise_copy("vl", "vl", "180k") + noise_copy("vh", "vh", "173k")
    body = noise_measure("vl", 1) + noise_measure("vh", 3)
    return text(lines + control(body))


# WHOLE CHANNEL IN ONE STATE
# The logic pins are held by sources, so no search runs, and the supply
# rises from zero as at power-up. The readout is the mean of OUTP - OUTN
# over the last four whole cycles, against an ideal demodulation of a
# second copy of the skin model driven with 1 uA from PH.
def channel_deck(setup, load_ohm, mode, code, step):
    stop = CHANNEL_CYCLES * CHOP_PERIOD_S
    window = stop - WINDOW_CYCLES * CHOP_PERIOD_S
    span = stop - window
    nominal = nominal_current_a(mode, code) * 10 ** (0.4 * step)
    lines = opening(f"channel held at {load_ohm:g} Ohm, {MODES[mode]} mode, CODE {code}, step {step}",
                    setup, parents=("pga", "pga_string", "channel"))
    lines += [f".param rload={load_ohm:g}", *supply(ramp=True), ".option klu"]
    lines += driven("mode", "{vdd}" if mode else "0")
    lines += driven("ph", phase_source()) + driven("stb", strobe_source()) + driven("byp", "0")
    lines += [line for bit in range(3)
              for line in driven(f"c{bit}", "{vdd}" if (code >> bit) & 1 else "0")]
    lines += gain_pins(step)
    lines += channel_instance()
    lines += skin("skin", "elp", "eln", "rload")
    lines += ["Bcopy copy_b copy_a I = 1u*tanh(20*(v(ph) - {vdd/2}))",
              *skin("copy", "copy_a", "copy_b", "rload"),
              "Rcopy_a copy_a 0 1g",
              "Rcopy_b copy_b 0 1g"]
    body = ["save outp outn ph copy_a copy_b vdd",
            "option reltol=1e-3",
            f"tran 0.5u {stop:.6g} 0 10u",
            "let phase_sign = 2*(v(ph) gt vecmax(v(vdd))/2) - 1",
            "let out_diff = v(outp) - v(outn)",
            "let copy_demod = (v(copy_a) - v(copy_b))*phase_sign",
            f"meas tran out_area integ out_diff from={window:.6g} to={stop:.6g}",
            f"meas tran copy_area integ copy_demod from={window:.6g} to={stop:.6g}",
            *report("channel_out_v", f"out_area/{span:.6g}"),
            *report("channel_reference_ohm", f"copy_area/{span:.6g}/1u"),
            *report("channel_readout_error_pct",
                    f"100*(channel_out_v/{nominal:.9g}/channel_reference_ohm - 1)")]
    return text(lines + control(body))


def expected_figures():
    names = [f"pga_{kind}_{step}{unit}" for step in GAIN_STEPS
             for kind, unit in (("gain", ""), ("delay", "_us"))]
    names += [f"current_{MODES[mode]}_{code}_{place}_ua" for mode, code, place, _ in injector_points()]
    names += ["demodulator_gain", "demodulator_tau_us",
              "trip_vl_offset_mv", "trip_vh_offset_mv", "noise_vl_mv_rms", "noise_vh_mv_rms",
              "channel_out_v", "channel_reference_ohm", "channel_readout_error_pct"]
    return names


def compliance_load_ohm(mode, code):
    return COMPLIANCE_V / nominal_current_a(mode, code)
