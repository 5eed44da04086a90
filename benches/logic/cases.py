import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lacos.plant import Blend, Oscillator, Plant, capture_errors, largest_gap  # noqa: E402

CASES = ROOT / "tests" / "cases"
RESULTS = Path(os.environ.get("LACOS_RESULTS", "logic_results.json"))
TABLES = {"tt": "oscillator_tt_27.csv", "slow": "oscillator_slow_125.csv", "fast": "oscillator_fast_-40.csv",
          "slow_cold": "oscillator_slow_-40.csv"}
TARGETS = [15.5e9 + 0.05e9 * index for index in range(11)]
RATIO = 32
LOCK_LOW, LOCK_HIGH = 0.50, 0.70
OUTPUTS = ("band", "preset", "pump_en", "mon_code", "lock", "prdata", "pready")
LIMIT_CYCLES = 12000  # clk_ref4 cycles from reset to lock or cal_fail
FALSE_RATE = 2.5  # clk_ref4 running on from a receiver that rests at mid-supply
FALSE_LIMIT_CYCLES = 16  # fb4 cycles from the stop to no_ref and the pump disabled
STRAY_RATE = 1 / 40  # a stopped divide-by-4 that loses its state now and then by leakage
STATUS, MONITOR, CTRL = 0x4, 0x8, 0x0
INPUTS = {"psel": 0, "penable": 0, "pwrite": 0, "paddr": 0, "pwdata": 0}

# Timing of the sequence from the package, for the bench's limits
PACKAGE = {}
for line in (ROOT / "rtl" / "lacos_pkg.sv").read_text().splitlines():
    words = line.replace(";", "").split()
    if words[:2] == ["localparam", "int"] and words[3] == "=" and words[4].isdigit():
        PACKAGE[words[2]] = int(words[4])


# RESULTS
def record(group, case, failures, **figures):
    """One case's line for the bench: the failed checks and its figures."""
    found = json.loads(RESULTS.read_text()) if RESULTS.exists() else []
    found.append({"case": case, "group": group, "failures": len(failures), "notes": failures, **figures})
    RESULTS.write_text(json.dumps(found, indent=1))


def table(name):
    return Oscillator.read(CASES / TABLES[name])


# HARNESS
SIGNALS = {"clk_ref4": 0, "fb4": 1, "fbq": 2, "above": 3, "below": 4, "above_inner": 5, "below_inner": 6, "early": 7}
SLOTS = 64
PERIODS = 8  # reference periods a batch


