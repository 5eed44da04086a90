import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, model, noise
from .decks import bias_block, divider_stage
from .oscillator import bits, load_lines
from .spice import table

ROOT = Path(__file__).resolve().parents[1]
KICKS = 20
KICK_SPACING = 5  # cycles
KICK_CHARGE = 2e-15  # into outp and out of outn, about 1.5% of the tank's charge swing
KICK_WIDTH = 2e-12
STEPS = 200  # a cycle
SETTLE = 1.2e-9
BIAS_POINTS = 8
HARMONICS = 3
SENSE_STEP = 1.25e-12
SENSE_STOP = 3.5e-9
SENSE_SETTLE = 2e-9
# Currents pushed into the varactor plates and drawn from the tail, each alone, for the tuning sensitivities
INJECTIONS = (("iinjlow", "0 xvco.vplatelow", 10e-6), ("iinjmid", "0 xvco.vplatemid", 10e-6),
              ("iinjhigh", "0 xvco.vplatehigh", 10e-6), ("iinjtail", "xvco.tail 0", 250e-6))
PLATES = ("low", "mid", "high")
SLOW = (1e4, 1e5, 1e6, 1e7, 1e8)
EDGE_WHITE = 1e9
GRID = np.logspace(4, 8, 161)

# Oscillator devices by source, tried in order
OSCILLATOR_GROUPS = [
    ("vco_tail", r"xvco\.(xmtail|xmref)$"),
    ("vco_pair", r"xvco\.xq[12]$"),
    ("vco_coil", r"xvco\.xcoil$"),
    ("vco_varactor", r"xvco\.(xrv|xmvar|xcv)"),
    ("vco_plate", r"xvco\.(xmp2|xmpplate|xmcopyplate|xroffset|xmdiode|xrs|xcplate)"),
    ("vco_base", r"xvco\.(xrb|xqbias|xrt|xmp3|xcbb|xcc)"),
    ("vco_bank", r"xvco\.(xsw|xrd|xcb|xcfixed)"),
    ("vco_bias", r"(xvco\.(xmcopy|xmp1)|xbias\.|xqib_|xmwindow|xmpump_load)"),
    ("vco_loads", r"(xdiv|xbuf|rconv|rd2)"),
]
PUMP_GROUPS = [("pump", r"xpump(\.|$)"), ("pump_bias", r"(xbias\.|xqib_|xmwindow)")]
FILTER_GROUPS = [("filter", r"xfilter(\.|$)"), ("leak", r"rleak$")]


# DECK LINES
def oscillator_lines(corner, code, vctrl, bias_input):
    """The oscillator at a code and control voltage with its real loads, fed from an ideal 100 uA or from the
    bias block."""
    lines = ["vvdda vdda 0 {vdda}", f"vvc vctrl 0 {vctrl:.5f}"]
    lines += [f"vb{bit} b{bit} 0 {level * corner.vdd}" for bit, level in zip((4, 3, 2, 1, 0), bits(code))]
    if bias_input:
        lines += ["vvdd vdd 0 {vdd}", *bias_lines("ib_vco"),
                  "xmpump_load ib_pump ib_pump 0 0 sg13_lv_nmos w=20u l=8u ng=2"]
    else:
        lines.append("ibvco vdda ib_vco 100u")
    lines += ["xvco vctrl b4 b3 b2 b1 b0 ib_vco outp outn vdda 0 vco", load_lines()]
    return lines


def bias_lines(vco):
    """The bias block with its oscillator output on net vco and every other vdda output into an HBT diode on a net
    of its own, so that the deck's ideal sources feed the blocks under test."""
    nets = {"ib_vco": vco, "ib_div1": "ib_d1", "ib_div2": "ib_d2", "ib_div3": "ib_d3", "ib_buf": "ib_b"}
    return bias_block(fed=("ib_vco",) if vco == "ib_vco" else (), nets=nets)


