import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .plant import Oscillator, Plant, Window

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "lacos_pkg.sv"
CONSTANT = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([^;]+);", re.M)
NEEDED = ("COARSE_WINDOW_CYCLES", "FINE_WINDOW_CYCLES", "NEIGHBOUR_WINDOW_CYCLES", "BAND_SETTLE_CYCLES",
          "PRESET_HOLD_CYCLES", "RELEASE_GAP_CYCLES", "LOOP_SETTLE_CYCLES", "INNER_CHECK_CYCLES", "MOVE_LIMIT",
          "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS", "LOCK_TOLERANCE", "LOCK_TIMEOUT_WINDOWS", "BAND_START",
          "POSITION_BITS", "TIMER_BITS")
RESET_CYCLES = 2  # clk_ref4 edges before the logic's reset releases (lacos_reset_sync)
SYNC_STAGES = 2
LIMIT_CYCLES = 12000  # clk_ref4 cycles from reset to lock or cal_fail


class PackageError(ValueError):
    """A package file that does not give every constant the search needs."""


def read_package(path=PACKAGE):
    """The int localparams of the logic's package, by name."""
    path = Path(path)
    if not path.exists():
        raise PackageError(f"{path} does not exist")
    constants = {}
    for name, text in CONSTANT.findall(path.read_text()):
        try:
            constants[name] = _evaluate(ast.parse(text.strip(), mode="eval").body, constants)
        except (SyntaxError, KeyError, TypeError) as error:
            raise PackageError(f"{path}: can't read {name} = {text.strip()}") from error
    if missing := [name for name in NEEDED if name not in constants]:
        raise PackageError(f"{path}: no {', '.join(missing)}")
    return constants


def _evaluate(node, known):
    if isinstance(node, ast.Constant) and isinstance(node.value, int):
        return node.value
    if isinstance(node, ast.Name):
        return known[node.id]
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                 ast.FloorDiv: lambda a, b: a // b, ast.Div: lambda a, b: a // b}
    if isinstance(node, ast.BinOp) and type(node.op) in operators:
        return operators[type(node.op)](_evaluate(node.left, known), _evaluate(node.right, known))
    raise TypeError(ast.dump(node))


# ANALOG LOOP
class FittedPlant(Plant):
    """The plant with the pump's fitted up and down currents, and the PFD's fitted charge a pulse pair (or the
    reset overlap alone when no detector is given) added as a charge at the end of each pair."""

    def __init__(self, oscillator, reference, up, down, resistance, c1, c2, reset_delay, vmid, detector=None,
                 c1_start=0.0):
        super().__init__(oscillator, reference, icp=up(vmid), resistance=resistance, c1=c1, c2=c2, vmid=vmid,
                         sampler_noise=0.0)
        self.up, self.down = up, down
        self.reset_delay = reset_delay
        self.detector = detector
        self.pulse_start = None

        # C1 starts where power-up left it, and preset pulls it to vmid through R
        self.filter.q = c2 * vmid + c1 * c1_start
        self.filter.d = vmid - c1_start

    def current(self):
        if not self.pump_en or self.preset or self.pfd == 0:
            return 0.0
        return self.up(self.vctrl) if self.pfd > 0 else -self.down(self.vctrl)

    def _reference_edge(self, events):
        before = self.pfd
        super()._reference_edge(events)
        self._pfd_moved(before)

    def _feedback_edge(self, events):
        before = self.pfd
        super()._feedback_edge(events)
        self._pfd_moved(before)

    def _pfd_moved(self, before):
        if before == 0 and self.pfd != 0:
            self.pulse_start = self.now
        elif before != 0 and self.pfd == 0:
            self._close_pair(before * (self.now - self.pulse_start))

    def _close_pair(self, error):
        """Charge of the pair that the edge-by-edge pulse left out, put on C2 at once."""
        if not self.pump_en or self.preset:
            return
        v = self.vctrl
        if self.detector is None:
            extra = (self.up(v) - self.down(v)) * self.reset_delay
        else:
            width = self.detector(error)
            fitted = self.up(v) * width if width > 0 else self.down(v) * width
            drawn = self.up(v) * error if error > 0 else self.down(v) * error
            extra = fitted - drawn
        self.filter.q += extra
        self.filter.d += extra / self.filter.c2