class Harness:
    """Plays the plant's edges into the testbench's event player, one batch of reference periods at a time,
    and feeds the logic's outputs back to the plant at the start of every batch."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.logic = dut.u_logic
        self.plant = plant
        self.clock = int(get_sim_time("fs"))
        self.origin = self.clock - round(plant.now * 1e15)
        self.carry = []
        self.flip = 0
        self.unknown = []  # outputs read as X or Z, and batches that overflowed
        self.trace = []  # (time s, band, preset, pump_en, lock, vctrl) at each change
        self.last = None
        self.probe = None  # called at the start of every batch
        self.released = 0.0
        self.periods = PERIODS
        self.played = None  # (fs, signal, level) of every event played, when a list
        self.outputs = [dut.band, dut.preset, dut.pump_en, dut.mon_code, dut.lock, dut.prdata, dut.pready]

    def read(self):
        values = []
        for handle in self.outputs:
            value = handle.value
            if not value.is_resolvable:
                if len(self.unknown) < 5:
                    self.unknown.append(f"{handle._name} = {value} at {self.plant.now * 1e6:.3f} us")
                values.append(0)
            else:
                values.append(int(value))
        band, preset, pump_en, mon_code, lock = values[:5]
        plant = self.plant
        plant.band, plant.preset, plant.pump_en, plant.mon_code = band, preset, pump_en, mon_code
        state = (band, preset, pump_en, lock)
        if state != self.last:
            self.last = state
            self.trace.append((plant.now, band, preset, pump_en, lock, plant.vctrl))

    def fs(self, seconds):
        return self.origin + round(seconds * 1e15)

    async def run(self):
        plant = self.plant
        while True:
            self.read()
            if self.probe:
                self.probe(self)
            start = self.clock
            for _ in range(self.periods):
                self.carry += plant.step()
            end = self.fs(plant.now)
            self.carry.sort(key=lambda event: event[0])
            word, count, previous, rest = 0, 0, start, []
            for event in self.carry:
                at = max(self.fs(event[0]), start)
                if at >= end or count == SLOTS:
                    if at < end and len(self.unknown) < 5:
                        self.unknown.append(f"more than {SLOTS} events in a batch at {plant.now * 1e6:.3f} us")
                    rest.append(event)
                    continue
                slot = (at - previous) | SIGNALS[event[1]] << 32 | event[2] << 36
                if self.played is not None:
                    self.played.append((at, event[1], event[2]))
                word |= slot << (16 + 40 * count)
                previous, count = at, count + 1
            self.carry = rest
            self.flip ^= 1
            self.dut.batch.value = word | count | self.flip << 8
            await Timer(end - start, "fs")
            self.clock = end

    def cycles(self, seconds):
        return seconds * self.plant.reference / 4

    def first(self, predicate, after=0.0):
        """The first trace entry after a time that meets predicate(band, preset, pump_en, lock)."""
        for entry in self.trace:
            if entry[0] >= after and predicate(*entry[1:5]):
                return entry
        return None


async def settle_inputs(dut):
    for name, value in INPUTS.items():
        getattr(dut, name).value = value


async def apb_write(dut, address, data):
    await FallingEdge(dut.pclk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
    dut.paddr.value, dut.pwdata.value = address, data
    await FallingEdge(dut.pclk)
    dut.penable.value = 1
    await FallingEdge(dut.pclk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0


async def apb_read(dut, address):
    await FallingEdge(dut.pclk)
    dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 0, 0, address
    await FallingEdge(dut.pclk)
    dut.penable.value = 1
    await ReadOnly()
    value = dut.prdata.value
    await FallingEdge(dut.pclk)
    dut.psel.value, dut.penable.value = 0, 0
    return int(value) if value.is_resolvable else None


def status_fields(word):
    if word is None:
        return None
    return {"lock": word & 1, "cal_done": (word >> 1) & 1, "cal_fail": (word >> 2) & 1,
            "lost_lock": (word >> 3) & 1, "no_ref": (word >> 4) & 1, "band": (word >> 8) & 31}


RUNNING = []  # the harness task of the present power-up


async def power_up(dut, plant, running=True, periods=PERIODS):
    """Reset with the plant's clocks running (or not), then release."""
    for task in RUNNING:
        task.cancel()
    RUNNING.clear()
    await Timer(20, "ns")
    await settle_inputs(dut)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    plant.reference_running = running
    harness = Harness(dut, plant)
    harness.periods = periods
    RUNNING.append(cocotb.start_soon(harness.run()))
    await Timer(100, "ns")
    dut.rst_n.value = 1
    harness.released = plant.now
    return harness


async def wait_for(harness, condition, limit, poll_ns=200):
    """Wait until condition() holds or limit seconds of plant time pass; returns whether it held."""
    end = harness.plant.now + limit
    while harness.plant.now < end:
        if condition():
            return True
        await Timer(poll_ns, "ns")
    return condition()


# COLD START
def sequencer(dut):
    return dut.u_logic.u_sequencer


