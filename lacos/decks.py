from pathlib import Path

BIAS = Path(__file__).resolve().parents[1] / "circuits" / "bias.sp"
TOP = Path(__file__).resolve().parents[1] / "circuits" / "lacos.sp"
CONSUMERS = ("ib_vco", "ib_div1", "ib_div2", "ib_div3", "ib_buf")
TAPS = ("vlo", "vlo_inner", "vhi_inner", "vhi")
PORTS = "ib_pump ib_window " + " ".join(CONSUMERS) + " vmid " + " ".join(TAPS) + " vdd vdda 0"


def bias_block(window=True, fed=(), nets=None):
    """The bias block with each 100 uA output into an HBT diode, as its consumers take it, but for the outputs
    named in fed, which the deck's own consumers take. nets moves outputs onto nets of the deck's choosing (port
    name to net name), each still with its diode. With window, the window block's input diode and comparator
    gates stand on ib_window and the taps; without it the caller instances the window block itself. ib_pump is
    left to the caller."""
    nets = nets or {}
    ports = " ".join(nets.get(port, port) for port in PORTS.split())
    lines = [f"xbias {ports} bias",
             *(f"xq{nets.get(name, name)} {nets.get(name, name)} {nets.get(name, name)} 0 0 npn13G2 Nx=1"
               for name in CONSUMERS if name not in fed)]
    if window:
        lines += ["xmwindow ib_window ib_window 0 0 sg13_lv_nmos w=10u l=4u ng=1",
                  *(f"c{name} {name} 0 50f" for name in TAPS)]
    return lines


def bias_equivalent(core_vdd, vmid):
    """The two bias outputs that a deck with the pump and no window uses, at their operating point: the bias
    block's own pump reference device with its gate held at core_vdd, and vmid from a source. Nothing else of the
    block is simulated. The device is read from circuits/bias.sp, the schematic, even once the block is drawn."""
    found = [line.split("$")[0].split() for line in BIAS.read_text().splitlines() if line.startswith("xm_out_pump ")]
    if len(found) != 1:
        raise ValueError(f"{BIAS} holds {len(found)} xm_out_pump devices, not one")
    device = found[0]
    if device[1:5] != ["ib_pump", "core_vdd", "vdd", "vdd"]:
        raise ValueError(f"{BIAS}: xm_out_pump is not wired ib_pump core_vdd vdd vdd")
    return [f"vcore_vdd core_vdd 0 {core_vdd:.9f}", " ".join(device), f"vvmid vmid 0 {vmid:.9f}"]


def divider_stage(instance):
    """The sizing of one CML divider stage (xdiv1, xdiv2 or xdiv3), as its parameter text, read from the top
    schematic circuits/lacos.sp, so that every deck holding the stage sizes it as the product does."""
    found = [line.split("$")[0].split() for line in TOP.read_text().splitlines() if line.startswith(f"{instance} ")]
    if len(found) != 1:
        raise ValueError(f"{TOP} holds {len(found)} {instance} instances, not one")
    words = found[0]
    if len(words) < 9 or words[8] != "cmldiv" or not all("=" in word for word in words[9:]):
        raise ValueError(f"{TOP}: {instance} is not a cmldiv instance with its parameters")
    return " ".join(words[9:])