# LOGIC
@dataclass
class Sequencer:
    """The sequencer and frequency comparator of the logic, one clk_ref4 edge at a time, register for
    register as in lacos_sequencer and lacos_freq (start-up path only)."""

    constants: dict
    state: str = "PRESET"
    band: int = 0
    preset: int = 1
    pump_en: int = 0
    lock: int = 0
    cal_done: int = 0
    cal_fail: int = 0
    moves: int = 0

    def __post_init__(self):
        k = self.constants
        self.timer_mask = (1 << k["TIMER_BITS"]) - 1
        self.position_mask = (1 << k["POSITION_BITS"]) - 1
        self.band = k["BAND_START"] & 31
        self.timer = 0
        self.hold = k["PRESET_HOLD_CYCLES"] & self.timer_mask
        self.search_bit = 4
        self.neighbour = 0
        self.centre = self.best_band = self.best_distance = 0
        self.move_up = 0
        self.votes_above = self.votes_below = 0
        self.windows = self.good = 0
        self.outside = 0
        self.locked_before = 0
        self.window_start = 0
        self.window_cycles = 0

        # frequency comparator
        self.position = 0
        self.start_position = 0
        self.remaining = self.length = 0
        self.running = 0
        self.done = 0
        self.error = 0

    def _timer(self, cycles):
        return cycles & self.timer_mask

    def clock(self, position, above, below, above_inner, below_inner):
        """One rising edge of clk_ref4. position is the comparator's feedback edge count as it stands before
        the edge; the four comparator inputs are already synchronised."""
        k = self.constants
        window_done, error = self.done, self.error
        self._count(position)
        distance = abs(error)
        fast = error > 0
        decided = self.band if fast else self.band & ~(1 << self.search_bit) & 31
        keep = self.neighbour == 0 or distance < self.best_distance
        chosen = self.band if keep else self.best_band
        settled = distance <= k["LOCK_TOLERANCE"] and not self.outside and not above and not below
        half = k["INNER_CHECK_CYCLES"] // 2

        # Conditions read the registers as they stood before this edge, as the logic's nonblocking assignments do
        self.window_start = 0
        timer, hold, state = self.timer, self.hold, self.state
        if self.preset and hold:
            self.hold = hold - 1
        if timer:
            self.timer = timer - 1

        if state == "PRESET":
            self.band = k["BAND_START"] & 31
            self.preset, self.pump_en, self.lock, self.cal_done, self.cal_fail = 1, 0, 0, 0, 0
            self.hold = self._timer(k["PRESET_HOLD_CYCLES"])
            self.moves = 0
            self.search_bit = 4
            self.locked_before = 0
            self.timer = self._timer(k["BAND_SETTLE_CYCLES"])
            self.state = "TRIAL"

        elif state == "TRIAL":
            if timer == 0:
                self.window_start = 1
                if self.search_bit == 5:
                    cycles = k["NEIGHBOUR_WINDOW_CYCLES"]
                elif self.search_bit >= 2:
                    cycles = k["COARSE_WINDOW_CYCLES"]
                else:
                    cycles = k["FINE_WINDOW_CYCLES"]
                self.window_cycles = self._timer(cycles)
                self.state = "MEASURE"

        elif state == "MEASURE":
            if window_done:
                self.timer = self._timer(k["BAND_SETTLE_CYCLES"])
                self.state = "TRIAL"
                if self.search_bit != 5:
                    if self.search_bit == 0:
                        self.centre = self.band = decided
                        self.search_bit = 5
                        self.neighbour = 0
                    else:
                        self.band = decided | 1 << (self.search_bit - 1)
                        self.search_bit -= 1
                else:
                    self.best_band = chosen
                    if keep:
                        self.best_distance = distance
                    if not self.neighbour and fast and self.centre != 31:
                        self.band, self.neighbour = self.centre + 1, 1
                    elif not self.neighbour and error < 0 and self.centre != 0:
                        self.band, self.neighbour = self.centre - 1, 1
                    else:
                        self.band = chosen
                        self.state = "HOLD"

        elif state == "HOLD":
            if hold == 0:
                self.preset = 0
                self.timer = self._timer(k["RELEASE_GAP_CYCLES"])
                self.state = "RELEASE"

        elif state == "RELEASE":
            if timer == 0:
                self.pump_en = 1
                self.timer = self._timer(k["LOOP_SETTLE_CYCLES"])
                self.state = "SETTLE"

        elif state == "SETTLE":
            if timer == 0:
                self.votes_above = self.votes_below = 0
                self.timer = self._timer(k["INNER_CHECK_CYCLES"])
                self.state = "INNER"

        # Majority of the inner pair over the check
        elif state == "INNER":
            if timer:
                self.votes_above += above_inner
                self.votes_below += below_inner
            elif self.votes_above > half or self.votes_below > half:
                self.move_up = int(self.votes_above > half)
                self.pump_en = 0
                if (self.moves == k["MOVE_LIMIT"] or (self.move_up and self.band == 0)
                        or (not self.move_up and self.band == 31)):
                    self.state = "FAIL"
                else:
                    self.state = "MOVE"
            else:
                self.cal_done = 1
                self.windows = self.good = self.outside = 0
                self.window_start = 1
                self.window_cycles = self._timer(k["LOCK_WINDOW_CYCLES"])
                self.state = "DETECT"

        elif state == "MOVE":
            self.preset = 1
            self.hold = self._timer(k["PRESET_HOLD_CYCLES"])
            self.band = self.band - 1 if self.move_up else self.band + 1
            self.moves += 1
            self.state = "HOLD"

        elif state == "DETECT":
            if above or below:
                self.outside = 1
            if window_done:
                self.outside = 0
                self.window_start = 1
                self.window_cycles = self._timer(k["LOCK_WINDOW_CYCLES"])
                windows = self.windows
                if windows != 31:
                    self.windows = windows + 1
                if settled and self.good == k["LOCK_WINDOWS"] - 1:
                    self.lock = self.locked_before = 1
                    self.state = "LOCKED"
                elif not self.locked_before and windows == k["LOCK_TIMEOUT_WINDOWS"] - 1:
                    self.pump_en = 0
                    self.state = "FAIL"
                else:
                    self.good = self.good + 1 if settled else 0

        elif state == "FAIL":
            self.cal_fail, self.pump_en, self.preset, self.lock = 1, 0, 1, 0

    def _count(self, position):
        """lacos_freq at the same edge: the window's count against four edges a clk_ref4 cycle. The error it
        registers reaches the sequencer one edge later, as in the logic."""
        start, cycles = self.window_start, self.window_cycles
        self.done = 0
        if start:
            self.start_position = self.position
            self.remaining = (cycles - 1) & self.timer_mask
            self.length = cycles
            self.running = 1
        elif self.running:
            if self.remaining == 0:
                self.running = 0
                self.done = 1
                self.error = ((self.position - self.start_position) & self.position_mask) - 4 * self.length
            else:
                self.remaining -= 1
        self.position = position & self.position_mask