async def cold_start(dut, oscillator, target, **plant_options):
    """One cold start to lock or cal_fail, or to the cycle limit."""
    plant = Plant(oscillator, target / RATIO, **plant_options)
    harness = await power_up(dut, plant)
    logic = sequencer(dut)
    limit = LIMIT_CYCLES * 4 / plant.reference
    ended = lambda: int(dut.lock.value) == 1 or int(logic.cal_fail.value) == 1
    await wait_for(harness, ended, limit)
    harness.read()
    outcome = "lock" if int(dut.lock.value) == 1 else "cal_fail" if int(logic.cal_fail.value) == 1 else "none"
    figures = {"outcome": outcome}
    if outcome == "lock":
        locked = harness.first(lambda band, preset, pump_en, lock: lock == 1, harness.released)
        figures["cycles"] = round(harness.cycles(locked[0] - harness.released))
    enabled = harness.first(lambda band, preset, pump_en, lock: pump_en == 1, harness.released)
    figures["searched"] = enabled[1] if enabled else None
    figures["band"] = plant.band
    figures["moves"] = int(logic.moves.value)
    return harness, figures


def resolution(plant):
    """Oscillator frequency of one count in a neighbour window."""
    return RATIO * plant.reference / (PACKAGE["NEIGHBOUR_WINDOW_CYCLES"] * 4)


def search_checks(plant, target, searched, failures):
    """The search must leave a code whose frequency at vmid is as near the target as the best code's, within
    the neighbour windows' resolution."""
    oscillator = plant.oscillator
    best = min(range(oscillator.codes), key=lambda code: abs(oscillator(code, plant.vmid) - target))
    if searched is None:
        failures.append("the pump was never enabled")
    elif abs(oscillator(searched, plant.vmid) - target) > abs(oscillator(best, plant.vmid) - target) + 2 * resolution(plant):
        failures.append(f"search left code {searched}, nearest at vmid is {best}")


async def observe_lock(harness, span_us=2.0):
    """Hold for a while; returns the control voltage's range and whether lock and band held."""
    plant = harness.plant
    band, low, high, held = plant.band, plant.vctrl, plant.vctrl, True
    end = plant.now + span_us * 1e-6
    while plant.now < end:
        await Timer(100, "ns")
        low, high = min(low, plant.vctrl), max(high, plant.vctrl)
        held &= int(harness.dut.lock.value) == 1
    return low, high, held and plant.band == band


async def locked_case(dut, group, name, oscillator, target, allow_fail=False, expect_move=False):
    """A cold start that must lock with the lock point inside the inner window (or, where allowed, end in
    cal_fail), with the search's code checked against the table."""
    harness, figures = await cold_start(dut, oscillator, target)
    return await finish_locked(dut, harness, figures, target, group, name, allow_fail, expect_move)


async def finish_locked(dut, harness, figures, target, group, name, allow_fail=False, expect_move=False):
    plant = harness.plant
    failures = []
    search_checks(plant, target, figures["searched"], failures)
    if figures["outcome"] == "lock":
        low, high, held = await observe_lock(harness)
        figures["vctrl"] = round(0.5 * (low + high), 4)
        if not (LOCK_LOW <= low and high <= LOCK_HIGH):
            failures.append(f"lock point {low:.3f} to {high:.3f} V outside {LOCK_LOW} to {LOCK_HIGH} V")
        if not held:
            failures.append("lock or band changed after lock")
    elif not (allow_fail and figures["outcome"] == "cal_fail"):
        failures.append(f"ended in {figures['outcome']}")
    if expect_move and figures["moves"] == 0:
        failures.append("the inner check did not move the code")
    failures += harness.unknown
    record(group, name, failures, **figures)
    return harness


def predicted_lock(oscillator, target, vmid=0.60):
    """Code nearest the target at vmid and the voltage at which it reaches the target."""
    code = min(range(oscillator.codes), key=lambda code: abs(oscillator(code, vmid) - target))
    return code, oscillator.lock_voltage(code, target)