def kick_times(carrier):
    period = 1.0 / carrier
    offsets = (np.arange(KICKS) * 0.6180339887) % 1.0
    return SETTLE + np.arange(KICKS) * KICK_SPACING * period + offsets * period


def kick_source(times):
    rate = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {rate:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    shape = " ".join(points)
    return [f"ikickp 0 outp pwl({shape})", f"ikickn outn 0 pwl({shape})"]


def isf_body(corner, code, vctrl, carrier, kicked):
    period = 1.0 / carrier
    step = period / STEPS
    stop = SETTLE + (KICKS * KICK_SPACING + 0.5) * period
    name = "isf_kicked" if kicked else "isf_free"
    lines = oscillator_lines(corner, code, vctrl, False)
    if kicked:
        lines += kick_source(kick_times(carrier))
    probes = "v(outp) v(outn)" + ("" if kicked else " v(xvco.basep) v(xvco.basen)")
    lines += [".options method=trap", ".ic v(outp)={vdda+0.1} v(outn)={vdda-0.1}",
              ".control", "set wr_singlescale", "set wr_vecnames", f"save {probes}",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {name}.dat {probes}", "destroy all"]
    lines.append(".endc")
    return name, "\n".join(lines)


def noise_control(analyses):
    """Control lines for single-frequency noise analyses, each summary between markers."""
    lines = []
    for tag, output, frequency, setup in analyses:
        lines += setup
        lines += [f"noise {output} vin lin 1 {frequency:.6e} {frequency:.6e} 1", f"echo @@begin {tag}", "print all",
                  "echo @@end", "destroy all"]
    return lines


# OSCILLATOR
def run_isf(corner, code, vctrl, carrier):
    """Impulse sensitivity (s/C) at the kicks' phases, and the node voltages at the bias points of one cycle."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        decks = [isf_body(corner, code, vctrl, carrier, kicked) for kicked in (False, True)]
        jobs = [pool.submit(corner.run, name, "oscillator kicks", body, 30) for name, body in decks]
        for job in jobs:
            job.result()
    free, kicked = table(corner.folder / "isf_free.dat"), table(corner.folder / "isf_kicked.dat")
    differential = free["v(outp)"] - free["v(outn)"]
    rising = measure.crossings(free["time"], differential, 0.0, "rise")
    period = measure.period(rising[rising > SETTLE / 2], 20)

    def both(data):
        swing = data["v(outp)"] - data["v(outn)"]
        return np.sort(np.concatenate([measure.crossings(data["time"], swing, 0.0, edge) for edge in ("rise", "fall")]))

    times = kick_times(carrier)
    middles = times + KICK_WIDTH / 2
    shifts = noise.kick_shifts(middles, both(kicked), both(free), period, (KICK_SPACING - 1) * period)
    phases = noise.kick_phases(middles, rising, period)
    sensitivity = shifts / KICK_CHARGE

    # BIAS POINTS, one cycle before the first kick
    start = rising[rising < times[0] - period][-1]
    instants = start + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    names = ("v(outp)", "v(outn)", "v(xvco.basep)", "v(xvco.basen)")
    points = [{name: float(np.interp(instant, free["time"], free[name])) for name in names} for instant in instants]

    return {"phases": phases, "sensitivity": sensitivity, "period": period, "points": np.arange(BIAS_POINTS) /
            BIAS_POINTS, "bias": points}


def run_oscillator_noise(corner, code, vctrl, carrier, bias_points):
    """Differential short-circuit noise current of the tank at each bias point, near the carrier, by group."""
    lines = oscillator_lines(corner, code, vctrl, True)
    lines += ["vhp outp 0 dc 1", "vhn outn 0 dc 1", "vhbp xvco.basep 0 dc 1", "vhbn xvco.basen 0 dc 1",
              "hsp s1 0 vhp 0.5", "hsn sense s1 vhn -0.5", "vin vin 0 dc 0 ac 1", "rin vin 0 1k", ".control"]
    analyses = []
    for index, point in enumerate(bias_points):
        setup = [f"alter vhp dc = {point['v(outp)']:.6f}", f"alter vhn dc = {point['v(outn)']:.6f}",
                 f"alter vhbp dc = {point['v(xvco.basep)']:.6f}", f"alter vhbn dc = {point['v(xvco.basen)']:.6f}"]
        analyses.append((f"near{index}", "v(sense)", carrier, setup))
    lines += noise_control(analyses) + [".endc"]
    log = corner.run("noise_near", "oscillator noise at the bias points of a cycle", "\n".join(lines))
    found = noise.blocks(log)
    return [noise.grouped_power(noise.device_densities(found[f"near{index}"]), OSCILLATOR_GROUPS)
            for index in range(len(bias_points))]


def tuning_sensitivities(corner, code, vctrl):
    """Frequency against each varactor plate (Hz/V, both gates of a slice) and against current drawn from the
    tail node (Hz/A), from transients with a current pushed into one plate or drawn from the tail, solved against
    the plate shifts that each push gives at the operating point."""
    lines = oscillator_lines(corner, code, vctrl, False)
    lines += [f"{name} {nodes} dc 0" for name, nodes, _ in INJECTIONS]
    lines += [".options method=trap", ".ic v(outp)={vdda+0.1} v(outn)={vdda-0.1}", ".control", "set wr_singlescale",
              "set wr_vecnames"]
    runs = [None] + list(range(len(INJECTIONS)))
    for run, active in enumerate(runs):
        lines += [f"alter {name} dc = {size if index == active else 0:.4e}"
                  for index, (name, _, size) in enumerate(INJECTIONS)]
        lines += ["op", f"echo @@begin op{run}", *(f"print v(xvco.vplate{plate})" for plate in PLATES), "echo @@end"]
    for run, active in enumerate(runs):
        lines += [f"alter {name} dc = {size if index == active else 0:.4e}"
                  for index, (name, _, size) in enumerate(INJECTIONS)]
        lines += ["save v(outp) v(outn)", f"tran {SENSE_STEP:.3e} {SENSE_STOP:.3e} 0 {SENSE_STEP:.3e}",
                  f"wrdata sense{run}.dat v(outp) v(outn)", "destroy all"]
    lines.append(".endc")
    found = noise.blocks(corner.run("sense", "oscillator tuning sensitivities", "\n".join(lines)))
    frequencies, shifts = [], []
    for run, active in enumerate(runs):
        data = table(corner.folder / f"sense{run}.dat")
        frequencies.append(measure.frequency(data["time"], data["v(outp)"] - data["v(outn)"], 0.0,
                                             start=SENSE_SETTLE, least=20))
        plates = [found[f"op{run}"][f"v(xvco.vplate{plate})"] for plate in PLATES]
        shifts.append(plates + [INJECTIONS[-1][2] if active == len(INJECTIONS) - 1 else 0.0])
    moves = np.array(shifts[1:]) - np.array(shifts[0])
    gains = np.linalg.solve(moves, np.array(frequencies[1:]) - frequencies[0])
    return dict(zip(PLATES + ("tail",), gains)), frequencies[0]


def run_oscillator_slow_noise(corner, code, vctrl, gains):
    """Slow frequency noise (Hz^2/Hz) at the DC operating point by group: every gate voltage and the tail
    current, each times its tuning sensitivity, summed by VCVS and CCVS into one output in MHz."""
    lines = oscillator_lines(corner, code, vctrl, True)
    # Below the carrier the coil ties the tank to vdda, so holds at vdda change nothing and carry the pair's
    # common-mode current. The tail push is repeated here to refer that current to the push of the sensitivity run.
    push = INJECTIONS[-1][2]
    lines += ["vhp outp 0 dc {vdda}", "vhn outn 0 dc {vdda}", "iinjtail xvco.tail 0 dc 0", "vin vin 0 dc 0 ac 1",
              "rin vin 0 1k"]
    previous = "0"
    for plate in PLATES:
        for side in "pn":
            lines.append(f"egate{plate}{side} sum{plate}{side} {previous} xvco.gate{plate}{side} 0 "
                         f"{gains[plate] / 2e6:.6e}")
            previous = f"sum{plate}{side}"
    lines += [f"htailp sumtail {previous} vhp 1", "htailn tuning sumtail vhn 1", ".control",
              "op", f"alter iinjtail dc = {push:.4e}", "op", "alter iinjtail dc = 0",
              f"let tailgain = {gains['tail'] / 1e6 * push:.6e} / ((op2.i(vhp) + op2.i(vhn)) - (op1.i(vhp) + op1.i(vhn)))",
              "alter htailp gain = $&tailgain", "alter htailn gain = $&tailgain",
              "echo @@begin gain", "print tailgain", "echo @@end"]
    analyses = [(f"slow{index}", "v(tuning)", frequency, []) for index, frequency in enumerate(SLOW)]
    lines += noise_control(analyses) + [".endc"]
    found = noise.blocks(corner.run("noise_slow", "oscillator slow noise", "\n".join(lines)))
    if not found["gain"]["tailgain"] * gains["tail"] < 0:
        raise measure.MeasureError("the tail push did not reach the tank holds")
    spectra = []
    for index in range(len(SLOW)):
        power = noise.grouped_power(noise.device_densities(found[f"slow{index}"]), OSCILLATOR_GROUPS)
        # At low frequency the coil is a short to vdda, and its loss resistance moves only the holds.
        power["vco_coil"] = 0.0
        spectra.append({label: value * 1e12 for label, value in power.items()})
    return spectra


# IN BAND
def run_inband_noise(corner, vlock):
    """Pump output current noise with both sources on at the lock voltage, and the filter's voltage noise."""
    lines = ["vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}", *bias_block(),
             "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0", "ven en 0 {vdd}", "vpreset preset 0 0",
             "xpump up upb dn dnb en preset vmid ib_pump vctrl vdd 0 pump", f"vhold vctrl 0 dc {vlock:.5f}",
             "hpump spump 0 vhold 1",
             "xfilter fvctrl 0 filter", "rleak fvctrl 0 1g",
             "vin vin 0 dc 0 ac 1", "rin vin 0 1k", ".control"]
    analyses = [(f"{key}{index}", output, frequency, []) for key, output in (("pump", "v(spump)"),
                                                                            ("filter", "v(fvctrl)"))
                for index, frequency in enumerate(SLOW)]
    lines += noise_control(analyses) + [".endc"]
    found = noise.blocks(corner.run("noise_inband", "pump and filter noise", "\n".join(lines)))
    pump = [noise.grouped_power(noise.device_densities(found[f"pump{index}"]), PUMP_GROUPS) for index in range(len(SLOW))]
    filt = [noise.grouped_power(noise.device_densities(found[f"filter{index}"]), FILTER_GROUPS)
            for index in range(len(SLOW))]
    return pump, filt


# EDGE PATHS
EDGE_STOP = 5.5e-9
EDGE_STEP = 1.25e-12
# Cell and port nets of each block on the edge paths
BLOCKS = {
    "xrefrx": ("refrx", {"in": "ref_in", "ref": "ref"}),
    "xpfd": ("pfd", {"ref": "ref", "fb": "fb", "rst": "rst", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"}),
    "xdiv1": ("cmldiv", {"inp": "outp", "inn": "outn", "outp": "d1p", "outn": "d1n", "ibias": "ib_div1"}),
    "xdiv2": ("cmldiv", {"inp": "d1p", "inn": "d1n", "outp": "d2p", "outn": "d2n", "ibias": "ib_div2"}),
    "xdiv3": ("cmldiv", {"inp": "d2p", "inn": "d2n", "outp": "d3p", "outn": "d3n", "ibias": "ib_div3"}),
    "xconv": ("cml2cmos", {"inp": "d3p", "inn": "d3n", "out": "c2g"}),
    "xtspc1": ("tspcdiv", {"clk": "c2g", "out": "c1g", "outb": "c1gb"}),
    "xtspc2": ("tspcdiv", {"clk": "c1g", "out": "fb", "outb": "fbb"}),
}
PARAMETERS = {instance: divider_stage(instance) for instance in ("xdiv1", "xdiv2", "xdiv3")}
# (group, instance, output nodes) in the order that an edge passes them
REFERENCE_PATH = [("refrx", "xrefrx", ("first",)), ("refrx", "xrefrx", ("second",)), ("refrx", "xrefrx", ("ref",)),
                  ("pfd", "xpfd", ("ref_y",)), ("pfd", "xpfd", ("up_q",)), ("pfd", "xpfd", ("up_a",)),
                  ("pfd", "xpfd", ("up_b",)), ("pfd", "xpfd", ("up_c",)), ("pfd", "xpfd", ("up",))]
FEEDBACK_PATH = [("dividers", "xdiv1", ("outp", "outn")), ("dividers", "xdiv2", ("outp", "outn")),
                 ("dividers", "xdiv3", ("outp", "outn")),
                 ("dividers", "xconv", ("an", "ap")), ("dividers", "xconv", ("gp",)),
                 ("dividers", "xconv", ("bp",)), ("dividers", "xconv", ("cp",)), ("dividers", "xconv", ("ep",)),
                 ("dividers", "xconv", ("out",)),
                 ("dividers", "xtspc1", ("b",)), ("dividers", "xtspc1", ("q",)), ("dividers", "xtspc1", ("outb",)),
                 ("dividers", "xtspc1", ("out",)),
                 ("dividers", "xtspc2", ("b",)), ("dividers", "xtspc2", ("q",)), ("dividers", "xtspc2", ("outb",)),
                 ("dividers", "xtspc2", ("out",)),
                 ("pfd", "xpfd", ("fb_y",)), ("pfd", "xpfd", ("dn_q",)), ("pfd", "xpfd", ("dn_wide",)),
                 ("pfd", "xpfd", ("dn",))]
SUPPLIES = {"vdd": "vdd", "vdda": "vdda", "vss": "0"}


def subcircuit(cell):
    """Ports and the nodes that drive a gate or a base inside a cell, read from its netlist."""
    lines = (ROOT / "circuits" / f"{cell}.sp").read_text().lower().splitlines()
    inside, ports, gates = False, [], set()
    for line in lines:
        words = line.split(";")[0].split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == cell:
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif inside and words[0] == ".ends":
            break
        elif inside and words[0].startswith("x") and len(words) > 5:
            if words[5] in ("sg13_lv_nmos", "sg13_lv_pmos") or words[5] == "npn13g2":
                gates.add(words[2])
    if not ports:
        raise measure.MeasureError(f"no subcircuit {cell} in circuits/{cell}.sp")
    return ports, sorted(gates)


def node_name(instance, node):
    """The deck's name for a node of a block: its port net, or the instance's internal node."""
    cell, nets = BLOCKS[instance]
    ports, _ = subcircuit(cell)
    if node in ports:
        return nets.get(node, SUPPLIES.get(node, node))
    return f"{instance}.{node}"


def signal_nodes(instance):
    """Every port and gate node of a block but its supplies."""
    cell, _ = BLOCKS[instance]
    ports, gates = subcircuit(cell)
    return [node for node in dict.fromkeys(ports + gates) if node not in SUPPLIES]


def reference_source(reference):
    period, rise = 1.0 / reference, 80e-12
    points = [(0, 0), (rise / 2, 0.4), (period / 2 - rise / 2, 0.4), (period / 2 + rise / 2, -0.4),
              (period - rise / 2, -0.4), (period, 0)]
    shape = " ".join(f"{time:.6e} {volts}" for time, volts in points)
    return [f"vref refsrc 0 pwl({shape}) r=0 td={period / 4:.6e}", "rref refsrc ref_in 50"]


def edge_body(corner, code, vctrl, reference):
    lines = ["vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}", f"vvc vctrl 0 {vctrl:.5f}", "ibvco vdda ib_vco 100u",
             *(f"vb{bit} b{bit} 0 {level * corner.vdd}" for bit, level in zip((4, 3, 2, 1, 0), bits(code))),
             "xvco vctrl b4 b3 b2 b1 b0 ib_vco outp outn vdda 0 vco",
             "ibdiv1 vdda ib_div1 100u", "ibdiv2 vdda ib_div2 100u", "ibdiv3 vdda ib_div3 100u",
             "ibbuf vdda ib_buf 100u", "xbuf outp outn clkp clkn ib_buf vdda 0 outbuf", "rconv clkp clkn 100",
             "cconvp clkp 0 150f", "cconvn clkn 0 150f", "cw_fb fb 0 10f", "cw_ref ref 0 10f",
             *reference_source(reference), "vrst rst 0 pwl(0 {vdd} 1e-9 {vdd} 1.05e-9 0)", "ven en 0 {vdd}",
             "vpreset preset 0 0",
             *bias_lines("ib_v"),
             "xpump up upb dn dnb en preset vmid ib_pump vctrl_pump vdd 0 pump", f"vpump vctrl_pump 0 {vctrl:.5f}"]
    for instance, (cell, nets) in BLOCKS.items():
        ports, _ = subcircuit(cell)
        lines.append(f"{instance} {' '.join(nets.get(port, SUPPLIES.get(port)) for port in ports)} {cell} "
                     f"{PARAMETERS.get(instance, '')}")
    probes = sorted({f"v({node_name(instance, node)})" for instance in BLOCKS for node in signal_nodes(instance)})
    lines += [".options method=trap", ".ic v(outp)={vdda+0.1} v(outn)={vdda-0.1}", ".control", "set wr_singlescale",
              "set wr_vecnames", f"save {' '.join(probes)}", f"tran {EDGE_STEP:.3e} {EDGE_STOP:.3e} 0 {EDGE_STEP:.3e}",
              f"wrdata edges.dat {' '.join(probes)}", ".endc"]
    return "\n".join(lines)


def edge_instants(data, vdd):
    """For each stage of both paths, the instant of the crossing that times the PFD's edge and the time over which
    noise gathers on it. Each stage's crossing is the last one before the next stage's."""
    def trace(name):
        if name not in data:
            raise measure.MeasureError(f"the edge run has no {name}")
        return data[name]

    time = trace("time")
    found = []
    for path, final in ((REFERENCE_PATH, "v(up)"), (FEEDBACK_PATH, "v(dn)")):
        edges = measure.crossings(time, trace(final), vdd / 2, "rise")
        if edges.size == 0:
            raise measure.MeasureError(f"{final} never rises in the edge run")
        limit = edges[-1] + 1e-12
        stages = []
        for group, instance, outputs in reversed(path):
            wave = trace(f"v({node_name(instance, outputs[0])})")
            if len(outputs) == 2:
                wave = wave - trace(f"v({node_name(instance, outputs[1])})")
            settled = time > time[-1] - 4e-9
            low, high = float(wave[settled].min()), float(wave[settled].max())
            times = np.concatenate([measure.crossings(time, wave, 0.5 * (low + high), edge) for edge in ("rise", "fall")])
            times = times[times < limit]
            if times.size == 0:
                raise measure.MeasureError(f"{instance}.{outputs[0]} does not cross before {limit * 1e9:.3f} ns")
            instant = float(times.max())
            slew = abs(float(np.interp(instant + 0.5e-12, time, wave) - np.interp(instant - 0.5e-12, time, wave))) / 1e-12
            if slew <= 0 or high <= low:
                raise measure.MeasureError(f"{instance}.{outputs[0]} has no slope at its crossing")
            # Noise counts from the start of the output's swing to its crossing, half the swing at the crossing's slew.
            stages.append({"group": group, "instance": instance, "outputs": outputs, "instant": instant,
                           "transition": 0.5 * (high - low) / slew})
            limit = instant
        found += reversed(stages)
    return found


def held_stage_lines(index, stage, data):
    """A copy of the stage's block with every port and gate node held at its value at the crossing, and the
    output's short-circuit current on node sense<index>."""
    instance = stage["instance"]
    cell, nets = BLOCKS[instance]
    ports, _ = subcircuit(cell)
    copy = f"xs{index}"

    def local(node):
        if node in SUPPLIES:
            return SUPPLIES[node]
        return f"s{index}_{node}" if node in ports else f"{copy}.{node}"

    lines = [f"{copy} {' '.join(local(port) for port in ports)} {cell} {PARAMETERS.get(instance, '')}"]
    holds = {}
    for count, node in enumerate(signal_nodes(instance)):
        value = float(np.interp(stage["instant"], data["time"], data[f"v({node_name(instance, node)})"]))
        holds[node] = f"vs{index}_{count}"
        lines.append(f"{holds[node]} {local(node)} 0 dc {value:.6f}")
    outputs = stage["outputs"]
    if len(outputs) == 1:
        lines.append(f"hs{index} sense{index} 0 {holds[outputs[0]]} 1")
    else:
        lines += [f"hs{index}p mid{index} 0 {holds[outputs[0]]} 0.5",
                  f"hs{index}n sense{index} mid{index} {holds[outputs[1]]} -0.5"]
    return lines


def run_edges(corner, code, vctrl, reference):
    """Timing PSD at the PFD from every switching stage of the reference and feedback paths, by group."""
    corner.run("edges", "edge paths", edge_body(corner, code, vctrl, reference), minutes=30)
    data = table(corner.folder / "edges.dat")
    stages = edge_instants(data, corner.vdd)
    frequencies = SLOW + (EDGE_WHITE,)

    def stage_deck(index):
        lines = ["vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}", "vin vin 0 dc 0 ac 1", "rin vin 0 1k",
                 *held_stage_lines(index, stages[index], data),
                 ".control", "op", "echo @@begin op", f"print v(sense{index})", "echo @@end"]
        for point, frequency in enumerate(frequencies):
            lines += [f"noise v(sense{index}) vin lin 1 {frequency:.6e} {frequency:.6e}",
                      f"echo @@begin f{point}", "print onoise_spectrum", "echo @@end", "destroy all"]
        lines.append(".endc")
        return noise.blocks(corner.run(f"stage{index}", "edge stage held at its crossing", "\n".join(lines)))

    # One small deck a stage: a noise analysis costs in proportion to every device of its deck.
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(stage_deck, range(len(stages))))
    timing = {}
    for index, stage in enumerate(stages):
        found = results[index]
        current = abs(found["op"][f"v(sense{index})"])
        densities = [found[f"f{point}"]["onoise_spectrum"] for point in range(len(frequencies))]
        white = densities[-1] ** 2
        psd = noise.edge_timing_psd(slow_psd(np.square(densities[:-1])), white, current, stage["transition"], reference)
        stage |= {"current": current, "white": white, "sigma": math.sqrt(white * stage["transition"] / 2) / current}
        timing[stage["group"]] = timing.get(stage["group"], 0.0) + psd
    return timing, stages


# ESTIMATE
def slow_psd(values):
    """A PSD given at the slow-noise frequencies, on the integration grid."""
    return noise.interpolate(np.array(SLOW), np.asarray(values, dtype=float), GRID)


def simulations(corner, code, vlock, carrier, reference):
    """Every run of the estimate, in four chains that share no runs and go side by side: the kicks and the noise
    at their bias points, the tuning sensitivities and the slow noise that they weight, the pump and filter noise,
    and the edge paths."""
    def oscillator():
        isf = run_isf(corner, code, vlock, carrier)
        return isf, run_oscillator_noise(corner, code, vlock, carrier, isf["bias"])

    def tuning():
        gains, _ = tuning_sensitivities(corner, code, vlock)
        return gains, run_oscillator_slow_noise(corner, code, vlock, gains)

    with ThreadPoolExecutor(max_workers=4) as pool:
        chains = [pool.submit(oscillator), pool.submit(run_edges, corner, code, vlock, reference),
                  pool.submit(tuning), pool.submit(run_inband_noise, corner, vlock)]
        (isf, near), edges, (gains, slow), inband = [chain.result() for chain in chains]
    return isf, near, gains, slow, inband, edges


def estimate(corner, loop, vlock, code, reset_delay, carrier):
    """Output phase PSD by source (rad^2/Hz on GRID) and the rms jitter of each."""
    gain = model.open_loop(loop, GRID, vctrl=vlock)
    kvco = loop.gain(vlock)
    icp = 0.5 * (loop.up(vlock) + loop.down(vlock))
    isf, near, gains, slow, (pump, filt), (edges, stages) = simulations(corner, code, vlock, carrier, loop.reference)

    coefficients = noise.fourier_fit(isf["phases"], isf["sensitivity"], HARMONICS)
    at_points = noise.fourier_value(coefficients, isf["points"])
    spectra = {}
    for label, _ in OSCILLATOR_GROUPS:
        white = noise.white_timing_psd(at_points, [point[label] for point in near], GRID) * (2 * np.pi * carrier) ** 2
        tuning = slow_psd([point[label] for point in slow])
        spectra[label] = noise.shaped(white + noise.tuning_phase_psd(tuning, GRID), gain, "oscillator")

    duty = reset_delay * loop.reference
    to_phase = (2 * np.pi * carrier) ** 2
    for label in ("pump", "pump_bias"):
        current = slow_psd([point[label] for point in pump])
        spectra[label] = noise.shaped(noise.pump_timing_psd(current, duty, icp, loop.reference) * to_phase, gain,
                                      "reference")
    spectra["filter"] = noise.shaped(noise.tuning_phase_psd(kvco ** 2 * slow_psd([point["filter"] for point in filt]),
                                                            GRID), gain, "oscillator")
    for label, timing in edges.items():
        spectra[label] = noise.shaped(timing * to_phase, gain, "reference")

    total = np.sum(list(spectra.values()), axis=0)
    oscillator = np.sum([spectra[label] for label, _ in OSCILLATOR_GROUPS], axis=0)
    jitter = {"vco": noise.rms_jitter(GRID, oscillator, carrier)}
    jitter |= {label: noise.rms_jitter(GRID, psd, carrier) for label, psd in spectra.items()}
    jitter["total"] = noise.rms_jitter(GRID, total, carrier)
    details = {"isf": isf, "coefficients": coefficients, "kvco": kvco, "icp": icp, "duty": duty, "gains": gains,
               "stages": stages}
    return spectra, total, jitter, details


def report(corner, loop, vlock, code, reset_delay, carrier):
    """Print the jitter estimate at this lock point and write its spectra."""
    spectra, total, jitter, details = estimate(corner, loop, vlock, code, reset_delay, carrier)
    noise.write_spectra(corner.folder / "phase_noise.csv", GRID, spectra)
    isf = details["isf"]
    rms = np.sqrt(np.mean(isf["sensitivity"] ** 2))
    residual = np.std(isf["sensitivity"] - noise.fourier_value(details["coefficients"], isf["phases"])) / rms
    print(f"# jitter: estimate from .noise device noise and simulated sensitivities, not a periodic noise analysis; "
          f"{carrier / 1e9:.1f} GHz, code {code}, {vlock:.3f} V, ISF rms {rms:.3g} s/C from {KICKS} kicks "
          f"(fit residual {100 * residual:.1f}%), pump duty {details['duty']:.3f}")
    gains = details["gains"]
    print(f"# tuning: plates {', '.join(f'{gains[plate] / 1e6:.0f}' for plate in PLATES)} MHz/V (low, mid, high), "
          f"tail {gains['tail'] / 1e9:.3f} MHz/mA")
    for label, value in jitter.items():
        if label != "total":
            print(f"jitter_{label}_ps = {value * 1e12:.4f}")
    print(f"jitter_ps = {jitter['total'] * 1e12:.4f}")
    return jitter