# COLD START
@dataclass
class Start:
    """What one cold start ended in."""

    target: float
    code: int
    lock_time: float  # s from reset, None without lock
    lock_v: float  # vctrl when lock was declared
    moves: int
    cal_fail: bool
    steps: list  # (s, state) at each change of the sequencer's state


def cold_start(oscillator, target, up, down, resistance, c1, c2, reset_delay, vmid, detector=None,
               constants=None, window=None, c1_start=0.0, limit=LIMIT_CYCLES):
    """The logic's start-up from reset, against the loop model, for an output target in Hz."""
    constants = read_package() if constants is None else constants
    reference = target / 32
    plant = FittedPlant(oscillator, reference, up, down, resistance, c1, c2, reset_delay, vmid, detector, c1_start)
    plant.window = window or Window()
    logic = Sequencer(constants)
    synced = [(0, 0, 0, 0)] * SYNC_STAGES
    delayed = [0] * SYNC_STAGES  # feedback count through the capture's synchroniser
    steps = [(0.0, logic.state)]
    held = RESET_CYCLES
    for _ in range(limit):
        plant.band, plant.preset, plant.pump_en = logic.band, logic.preset, logic.pump_en
        for _ in range(4):
            plant.step()
        levels = plant.window.levels
        position = delayed.pop(0)
        delayed.append(plant.edges)
        inputs = synced.pop(0)
        synced.append((levels["above"], levels["below"], levels["above_inner"], levels["below_inner"]))
        if held:
            held -= 1
            continue
        before = logic.state
        logic.clock(position, *inputs)
        if logic.state != before:
            steps.append((plant.now, logic.state))
        if logic.lock:
            return Start(target, logic.band, plant.now, plant.vctrl, logic.moves, False, steps)
        if logic.cal_fail:
            return Start(target, logic.band, None, None, logic.moves, True, steps)
    raise RuntimeError(f"cold start at {target / 1e9:.4f} GHz neither locked nor failed in {limit} cycles")