# CASES
@cocotb.test()
async def reset(dut):
    """Every output known in reset, after release with clocks, and over the register port."""
    failures = []

    def check(when):
        for name in OUTPUTS:
            value = getattr(dut, name).value
            if not value.is_resolvable:
                failures.append(f"{name} = {value} {when}")

    plant = Plant(table("tt"), 15.75e9 / RATIO)
    await settle_inputs(dut)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    check("in reset before any clock")
    expected = {"band": PACKAGE["BAND_START"], "preset": 1, "pump_en": 0, "lock": 0, "mon_code": PACKAGE["MONITOR_MID"]}
    for name, value in expected.items():
        found = getattr(dut, name).value
        if found.is_resolvable and int(found) != value:
            failures.append(f"{name} = {int(found)} in reset, not {value}")
    harness = await power_up(dut, plant)
    check("after release")
    await Timer(2, "us")
    check("2 us after release")
    for address in (CTRL, STATUS, MONITOR):
        if await apb_read(dut, address) is None:
            failures.append(f"register {address:#x} read unknown")
    failures += harness.unknown
    record("reset", "reset", failures)


async def cold_starts(dut, corner):
    oscillator = table(corner)
    for target in TARGETS:
        await locked_case(dut, f"cold_start_{corner}", f"cold_start_{corner}_{target / 1e9:.2f}", oscillator, target)


@cocotb.test()
async def cold_start_tt(dut):
    await cold_starts(dut, "tt")


@cocotb.test()
async def cold_start_slow(dut):
    await cold_starts(dut, "slow")


@cocotb.test()
async def cold_start_fast(dut):
    await cold_starts(dut, "fast")


@cocotb.test()
async def cold_start_slow_cold(dut):
    await cold_starts(dut, "slow_cold")


