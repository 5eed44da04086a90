CONSUMERS = ("ib_vco", "ib_div1", "ib_div2", "ib_div3", "ib_buf")
TAPS = ("vlo", "vlo_inner", "vhi_inner", "vhi")
PORTS = "ib_pump ib_window " + " ".join(CONSUMERS) + " vmid " + " ".join(TAPS) + " vdd vdda 0"


def bias_block():
    """The bias block with each 100 uA output into an HBT diode, as its consumers take it, and the window
    references into their comparator inputs. ib_window goes into an NMOS diode that stands in for the window
    block's input until that block is built. ib_pump is left to the caller."""
    return [f"xbias {PORTS} bias",
            *(f"xq{name} {name} {name} 0 0 npn13G2 Nx=1" for name in CONSUMERS),
            "xmwindow ib_window ib_window 0 0 sg13_lv_nmos w=10u l=4u ng=1",
            *(f"c{name} {name} 0 50f" for name in TAPS)]
