import json
import math
import os
import random
import tomllib
from collections import namedtuple
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import model

CASES = tomllib.loads((Path(__file__).resolve().parents[1] / "cases" / "search_bench.toml").read_text())

# TIMING
# Bench times are whole nanoseconds, so no timer is rounded.
CLOCK_NS = 50_000
CYCLE_NS = round(1e9 * model.CHOP_PERIOD_S)
DWELL_NS = 4 * CYCLE_NS
RESET_NS = 130_000
SETTLE_LIMIT_CYCLES = 48
OBSERVE_CYCLES = 56

# The comparator's latch output follows the STB rising edge by LATCH_NS. A
# glitch inverts hi and lo_ok over each window, counted from the same edge,
# and both windows end before the next sampling clock edge.
LATCH_NS = 1_700
GLITCH_WINDOWS_NS = ((13_100, 31_900), (61_300, 88_700))

# SEARCH ORDER
# A search from reset climbs the gain at CODE 0, then CODE at 32 dB.
MAX_GAIN = 4
MAX_CODE = 7
LADDER = [(0, gain) for gain in range(MAX_GAIN + 1)] + [(code, MAX_GAIN) for code in range(1, MAX_CODE + 1)]

OPEN = math.inf
SHORT = 0.0

State = namedtuple("State", "code gain lock over under")
Outcome = namedtuple("Outcome", "final settle_cycles overlaps changes mode_edges")


# TALLY
class Tally:
    def __init__(self):
        self.tests = []
        self.cases = []
        self.checks = 0
        self.failures = []

    def save(self):
        path = os.environ.get("SEARCH_BENCH_RECORD")
        if path:
            Path(path).write_text(json.dumps(vars(self), indent=1))


TALLY = Tally()
REFERENCES = {}             # final state of a search from reset, by (mode, load)


def now_ns():
    return get_sim_time(unit="ns")


def read(signal):
    try:
        return int(signal.value)
    except ValueError:
        return -1


def load_value(entry):
    return {"open": OPEN, "short": SHORT}.get(entry, entry)


def load_text(load):
    if load == OPEN:
        return "open electrodes"
    if load == SHORT:
        return "shorted electrodes"
    if load >= 1000:
        return f"{load / 1000:.4g} kOhm"
    return f"{load:.4g} Ohm"


def describe(state):
    if state is None:
        return "no state inside the window"
    flags = [name.upper() for name in ("lock", "over", "under") if getattr(state, name) == 1]
    return f"CODE {state.code} at {8 * state.gain} dB" + "".join(f" {flag}" for flag in flags)


def drawn_load(rng, low, high):
    value = math.exp(rng.uniform(math.log(low), math.log(high)))
    return round(value, 3 - int(math.floor(math.log10(value))))


def lock_edges(outcome):
    """Rises and falls of LOCK over an outcome that starts with LOCK low."""
    rises = falls = 0
    last = 0
    for _, state in outcome.changes:
        rises += last == 0 and state.lock == 1
        falls += last == 1 and state.lock == 0
        last = state.lock
    return rises, falls


def corner_params(corner):
    return replace(model.nominal_params(corner["vdd"]), corner=corner["name"],
                   demodulator_tau_us=corner["tau_us"])