@cocotb.test()
async def inner_move(dut):
    """With vmid 60 mV low (an offset in its buffer), a target whose code nearest at that vmid locks below the
    inner window, so the inner check must move the code."""
    oscillator, vmid = table("tt"), 0.54
    targets = [15.5e9 + step * 1e6 for step in range(501)]
    found = [target for target in targets if (predicted_lock(oscillator, target, vmid)[1] or 0) < LOCK_LOW - 0.01]
    if not found:
        record("inner_move", "inner_move", ["no target in 15.5 to 16.0 GHz locks below the inner window"])
        return
    target = found[len(found) // 2]
    harness, figures = await cold_start(dut, oscillator, target, vmid=vmid)
    await finish_locked(dut, harness, figures, target, "inner_move", f"inner_move_tt_{target / 1e9:.3f}",
                        expect_move=True)


@cocotb.test()
async def band_step_slow(dut):
    """Sixteen targets across one band step at slow: lock inside the inner window, or cal_fail."""
    oscillator = table("slow")
    code, _ = predicted_lock(oscillator, 15.75e9)
    upper, lower = oscillator(code, 0.60), oscillator(code + 1, 0.60)
    middle = 0.5 * (upper + lower)
    count = 15.75e9 / (PACKAGE["NEIGHBOUR_WINDOW_CYCLES"] * 4)
    targets = [lower + (upper - lower) * k / 12 for k in range(13)] + [middle - count, middle + count, middle + count / 2]
    for target in sorted(targets):
        await locked_case(dut, "band_step_slow", f"band_step_slow_{target / 1e9:.4f}", oscillator, target,
                          allow_fail=True)


@cocotb.test()
async def outside_bank(dut):
    """Targets above and below the whole bank end in cal_fail, read over the register port."""
    oscillator = table("tt")
    top = max(oscillator(code, 0.85) for code in range(oscillator.codes))
    bottom = min(oscillator(code, 0.35) for code in range(oscillator.codes))
    for name, target in (("above", top * 1.03), ("below", bottom * 0.97)):
        harness, figures = await cold_start(dut, oscillator, target)
        failures = []
        await Timer(500, "ns")
        fields = status_fields(await apb_read(dut, STATUS))
        if fields is None:
            failures.append("STATUS read unknown")
        elif not (fields["cal_fail"] == 1 and fields["lock"] == 0 and fields["cal_done"] == 0):
            failures.append(f"STATUS reads {fields}, not cal_fail alone")
        if int(dut.pump_en.value) != 0:
            failures.append("pump left enabled after cal_fail")
        failures += harness.unknown
        record("outside_bank", f"outside_bank_{name}_{target / 1e9:.2f}", failures, **figures)


async def reference_returns(dut, harness, band, stopped, state):
    """STATUS with the reference stopped, then the reference back 2 us after the stop: relock on the same band,
    and no_ref and lost_lock clear after a write to STATUS. Returns the failures."""
    plant = harness.plant
    failures = []
    fields = status_fields(await apb_read(dut, STATUS))
    if fields is None or not (fields["no_ref"] == 1 and fields["lost_lock"] == 1 and fields["lock"] == 0):
        failures.append(f"STATUS reads {fields} {state}")
    await wait_for(harness, lambda: False, stopped + 2e-6 - plant.now)
    plant.idle_rate, plant.reference_running = None, True
    relocked = await wait_for(harness, lambda: int(dut.lock.value) == 1, 40e-6)
    if not relocked or plant.band != band:
        failures.append(f"no relock on band {band} within 40 us of the reference's return")
    await apb_write(dut, STATUS, 1 << 3)
    fields = status_fields(await apb_read(dut, STATUS))
    if fields is None or fields["lost_lock"] != 0 or fields["no_ref"] != 0:
        failures.append(f"STATUS reads {fields} after the reference's return and a clear")
    return failures


async def stop_reference(dut, harness, level):
    """Stop the reference for 2 us with clk_ref4 at level, in lock, then let it run again."""
    plant = harness.plant
    failures = []
    band = plant.band
    plant.stop_level = level
    await wait_for(harness, lambda: not plant.reference_running, 100e-9, poll_ns=4)
    stopped = plant.now
    await wait_for(harness, lambda: int(dut.lock.value) == 0, 0.5e-6, poll_ns=8)
    dropped = plant.now - stopped
    if int(dut.lock.value) != 0:
        failures.append("lock still high 0.5 us after the reference stopped")
    if int(dut.clk_ref4.value) != level:
        failures.append(f"clk_ref4 stopped at {int(dut.clk_ref4.value)}, not {level}")
    await Timer(0.5, "us")
    if int(dut.pump_en.value) != 0:
        failures.append("pump still enabled with the reference stopped")
    failures += await reference_returns(dut, harness, band, stopped, "with the reference stopped")
    failures += harness.unknown
    record("reference_stop", f"reference_stop_{'high' if level else 'low'}", failures,
           lock_drop_ns=round(dropped * 1e9, 1))


@cocotb.test()
async def reference_stop(dut):
    """The reference stopped low and high in lock, and a power-up with no reference."""
    harness, figures = await cold_start(dut, table("tt"), 15.75e9)
    if figures["outcome"] != "lock":
        for level in (0, 1):
            record("reference_stop", f"reference_stop_{'high' if level else 'low'}", ["no lock to start from"])
    else:
        await stop_reference(dut, harness, 0)
        await stop_reference(dut, harness, 1)

    plant = Plant(table("tt"), 15.75e9 / RATIO)
    harness = await power_up(dut, plant, running=False)
    failures = []
    await Timer(2, "us")
    for name in OUTPUTS:
        if not getattr(dut, name).value.is_resolvable:
            failures.append(f"{name} unknown with no reference")
    if int(dut.pump_en.value) != 0 or int(dut.preset.value) != 1 or int(dut.lock.value) != 0:
        failures.append("pump enabled, preset released or lock set with no reference")
    fields = status_fields(await apb_read(dut, STATUS))
    if fields is None or fields["no_ref"] != 1 or fields["lock"] != 0 or fields["band"] != PACKAGE["BAND_START"]:
        failures.append(f"STATUS reads {fields} at power-up with no reference")
    failures += harness.unknown
    record("reference_stop", "reference_stop_power_up", failures)


async def times_of(signal, edge, found):
    """Record the simulation time (fs) of every edge of a signal."""
    while True:
        await edge(signal)
        found.append(get_sim_time("fs"))


@cocotb.test()
async def reference_fast(dut):
    """After lock the reference stops and clk_ref4 runs on at 2.5 times its rate, as from a receiver resting at
    mid-supply: no_ref and the pump disabled within 16 fb4 cycles, lock low, no_ref and lost_lock read from
    STATUS, then relock on the same band once the reference returns. Then a stop with a stray clk_ref4 edge every
    80 reference periods: no_ref held throughout."""
    harness, figures = await cold_start(dut, table("tt"), 15.75e9)
    if figures["outcome"] != "lock":
        record("reference_fast", "reference_fast", ["no lock to start from"])
        return
    plant = harness.plant
    band = plant.band
    failures = []
    flagged, disabled = [], []
    watchers = [cocotb.start_soon(times_of(dut.u_logic.no_ref, RisingEdge, flagged)),
                cocotb.start_soon(times_of(dut.pump_en, FallingEdge, disabled))]
    plant.idle_rate, plant.stop_level = FALSE_RATE, 0
    await wait_for(harness, lambda: not plant.reference_running, 100e-9, poll_ns=4)
    stopped = harness.fs(plant.stopped_at)
    await wait_for(harness, lambda: False, 0.5e-6)
    fb4_period = 4 * plant.period * 1e15
    delays = {}
    for name, times in (("no_ref", flagged), ("pump_en", disabled)):
        later = [time for time in times if time >= stopped]
        delays[name] = (later[0] - stopped) / fb4_period if later else None
        if delays[name] is None or delays[name] > FALSE_LIMIT_CYCLES:
            failures.append(f"{name} did not change within {FALSE_LIMIT_CYCLES} fb4 cycles of the stop "
                            f"({'never' if delays[name] is None else f'{delays[name]:.1f} cycles'})")
    if int(dut.pump_en.value) != 0 or int(dut.lock.value) != 0:
        failures.append("pump enabled or lock set with clk_ref4 running fast")
    failures += await reference_returns(dut, harness, band, plant.stopped_at, "with clk_ref4 running fast")
    for watcher in watchers:
        watcher.cancel()
    failures += harness.unknown
    record("reference_fast", "reference_fast", failures,
           **{f"{name}_fb4_cycles": None if delay is None else round(delay, 1) for name, delay in delays.items()})

    # A stray clk_ref4 edge every 80 reference periods must not release no_ref between them.
    failures = []
    cleared = []
    watcher = cocotb.start_soon(times_of(dut.u_logic.no_ref, FallingEdge, cleared))
    plant.idle_rate, plant.stop_level = STRAY_RATE, 0
    await wait_for(harness, lambda: not plant.reference_running, 100e-9, poll_ns=4)
    set_by = harness.fs(plant.stopped_at) + FALSE_LIMIT_CYCLES * fb4_period
    stray = plant.references
    await wait_for(harness, lambda: False, 2e-6)
    watcher.cancel()
    edges = (plant.references - stray) // 2
    if edges < 4:
        failures.append(f"only {edges} stray clk_ref4 edges in 2 us")
    if any(time > set_by for time in cleared) or int(dut.u_logic.no_ref.value) != 1:
        failures.append("no_ref released between stray clk_ref4 edges")
    if int(dut.pump_en.value) != 0:
        failures.append("pump enabled with stray clk_ref4 edges")
    plant.idle_rate, plant.reference_running = None, True
    if not await wait_for(harness, lambda: int(dut.lock.value) == 1, 40e-6):
        failures.append("no relock within 40 us of the reference's return")
    failures += harness.unknown
    record("reference_fast", "reference_stray", failures, stray_edges=edges)


@cocotb.test()
async def count_capture(dut):
    """Capture edges swept across the counters' clock edges: each captured position at most one count off."""
    reference = 15.75e9 / RATIO
    plant = Plant(table("tt"), reference)
    offset = 0.0087  # fb4 slides 0.87% of its period against clk_ref4 each cycle
    plant.fixed = RATIO * reference * (1 + offset)
    harness = await power_up(dut, plant, periods=4)
    await Timer(1, "us")
    harness.played = []
    samples = []
    position = dut.u_logic.u_freq.position
    harness.probe = lambda h: samples.append((h.clock, int(position.value)))
    await Timer(5, "us")
    harness.probe = None
    played = harness.played
    harness.played = None

    failures = []
    try:
        errors, phases = capture_errors(played, samples)
        gap = largest_gap(phases)
    except ValueError as error:
        record("count_capture", "count_capture", [str(error)])
        return
    worst = max(abs(error) for error in errors)
    if len(errors) < 100:
        failures.append(f"only {len(errors)} captures checked")
    if worst > 1:
        failures.append(f"a capture read {worst} counts wrong")
    if gap > 0.01:
        failures.append(f"capture phases leave a gap of {gap:.2%} of the fb4 period")
    record("count_capture", "count_capture", failures, captures=len(errors), worst_counts=worst,
           wrong_captures=sum(1 for error in errors if error), largest_step_pct=round(100 * gap, 2))


@cocotb.test()
async def temperature_walk(dut):
    """Lock with the slow table at -40 C, then a slow ramp to the 125 C table with the band frozen."""
    blend = Blend(table("slow_cold"), table("slow"))
    target = 15.75e9
    harness, figures = await cold_start(dut, blend, target)
    failures = []
    if figures["outcome"] != "lock":
        record("temperature_walk", "temperature_walk", [f"ended in {figures['outcome']} at -40 C"], **figures)
        return
    plant = harness.plant
    await Timer(1, "us")
    cold_vctrl, band, held = plant.vctrl, plant.band, True
    steps = 200
    for step in range(1, steps + 1):
        blend.weight = step / steps
        await Timer(100, "ns")
        held &= int(dut.lock.value) == 1
    await Timer(1, "us")
    held &= int(dut.lock.value) == 1
    fields = status_fields(await apb_read(dut, STATUS))
    if not held or fields is None or fields["lost_lock"] or plant.band != band:
        failures.append(f"lock not held through the ramp (STATUS {fields})")
    failures += harness.unknown
    record("temperature_walk", "temperature_walk", failures, band=band, cold_vctrl=round(cold_vctrl, 4),
           hot_vctrl=round(plant.vctrl, 4), walk_mv=round(1e3 * (plant.vctrl - cold_vctrl), 1))


@cocotb.test()
async def monitor_sweep(dut):
    """Monitor readings against the sampler model at a few static errors, in lock."""
    harness, figures = await cold_start(dut, table("tt"), 15.75e9, sampler_noise=0.2e-12)
    plant = harness.plant
    skews = [-12.3e-12, -3.3e-12, 0.0, 4.1e-12, 11.6e-12]
    for skew in skews:
        failures = []
        plant.skew = skew
        await Timer(200, "ns")
        plant.errors, plant.record = [], True
        await apb_write(dut, CTRL, 1 << 1)
        await Timer(2, "us")
        plant.record = False
        word = await apb_read(dut, MONITOR)
        name = f"monitor_sweep_{skew * 1e12:+.1f}ps"
        if figures["outcome"] != "lock":
            failures.append("no lock to start from")
        if word is None or not (word >> 8) & 1:
            failures.append(f"MONITOR reads {word}, not valid")
            record("monitor_sweep", name, failures)
            continue
        reading = (word & 63) - 64 * ((word >> 5) & 1)
        error = sum(plant.errors) / len(plant.errors)
        # 1 fs of slack, so that an error on a step boundary is not failed by rounding
        if abs(reading * plant.monitor_step - error) > plant.monitor_step + 1e-15:
            failures.append(f"reading {reading} steps against {error * 1e12:.2f} ps")
        record("monitor_sweep", name, failures, reading=reading, error_ps=round(error * 1e12, 2))
