from . import measure
from .decks import CONSUMERS, bias_block
from .spice import table

STEP = 1.25e-12  # 50 points a 16 GHz cycle
SETTLE = 1.5e-9
STOP = 3.5e-9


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
        "xdiv1 outp outn d1p d1n ib_div1 vdda 0 cmldiv ntail=25 nx=2 lload=1.35u cside=10u wsw=0.8u lshift=15u",
        "xdiv2 d1p d1n d2p d2n ib_div2 vdda 0 cmldiv ntail=6 nx=1 lload=6.5u cside=20u wsw=6u lshift=6u",
        "rd2 d2p d2n 2k",
        "xbuf outp outn clkp clkn ib_buf vdda 0 outbuf",
        "rconv clkp clkn 100",
        "cconvp clkp 0 150f",
        "cconvn clkn 0 150f",
    ])


def _file(name, code, vctrl):
    return f"{name}_c{code}_v{round(vctrl * 1000)}.dat"


def oscillator_body(corner, name, points):
    lines = ["vvdda vdda 0 {vdda}", "vvc vctrl 0 0.6", "ibvco vdda ib_vco 100u"]
    lines += [f"vb{bit} b{bit} 0 0" for bit in range(5)]
    lines += ["xvco vctrl b4 b3 b2 b1 b0 ib_vco outp outn vdda 0 vco", load_lines(),
              ".options method=trap", ".ic v(outp)={vdda+0.1} v(outn)={vdda-0.1}",
              ".control", "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn)"]
    for code, vctrl in points:
        for bit, level in zip((4, 3, 2, 1, 0), bits(code)):
            lines.append(f"alter vb{bit} dc = {level * corner.vdd}")
        lines += [f"alter vvc dc = {vctrl}", f"tran {STEP:.3e} {STOP:.3e} 0 {STEP:.3e}",
                  f"wrdata {_file(name, code, vctrl)} v(outp) v(outn)", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def read_frequency(corner, name, code, vctrl):
    data = table(corner.folder / _file(name, code, vctrl))
    return measure.frequency(data["time"], data["v(outp)"] - data["v(outn)"], 0.0, start=SETTLE, least=20)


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