# OSCILLATOR SURFACE
def _bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


class Surface:
    """1/f^2 linear in the bank's five bits plus a cubic in vctrl, fitted by least squares, with a straight
    correction in vctrl for each code whose curve was measured on its own."""

    SCALE = 1e-20  # 1/f^2 in units of (0.1 ns)^2, to keep the fit's columns of one size

    def __init__(self, points, vmid, cubic=True):
        self.vmid = vmid
        self.cubic = cubic
        if len(points) < len(self._row(0, vmid)):
            raise ValueError(f"the surface needs {len(self._row(0, vmid))} or more points, not {len(points)}")
        keys = list(points)
        matrix = np.array([self._row(code, v) for code, v in keys])
        values = np.array([1.0 / (points[key] ** 2 * self.SCALE) for key in keys])
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise ValueError("the points don't fix every bit and the cubic")
        self.coefficients = np.linalg.lstsq(matrix, values, rcond=None)[0]
        self.corrections = {}

    def _row(self, code, v):
        x = v - self.vmid
        return [1.0, *_bits(code), x, x * x, x * x * x] if self.cubic else [1.0, *_bits(code)]

    def _inverse(self, code, v):
        value = float(np.dot(self._row(code, v), self.coefficients))
        if code in self.corrections:
            offset, slope = self.corrections[code]
            value += offset + slope * (v - self.vmid)
        return value

    def __call__(self, code, v):
        return 1.0 / math.sqrt(self._inverse(code, v) * self.SCALE)

    def correct(self, code, measured):
        """Make the code's row pass through its own measured points {vctrl: Hz}: an offset for one point, a
        straight line through two or more."""
        volts = sorted(measured)
        misses = [1.0 / (measured[v] ** 2 * self.SCALE) - float(np.dot(self._row(code, v), self.coefficients))
                  for v in volts]
        if len(volts) == 1:
            self.corrections[code] = (misses[0], 0.0)
        else:
            slope, offset = np.polyfit(np.array(volts) - self.vmid, misses, 1)
            self.corrections[code] = (float(offset), float(slope))

    def table(self, volts=tuple(np.round(np.arange(0.25, 0.951, 0.05), 3))):
        """The surface as a plant oscillator table."""
        return Oscillator(list(volts), [[self(code, v) for v in volts] for code in range(32)], "surface")


# MODEL BENCH
TARGETS = tuple(15.5e9 + 0.05e9 * index for index in range(11))
CURVE_VOLTS = (0.35, 0.50, 0.70, 0.85)
CHECK_VOLTS = (0.50, 0.70)
ROUNDS = 3


def summarize(starts):
    """Worst figures over a set of cold starts, the lock time over those that locked. A start that ended in
    cal_fail has no lock point, so it is taken as one at each rail and fails both lock-point rows."""
    if not starts:
        raise ValueError("no cold starts to summarize")
    locked = [start for start in starts if not start.cal_fail]
    if not locked:
        raise ValueError("every cold start ended in cal_fail")
    low = min(start.lock_v for start in locked)
    high = max(start.lock_v for start in locked)
    if len(locked) < len(starts):
        low, high = 0.0, 1.2
    return {"lock_time_us": max(start.lock_time for start in locked) * 1e6,
            "lock_v_low": low, "lock_v_high": high, "moves": max(start.moves for start in starts),
            "fails": len(starts) - len(locked)}


