import numpy as np

from . import measure
from .decks import CONSUMERS, bias_block, divider_stage
from .spice import table

STEP = 1.25e-12  # 50 points a 16 GHz cycle
SETTLE = 1.0e-9
STOP = 2.0e-9
LEAST_EDGES = 10
FIT_SETTLE = 1.5e-9  # from the operating point, as the transistor run starts
FIT_STOP = 2.5e-9
FIT_LEAST_EDGES = 10
CALIBRATION_CODES = (0, 31)
CALIBRATION_VCTRL = 0.6
CALIBRATION_STOPS = (5e-9, 4e-9)
THERMAL_TAU = 5e-9  # rth times cth of the kit's npn13G2, nearly the same for every Nx
KICK = "ikick outn outp pulse(0 20m 0 1p 1p 5p 1)"

# Nodes that take nanoseconds to reach their running values: bias inputs into large mirror gates, varactor
# gates behind 20 kohm, plate and base bias, divider clock bias, and the HBT self-heating nodes.
SLOW_NODES = ("ib_vco", "ib_div1", "ib_div2", "ib_buf", "xvco.vbb", "xvco.pgate",
              *(f"xvco.vplate{slice}" for slice in ("low", "mid", "high")),
              *(f"xvco.gate{slice}{side}" for slice in ("low", "mid", "high") for side in "pn"),
              "xdiv1.ckp", "xdiv1.ckn", "xdiv2.ckp", "xdiv2.ckn", "xbuf.vbb")
BANK_NODES = {bit: (f"xvco.m{bit}p", f"xvco.m{bit}n") for bit in range(5)}  # bottom plates behind 31 kohm
THERMAL_NODES = ("xvco.xq1.t", "xvco.xq2.t", "xbuf.xq1.t", "xbuf.xq2.t",
                 *(f"xdiv{stage}.xq{half}{index}.t" for stage in (1, 2) for half in "ms" for index in range(1, 5)))