class Bench:
    def __init__(self, dut, params=None):
        self.dut = dut
        self.use(params or model.nominal_params())
        self.rng = random.Random(CASES["seed"])
        self.mode = 0
        self.load = SHORT
        self.glitches = False

        # ANALOG STATE
        self.drive = (1, 0, 0, 0)   # byp, dac_mode, code, gain as the channel last saw them
        self.start_v = 0.0
        self.start_ns = 0
        self.target_v = 0.0

        # OBSERVED STATE
        self.state = None
        self.changes = []
        self.overlaps = []
        self.mode_edges = []        # (time, LOCK before, LOCK after) of each dac_mode change
        self.last_stb = 0
        self.last_dac_mode = 0

    async def start(self):
        dut = self.dut
        dut.rstn.value = 0
        dut.mode.value = 0
        dut.hi.value = 0
        dut.lo_ok.value = 0
        Clock(dut.clk, CLOCK_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self.watch())
        await Timer(RESET_NS, unit="ns")

    # CHANNEL MODEL
    def use(self, params):
        self.channel = model.Channel(params)
        self.params = params

    def level(self, mode, load, code, gain):
        if load == OPEN:
            return self.params.vdd_v
        return self.channel.output_v(load, mode, code, gain)

    def output_v(self, time_ns):
        return self.channel.settle(self.start_v, self.target_v, 1e-9 * (time_ns - self.start_ns))

    def retarget(self):
        time_ns = now_ns()
        self.start_v = self.output_v(time_ns)
        self.start_ns = time_ns
        bypassed, dac_mode, code, gain = self.drive
        self.target_v = 0.0 if bypassed else self.level(dac_mode, self.load, code, gain)

    def inside(self, mode, load, code, gain):
        hi, lo_ok = self.channel.decide(self.level(mode, load, code, gain))
        return lo_ok and not hi

    def predicted(self, mode, load):
        for code, gain in LADDER:
            hi, lo_ok = self.channel.decide(self.level(mode, load, code, gain))
            if lo_ok and not hi:
                return State(code, gain, 1, 0, 0)
            if lo_ok:
                return State(0, 0, 0, 1, 0) if (code, gain) == (0, 0) else None
        return State(MAX_CODE, MAX_GAIN, 0, 0, 1)

    # MONITOR AND COMPARATOR
    async def watch(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            time_ns = now_ns()

            # The current DAC takes its mode from the logic, never from the pin.
            dac_mode = read(dut.dac_mode)
            drive = (read(dut.byp), dac_mode, read(dut.code), read(dut.gain))
            if drive != self.drive:
                self.drive = drive
                self.retarget()

            state = State(read(dut.code), read(dut.gain), read(dut.lock), read(dut.over), read(dut.under))
            if dac_mode != self.last_dac_mode:
                self.mode_edges.append((time_ns, self.state.lock if self.state else 0, state.lock))
            self.last_dac_mode = dac_mode
            if state != self.state:
                self.state = state
                self.changes.append((time_ns, state))
            if state.lock == 1 and (state.over == 1 or state.under == 1):
                self.overlaps.append(time_ns)

            # The decision is taken from the output at the STB rising edge.
            stb = read(dut.stb)
            if stb == 1 and self.last_stb != 1:
                decision = self.channel.decide(self.output_v(time_ns), self.rng)
                cocotb.start_soon(self.comparator(decision))
            self.last_stb = stb

    async def comparator(self, decision):
        hi, lo_ok = decision
        await Timer(LATCH_NS, unit="ns")
        self.dut.hi.value = int(hi)
        self.dut.lo_ok.value = int(lo_ok)
        if not self.glitches:
            return

        elapsed = LATCH_NS
        for begin, end in GLITCH_WINDOWS_NS:
            await Timer(begin - elapsed, unit="ns")
            self.dut.hi.value = int(not hi)
            self.dut.lo_ok.value = int(not lo_ok)
            await Timer(end - begin, unit="ns")
            self.dut.hi.value = int(hi)
            self.dut.lo_ok.value = int(lo_ok)
            elapsed = end

    # STIMULUS
    async def off_edge(self, offset_ns):
        await FallingEdge(self.dut.clk)
        await Timer(offset_ns, unit="ns")

    def assert_reset(self):
        self.dut.rstn.value = 0
        self.drive = (1, 0, 0, 0)
        self.retarget()

    async def reset(self, mode, load, offset_ns=7_300, start_v=None):
        await self.off_edge(offset_ns)
        self.assert_reset()

        await Timer(RESET_NS, unit="ns")
        self.dut.mode.value = mode
        self.mode = mode
        self.load = load
        await self.off_edge(offset_ns)
        self.dut.rstn.value = 1

        # A filter left at start_v by the power-up state falls from it freely.
        if start_v is not None:
            self.start_v = start_v
            self.start_ns = now_ns()
        return now_ns()

    async def change_load(self, load, offset_ns=19_300):
        await self.off_edge(offset_ns)
        self.load = load
        self.retarget()
        return now_ns()

    async def change_mode(self, mode, offset_ns=11_900):
        await self.off_edge(offset_ns)
        self.dut.mode.value = mode
        self.mode = mode
        self.retarget()
        return now_ns()

    async def wait_until(self, time_ns):
        if time_ns > now_ns():
            await Timer(time_ns - now_ns(), unit="ns")

    async def wait_for_lock(self, limit_cycles=OBSERVE_CYCLES):
        deadline = now_ns() + limit_cycles * CYCLE_NS
        while now_ns() < deadline and not (self.state and self.state.lock == 1):
            await Timer(CLOCK_NS, unit="ns")
        await Timer(2 * DWELL_NS, unit="ns")

    async def observe(self, start_ns, cycles=OBSERVE_CYCLES):
        await self.wait_until(start_ns + cycles * CYCLE_NS)
        changes = [(time_ns - start_ns, state) for time_ns, state in self.changes if time_ns >= start_ns]
        last_ns = changes[-1][0] if changes else 0
        overlaps = [time_ns for time_ns in self.overlaps if time_ns >= start_ns]
        mode_edges = [(time_ns - start_ns, before, after) for time_ns, before, after in self.mode_edges
                      if time_ns >= start_ns]
        return Outcome(self.state, last_ns / CYCLE_NS, overlaps, changes, mode_edges)

    # CHECKS
    def check(self, case, passed, message):
        TALLY.checks += 1
        if not passed:
            TALLY.failures.append(f"{case}: {message}")
            self.dut._log.error("FAIL %s: %s", case, message)

    def judge(self, case, mode, load, outcome, reference, reference_text):
        final = outcome.final
        TALLY.cases.append(f"{case}: {describe(final)} after {outcome.settle_cycles:.2f} cycles")
        self.check(case, not outcome.overlaps,
                   f"LOCK set together with OVER or UNDER at {len(outcome.overlaps)} clock edges")
        under_lock = [time_ns for time_ns, _, after in outcome.mode_edges if after == 1]
        self.check(case, not under_lock,
                   f"DAC mode changed while LOCK stayed high at {len(under_lock)} clock edges")

        if load == OPEN:
            self.check(case, final == State(0, 0, 0, 1, 0), f"ends at {describe(final)}, not OVER at CODE 0 and 0 dB")
            self.check(case, not any(state.lock == 1 for _, state in outcome.changes), "LOCK set by open electrodes")
            return
        if load == SHORT:
            self.check(case, final == State(MAX_CODE, MAX_GAIN, 0, 0, 1),
                       f"ends at {describe(final)}, not UNDER at CODE 7 and 32 dB")
            self.check(case, not any(state.lock == 1 for _, state in outcome.changes), "LOCK set by shorted electrodes")
            return

        settled = final.lock == 1 and outcome.settle_cycles <= SETTLE_LIMIT_CYCLES
        self.check(case, settled,
                   f"ends at {describe(final)} after {outcome.settle_cycles:.2f} cycles, "
                   f"not LOCK within {SETTLE_LIMIT_CYCLES}")

        lowest = min((code for code, gain in LADDER if self.inside(mode, load, code, gain)), default=None)
        least = (final.lock == 1 and final.code == lowest
                 and (final.code == 0 or final.gain == MAX_GAIN)
                 and self.inside(mode, load, final.code, final.gain))
        self.check(case, least, f"ends at {describe(final)}, not the least current inside the window "
                                f"(CODE {lowest}, at 32 dB above CODE 0)")

        self.check(case, final == reference,
                   f"ends at {describe(final)}, {reference_text} ends at {describe(reference)}")

    async def search(self, case, mode, load, start_v=None):
        start_ns = await self.reset(mode, load, start_v=start_v)
        outcome = await self.observe(start_ns)
        self.judge(case, mode, load, outcome, self.predicted(mode, load), "the model's search from reset")

        # A steady load never drops LOCK once it has risen.
        rises, falls = lock_edges(outcome)
        self.check(case, rises <= 1 and falls == 0, f"LOCK rose {rises} times and fell {falls} times")
        if load not in (OPEN, SHORT) and not self.glitches:
            REFERENCES.setdefault((mode, load), outcome.final)
        return outcome

    async def reference(self, mode, load):
        if load in (OPEN, SHORT):
            return None
        if (mode, load) not in REFERENCES:
            await self.search(f"{model.MODES[mode]} {load_text(load)} from reset", mode, load)
        return REFERENCES[(mode, load)]

    def finish(self, name):
        TALLY.tests.append(name)
        TALLY.save()


def mode_index(name):
    return model.MODES.index(name)


# TESTS
@cocotb.test(timeout_time=2_000, timeout_unit="ms")
async def specification_loads(dut):
    bench = Bench(dut)
    await bench.start()
    for name in model.MODES:
        for load in CASES["specification"][name]:
            await bench.search(f"{name} {load_text(load)} from reset", mode_index(name), load)
    bench.finish("specification_loads")


@cocotb.test(timeout_time=2_000, timeout_unit="ms")
async def drawn_loads(dut):
    bench = Bench(dut)
    await bench.start()
    rng = random.Random(CASES["seed"])
    for name in model.MODES:
        low, high = CASES["drawn"][name]
        for _ in range(CASES["drawn"]["per_mode"]):
            load = drawn_load(rng, low, high)
            await bench.search(f"{name} {load_text(load)} drawn, from reset", mode_index(name), load)
    bench.finish("drawn_loads")


async def step_sequence(bench, name, loads):
    mode = mode_index(name)
    references = [await bench.reference(mode, load) for load in loads]

    label = f"{name} step " + " to ".join(load_text(load) for load in loads)
    await bench.search(f"{label}, {load_text(loads[0])} from reset", mode, loads[0])
    for load, reference in zip(loads[1:], references[1:]):
        await bench.wait_for_lock()
        start_ns = await bench.change_load(load)
        outcome = await bench.observe(start_ns)
        bench.judge(f"{label}, after the step to {load_text(load)}", mode, load, outcome,
                    reference, "a search from reset")


@cocotb.test(timeout_time=4_000, timeout_unit="ms")
async def load_steps(dut):
    bench = Bench(dut)
    await bench.start()
    for entry in CASES["step"]:
        await step_sequence(bench, entry["mode"], [load_value(load) for load in entry["loads"]])

    rng = random.Random(CASES["seed"] + 1)
    low_factor, high_factor = CASES["drawn_step"]["factor"]
    for name in model.MODES:
        low, high = CASES["drawn"][name]
        for _ in range(CASES["drawn_step"]["per_mode"]):
            base = drawn_load(rng, low, high / low_factor)
            stepped = min(high, drawn_load(rng, base * low_factor, base * high_factor))
            await step_sequence(bench, name, [base, stepped, base])
    bench.finish("load_steps")


@cocotb.test(timeout_time=2_000, timeout_unit="ms")
async def open_and_shorted_electrodes(dut):
    bench = Bench(dut)
    await bench.start()
    for name in CASES["electrodes"]["modes"]:
        for load in (OPEN, SHORT):
            await bench.search(f"{name} {load_text(load)} from reset", mode_index(name), load)
    bench.finish("open_and_shorted_electrodes")


@cocotb.test(timeout_time=2_000, timeout_unit="ms")
async def mode_changes(dut):
    bench = Bench(dut)
    await bench.start()
    for entry in CASES["mode_change"]:
        mode = mode_index(entry["mode"])
        other = 1 - mode
        load = entry["load"]
        reference = await bench.reference(other, load)

        start_ns = await bench.reset(mode, load)
        if entry.get("locked"):
            await bench.wait_for_lock()
            label = f"{entry['mode']} {load_text(load)} locked, changed to {model.MODES[other]} mode"
        else:
            await bench.wait_until(start_ns + round(entry["after_cycles"] * CYCLE_NS))
            label = (f"{entry['mode']} {load_text(load)} changed to {model.MODES[other]} mode "
                     f"{entry['after_cycles']} cycles after reset")
        change_ns = await bench.change_mode(other)
        outcome = await bench.observe(change_ns)
        bench.judge(label, other, load, outcome, reference, "a search from reset")

        # The DAC takes the new mode on the restart edge, where LOCK is
        # already low, and the first decision comes a whole dwell later.
        edges = outcome.mode_edges
        bench.check(label, len(edges) == 1, f"DAC mode changed {len(edges)} times, not once")
        if edges:
            edge_ns, before, after = edges[0]
            bench.check(label, after == 0, "LOCK high on the edge that changes the DAC mode")
            if entry.get("locked"):
                bench.check(label, before == 1, "LOCK fell before the edge that changes the DAC mode")
            first_ns = next((time_ns for time_ns, _ in outcome.changes if time_ns > edge_ns), None)
            bench.check(label, first_ns is not None and first_ns - edge_ns >= 2 * DWELL_NS,
                        "search left CODE 0 and 0 dB within eight cycles of the DAC mode change")
    bench.finish("mode_changes")


@cocotb.test(timeout_time=2_000, timeout_unit="ms")
async def reset_mid_search(dut):
    bench = Bench(dut)
    await bench.start()
    for entry in CASES["reset"]:
        mode = mode_index(entry["mode"])
        load = entry["load"]
        reference = await bench.reference(mode, load)
        label = f"{entry['mode']} {load_text(load)} reset {entry['after_cycles']} cycles into the search"

        start_ns = await bench.reset(mode, load)
        await bench.wait_until(start_ns + round(entry["after_cycles"] * CYCLE_NS))
        bench.assert_reset()
        await Timer(1_000, unit="ns")
        outputs = {name: read(getattr(dut, name)) for name in
                   ("byp", "ph", "stb", "code", "gsel", "gain", "lock", "over", "under", "dac_mode")}
        expected = {"byp": 1, "ph": 0, "stb": 0, "code": 0, "gsel": 1, "gain": 0, "lock": 0, "over": 0, "under": 0,
                    "dac_mode": 0}
        bench.check(label, outputs == expected,
                    "outputs 1 us after reset is asserted are "
                    + ", ".join(f"{name} {value}" for name, value in outputs.items()))

        start_ns = await bench.reset(mode, load, offset_ns=31_700)
        outcome = await bench.observe(start_ns)
        bench.judge(f"{label}, after release", mode, load, outcome, reference, "a search from reset")
    bench.finish("reset_mid_search")


@cocotb.test(timeout_time=2_000, timeout_unit="ms")
async def strobe_sampling(dut):
    bench = Bench(dut)
    await bench.start()
    for name in model.MODES:
        mode = mode_index(name)
        for load in CASES["sampling"][name]:
            bench.glitches = False
            clean = await bench.search(f"{name} {load_text(load)} from reset", mode, load)
            bench.glitches = True
            label = f"{name} {load_text(load)} with hi and lo_ok glitches away from the strobes"
            glitched = await bench.search(label, mode, load)
            bench.check(label, glitched.changes == clean.changes,
                        f"state sequence differs from the clean search ({len(glitched.changes)} "
                        f"against {len(clean.changes)} changes, ends at {describe(glitched.final)})")
    bench.glitches = False
    bench.finish("strobe_sampling")


# RESTARTS FROM A FULL-SCALE FILTER
def window_load(bench, mode, state, share_v):
    """Load whose settled reading at state is share_v volts."""
    code, gain = state
    return share_v / bench.channel.output_v(1.0, mode, code, gain)


async def over_from_reset(bench, case, mode, load, start_v):
    start_ns = await bench.reset(mode, load, start_v=start_v)
    outcome = await bench.observe(start_ns)
    TALLY.cases.append(f"{case}: {describe(outcome.final)}")
    bench.check(case, outcome.final == State(0, 0, 0, 1, 0),
                f"ends at {describe(outcome.final)}, not OVER at CODE 0 and 0 dB")
    bench.check(case, not any(state.lock == 1 for _, state in outcome.changes), "LOCK set above VH")


@cocotb.test(timeout_time=4_000, timeout_unit="ms")
async def restarts_at_corners(dut):
    bench = Bench(dut)
    await bench.start()
    restart = CASES["restart"]
    margin = restart["margin"]
    for corner in CASES["corner"]:
        params = corner_params(corner)
        bench.use(params)
        for name in model.MODES:
            mode = mode_index(name)
            for start_share in restart["start_shares"]:
                start_v = start_share * params.vdd_v
                label = f"{corner['name']}, {name}, filter at {start_v:+.2f} V on release"
                for code, gain in restart["states"]:
                    state_text = f"CODE {code} and {8 * gain} dB"
                    position = LADDER.index((code, gain))

                    below = window_load(bench, mode, (code, gain), (1 - margin) * params.vl_v)
                    case = f"{label}, {load_text(below)} reads {100 * margin:g} % below VL at {state_text}"
                    outcome = await bench.search(case, mode, below, start_v)
                    final = (outcome.final.code, outcome.final.gain)
                    bench.check(case, final == LADDER[position + 1], f"ends at {describe(outcome.final)}, "
                                f"not one step past {state_text}")

                    above = window_load(bench, mode, (code, gain), (1 + margin) * params.vl_v)
                    case = f"{label}, {load_text(above)} reads {100 * margin:g} % above VL at {state_text}"
                    outcome = await bench.search(case, mode, above, start_v)
                    final = (outcome.final.code, outcome.final.gain)
                    bench.check(case, final == (code, gain), f"ends at {describe(outcome.final)}, "
                                f"not held at {state_text}")

                over = window_load(bench, mode, (0, 0), (1 + margin) * params.vh_v)
                case = f"{label}, {load_text(over)} reads {100 * margin:g} % above VH at CODE 0 and 0 dB"
                await over_from_reset(bench, case, mode, over, start_v)
    bench.finish("restarts_at_corners")


# HOLDS AT STEADY LOADS
def held_states(bench, mode, low, high):
    """Every state of the search order between those of the range ends."""
    ends = [bench.predicted(mode, load) for load in (high, low)]
    first, last = (LADDER.index((state.code, state.gain)) for state in ends)
    return LADDER[first:last + 1]


@cocotb.test(timeout_time=4_000, timeout_unit="ms")
async def steady_holds(dut):
    bench = Bench(dut)
    await bench.start()
    hold = CASES["hold"]
    params = bench.params
    middle_v = math.sqrt(params.vl_v * params.vh_v)
    for name in model.MODES:
        mode = mode_index(name)
        low, high = CASES["drawn"][name]
        loads = [(load, None) for load in (low, high)]
        loads += [(window_load(bench, mode, state, middle_v), state)
                  for state in held_states(bench, mode, low, high)]

        for load, state in loads:
            where = "range end" if state is None else f"middle of the window at {describe(State(*state, 0, 0, 0))}"
            case = f"{name} {load_text(load)} ({where}) held {hold['dwells']} dwells"
            start_ns = await bench.reset(mode, load)
            await bench.wait_for_lock()
            locked = bench.state
            await bench.wait_until(now_ns() + hold["dwells"] * DWELL_NS)

            # The load then drifts up to just below VH at the held state.
            drift = window_load(bench, mode, (locked.code, locked.gain), (1 - hold["drift_margin"]) * params.vh_v)
            await bench.change_load(drift)
            await bench.wait_until(now_ns() + hold["drift_dwells"] * DWELL_NS)

            outcome = await bench.observe(start_ns, cycles=0)
            rises, falls = lock_edges(outcome)
            TALLY.cases.append(f"{case}: {describe(locked)}, then {describe(outcome.final)} after the drift, "
                               f"{falls} LOCK falls")
            bench.check(case, locked.lock == 1, f"not locked before the hold, at {describe(locked)}")
            bench.check(case, falls == 0 and rises == 1, f"LOCK rose {rises} times and fell {falls} times")
            bench.check(case, outcome.final == locked,
                        f"ends at {describe(outcome.final)} after the drift, not held at {describe(locked)}")
    bench.finish("steady_holds")


# DWELLS OUTSIDE THE WINDOW WHILE LOCKED
# The load leaves the window for whole dwells, counted from the dwell ends
# that follow the LOCK rise, and comes back.
async def excursion(bench, case, load, away, dwells):
    lock_ns = max(time_ns for time_ns, state in bench.changes if state.lock == 1)
    begin_ns = lock_ns + math.ceil((now_ns() - lock_ns) / DWELL_NS + 0.5) * DWELL_NS
    locked = bench.state
    await bench.wait_until(begin_ns + 10_000)
    bench.load = away
    bench.retarget()
    await bench.wait_until(begin_ns + dwells * DWELL_NS + 10_000)
    bench.load = load
    bench.retarget()
    await bench.wait_until(begin_ns + (dwells + 3) * DWELL_NS)

    outcome = await bench.observe(begin_ns, cycles=0)
    falls = []
    last = locked.lock
    for time_ns, state in outcome.changes:
        if last == 1 and state.lock == 0:
            falls.append(time_ns)
        last = state.lock
    TALLY.cases.append(f"{case}: {describe(locked)}, LOCK fell at "
                       + (", ".join(f"{time_ns / DWELL_NS:.2f}" for time_ns in falls) or "no dwell end"))
    return locked, outcome, falls


@cocotb.test(timeout_time=2_000, timeout_unit="ms")
async def single_dwells_outside(dut):
    bench = Bench(dut)
    await bench.start()
    params = bench.params
    excursion_cases = CASES["excursion"]
    for name in model.MODES:
        mode = mode_index(name)
        for load in excursion_cases[name]:
            for side, share_v in (("below VL", excursion_cases["below"] * params.vl_v),
                                  ("above VH", excursion_cases["above"] * params.vh_v)):
                await bench.reset(mode, load)
                await bench.wait_for_lock()
                away = window_load(bench, mode, (bench.state.code, bench.state.gain), share_v)

                case = f"{name} {load_text(load)} locked, one dwell {side}"
                locked, outcome, falls = await excursion(bench, case, load, away, 1)
                bench.check(case, locked.lock == 1, f"not locked before the dwell, at {describe(locked)}")
                bench.check(case, not falls and outcome.final == locked,
                            f"LOCK fell {len(falls)} times, ends at {describe(outcome.final)}")

                case = f"{name} {load_text(load)} locked, two dwells {side}"
                locked, outcome, falls = await excursion(bench, case, load, away, 2)
                bench.check(case, bool(falls) and falls[0] == 2 * DWELL_NS,
                            "LOCK did not fall on the second dwell end outside the window")
    bench.finish("single_dwells_outside")
