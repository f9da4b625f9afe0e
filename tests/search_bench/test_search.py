import json
import math
import os
import random
import tomllib
from collections import namedtuple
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
Outcome = namedtuple("Outcome", "final settle_cycles overlaps changes")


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


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.channel = model.Channel(model.nominal_params())
        self.params = self.channel.params
        self.rng = random.Random(CASES["seed"])
        self.mode = 0
        self.load = SHORT
        self.glitches = False

        # ANALOG STATE
        self.drive = (1, 0, 0)      # byp, code, gain as the channel last saw them
        self.start_v = 0.0
        self.start_ns = 0
        self.target_v = 0.0

        # OBSERVED STATE
        self.state = None
        self.changes = []
        self.overlaps = []
        self.last_stb = 0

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
        bypassed, code, gain = self.drive
        self.target_v = 0.0 if bypassed else self.level(self.mode, self.load, code, gain)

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

            drive = (read(dut.byp), read(dut.code), read(dut.gain))
            if drive != self.drive:
                self.drive = drive
                self.retarget()

            state = State(read(dut.code), read(dut.gain), read(dut.lock), read(dut.over), read(dut.under))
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
        self.drive = (1, 0, 0)
        self.retarget()

    async def reset(self, mode, load, offset_ns=7_300):
        await self.off_edge(offset_ns)
        self.assert_reset()

        await Timer(RESET_NS, unit="ns")
        self.dut.mode.value = mode
        self.mode = mode
        self.load = load
        await self.off_edge(offset_ns)
        self.dut.rstn.value = 1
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
        return Outcome(self.state, last_ns / CYCLE_NS, overlaps, changes)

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

    async def search(self, case, mode, load):
        start_ns = await self.reset(mode, load)
        outcome = await self.observe(start_ns)
        self.judge(case, mode, load, outcome, self.predicted(mode, load), "the model's search from reset")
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
                   ("byp", "ph", "stb", "code", "gsel", "gain", "lock", "over", "under")}
        expected = {"byp": 1, "ph": 0, "stb": 0, "code": 0, "gsel": 1, "gain": 0, "lock": 0, "over": 0, "under": 0}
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