def report(corner, up, down, vmid, reset_delay, resistance, c1, c2, known=None, detector_fit=None):
    """Cold starts at eleven targets across the range, on the loop fitted at this corner. known holds
    frequencies at vmid by code. detector_fit(vctrl), where given, returns the PFD and pump's net charge a cycle
    against skew; without it each pulse pair adds the reset overlap's charge.

    The model bench gives no detector fit, because its five transients take about 3 CPU minutes a corner and,
    with the fits of tt, slow and fast, it moved no lock point by 0.1 mV and no lock time by 0.01 us."""
    from .fits import oscillator_points
    from .model import detector_table

    measured = {(code, vmid): frequency for code, frequency in (known or {}).items()}
    runs = []

    def measure(points):
        points = [point for point in points if point not in measured]
        if points:
            name = f"cold{len(runs)}"
            runs.append(len(points))
            measured.update(oscillator_points(corner, name, points))

    # DETECTOR
    detector = None
    if detector_fit:
        skews, charges = detector_fit(vmid)
        detector = detector_table(skews, charges / (0.5 * (up(vmid) + down(vmid))))

    # SURFACE
    # The bank at vmid, from each bit alone where the known codes leave a bit open, then the curves of the codes
    # nearest both range ends
    rows = [[1, *_bits(code)] for code, v in measured if v == vmid]
    if len(rows) < 6 or np.linalg.matrix_rank(rows) < 6:
        measure([(code, vmid) for code in (0, 1, 2, 4, 8, 16)])
    bank = Surface({key: value for key, value in measured.items() if key[1] == vmid}, vmid, cubic=False)
    ends = sorted({min(range(32), key=lambda code: abs(bank(code, vmid) - target))
                   for target in (TARGETS[0], TARGETS[-1])})
    measure([(code, v) for code in ends for v in CURVE_VOLTS])
    surface = Surface(measured, vmid)
    residual = max(abs(surface(code, v) - frequency) for (code, v), frequency in measured.items())
    for code in ends:
        surface.correct(code, {v: measured[code, v] for v in CURVE_VOLTS})

    # COLD STARTS
    # The codes the starts end on are measured at the inner edges and their rows corrected, until every start
    # ends on a code of its own measured curve.
    misses = []
    for _ in range(ROUNDS):
        table = surface.table()
        starts = [cold_start(table, target, up, down, resistance, c1, c2, reset_delay, vmid, detector)
                  for target in TARGETS]
        new = sorted({start.code for start in starts} - set(surface.corrections))
        if not new:
            break
        measure([(code, v) for code in new for v in CHECK_VOLTS])
        for code in new:
            misses += [abs(surface(code, v) - measured[code, v]) for v in CHECK_VOLTS]
            surface.correct(code, {v: measured[code, v] for v in CHECK_VOLTS})
    else:
        raise RuntimeError(f"the cold starts still end on codes without a measured curve after {ROUNDS} rounds")
    found = summarize(starts)

    # FIGURES (model fitted at this corner, with the logic's band search)
    for start in starts:
        ending = "cal_fail" if start.cal_fail else f"lock at {start.lock_v:.3f} V after {start.lock_time * 1e6:.2f} us"
        print(f"# cold start at {start.target / 1e9:.2f} GHz: code {start.code}, {start.moves} moves, {ending}")
    if detector:
        print(f"# detector zero at vmid {np.interp(0.0, charges, skews) * 1e12:.2f} ps")
    else:
        print(f"# PFD and pump as the fitted currents and a {reset_delay * 1e12:.0f} ps reset overlap")
    print(f"cold_osc_points = {sum(runs)}")
    print(f"cold_fit_residual_mhz = {residual / 1e6:.2f}")
    if misses:
        print(f"cold_fit_error_mhz = {max(misses) / 1e6:.2f}")
    else:
        print("# every start ended on a code of the fitted curves, so no point checked the fit")
    print(f"lock_time_us = {found['lock_time_us']:.2f}")
    print(f"lock_v_low = {found['lock_v_low']:.4f}")
    print(f"lock_v_high = {found['lock_v_high']:.4f}")
    print(f"cold_moves = {found['moves']}")
    print(f"cold_fails = {found['fails']}")
    return starts