def bits(code):
    if not 0 <= code < 32:
        raise ValueError(f"band code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def load_lines():
    """The oscillator's real loads: the first divider (itself loaded by the second) and the output buffer
    into the converter's input."""
    return "\n".join([
        "ibdiv1 vdda ib_div1 100u",
        "ibdiv2 vdda ib_div2 100u",
        "ibbuf vdda ib_buf 100u",
        f"xdiv1 outp outn d1p d1n ib_div1 vdda 0 cmldiv {divider_stage('xdiv1')}",
        f"xdiv2 d1p d1n d2p d2n ib_div2 vdda 0 cmldiv {divider_stage('xdiv2')}",
        "rd2 d2p d2n 2k",
        "xbuf outp outn clkp clkn ib_buf vdda 0 outbuf",
        "rconv clkp clkn 100",
        "cconvp clkp 0 150f",
        "cconvn clkn 0 150f",
    ])


def _file(name, code, vctrl):
    return f"{name}_c{code}_v{round(vctrl * 1000)}.dat"


def oscillator_body(corner, name, points, start=None, stop=FIT_STOP, saved=("v(outp)", "v(outn)")):
    """One transient a point. With no start, each runs from the operating point with the tank pushed 0.2 V
    apart, as the transistor run starts. Otherwise start(code) gives the slow nodes' starting values (node:
    volts) and the tank is kicked: the kick's 100 fC gives about the running swing, where an .ic across the tank
    would also set a large current in the coil."""
    lines = ["vvdda vdda 0 {vdda}", "vvc vctrl 0 0.6", "ibvco vdda ib_vco 100u"]
    lines += [f"vb{bit} b{bit} 0 0" for bit in range(5)]
    lines += ["xvco vctrl b4 b3 b2 b1 b0 ib_vco outp outn vdda 0 vco", load_lines(), ".options method=trap"]
    if start is None:
        lines.append(".ic v(outp)={vdda+0.1} v(outn)={vdda-0.1}")
    else:
        lines.append(KICK)
    nodes = list(start(points[0][0])) if start else []
    if nodes:
        lines.append(".param " + " ".join(f"start{index}=0" for index in range(len(nodes))))
        lines.append(".ic " + " ".join(f"v({node})={{start{index}}}" for index, node in enumerate(nodes)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved)]
    for code, vctrl in points:
        if nodes:
            values = start(code)
            lines += [f"alterparam start{index} = {values[node]:.6g}" for index, node in enumerate(nodes)]
            lines.append("reset")
        for bit, level in zip((4, 3, 2, 1, 0), bits(code)):
            lines.append(f"alter vb{bit} dc = {level * corner.vdd}")
        lines += [f"alter vvc dc = {vctrl}", f"tran {STEP:.3e} {stop:.3e} 0 {STEP:.3e}",
                  f"wrdata {_file(name, code, vctrl)} {' '.join(saved)}", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def read_frequency(corner, name, code, vctrl, settle=SETTLE, least=LEAST_EDGES):
    data = table(corner.folder / _file(name, code, vctrl))
    return measure.frequency(data["time"], data["v(outp)"] - data["v(outn)"], 0.0, start=settle, least=least)


def cycle_mean(time, value, edges, first, cycles=8):
    """Mean of value over whole cycles from the first edge at or after first, and the middle of that span."""
    later = np.nonzero(edges >= first)[0]
    if later.size <= cycles:
        raise measure.MeasureError(f"fewer than {cycles} cycles after {first:.3e} s")
    begin, end = edges[later[0]], edges[later[0] + cycles]
    grid = np.linspace(begin, end, 2001)
    return float(np.mean(np.interp(grid, time, value))), 0.5 * (begin + end)


def running_values(data):
    """Starting values for the slow nodes from one calibration run. Each node starts where it was plus what it
    moved between the first cycles after the kick and the last ones, so that it is near its running value
    once the swing has built up. Each temperature rise is carried on to its final value, taking the last two
    spans as points on one exponential of the thermal time constant."""
    time = data["time"]
    edges = measure.crossings(time, data["v(outp)"] - data["v(outn)"], 0.0)
    if edges.size < 40:
        raise measure.MeasureError("the calibration run did not oscillate")
    last = edges[-17]
    found = {}
    for node in SLOW_NODES + tuple(node for pair in BANK_NODES.values() for node in pair):
        value = data[f"v({node})"]
        early, _ = cycle_mean(time, value, edges, 0.3e-9)
        late, _ = cycle_mean(time, value, edges, last, 16)
        found[node] = float(value[0] + late - early)
    for node in THERMAL_NODES:
        value = data[f"v({node})"]
        before, then = cycle_mean(time, value, edges, last - 1.5e-9, 16)
        late, now = cycle_mean(time, value, edges, last, 16)
        ratio = np.exp(-(now - then) / THERMAL_TAU)
        found[node] = float((late - ratio * before) / (1 - ratio))
    return found


class Start:
    """Starting values of the slow nodes for any code, from calibration runs at code 0 and code 31. A bank
    plate takes the value of the run whose bit is in the same state, and every other node is interpolated in
    the code, which is close to linear in the bank's capacitance."""

    def __init__(self, empty, full):
        self.empty, self.full = empty, full

    def __call__(self, code):
        share = code / 31
        values = {node: (1 - share) * self.empty[node] + share * self.full[node] for node in self.empty}
        for bit, level in zip((4, 3, 2, 1, 0), bits(code)):
            for node in BANK_NODES[bit]:
                values[node] = (self.full if level else self.empty)[node]
        return values


def calibrate(corner, name, code):
    """Slow-node values near the running state at one code, from two runs: the first from the operating
    point, the second from the first's values."""
    saved = ("v(outp)", "v(outn)",
             *(f"v({node})" for node in SLOW_NODES + THERMAL_NODES),
             *(f"v({node})" for pair in BANK_NODES.values() for node in pair))
    values = {}
    for index, stop in enumerate(CALIBRATION_STOPS):
        run = f"{name}{index}"
        corner.run(run, "oscillator start calibration",
                   oscillator_body(corner, run, [(code, CALIBRATION_VCTRL)], lambda _: values, stop, saved),
                   minutes=10)
        values = running_values(table(corner.folder / _file(run, code, CALIBRATION_VCTRL)))
    return values


def running_start(corner, pool=None):
    """The calibrated Start at this corner, its two codes side by side in pool where one is given."""
    if pool is None:
        return Start(*(calibrate(corner, f"calibration{code}_", code) for code in CALIBRATION_CODES))
    runs = [pool.submit(calibrate, corner, f"calibration{code}_", code) for code in CALIBRATION_CODES]
    return Start(*(run.result() for run in runs))


def biased_body(corner, name, points, temp):
    """oscillator_body at its own temperature, with the oscillator and its loads fed by the real bias block in
    place of the ideal 100 uA sources."""
    body = oscillator_body(corner, name, points).split("\n")
    fed = {line.split()[2] for line in body if line[:1].lower() == "i" and line.split()[1] == "vdda"}
    if not fed or not fed <= set(CONSUMERS):
        raise ValueError(f"the oscillator deck feeds {sorted(fed)}, not outputs of the bias block")
    body = [line for line in body if not (line[:1].lower() == "i" and line.split()[2] in fed)]
    bias = [line for line in bias_block() if line.split()[0] not in {f"xq{node}" for node in fed}]
    check = ["op", f"let vbe_{name} = v(xbias.core_x)", f"print vbe_{name}"]
    control = body.index(".control")
    return "\n".join(["vvdd vdd 0 {vdd}", f".temp {temp:g}", *bias, *body[:control + 1], *check,
                      *body[control + 1:]])
