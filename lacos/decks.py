CONSUMERS = ("ib_vco", "ib_div1", "ib_div2", "ib_div3", "ib_buf")


def bias_block(fed=()):
    """The bias block with each 100 uA output into an HBT diode, as its consumers take it, and the window
    references into their comparator inputs. Outputs named in fed are left to the deck's own consumers."""
    return ["xbias ib_pump ib_vco ib_div1 ib_div2 ib_div3 ib_buf vmid vlo vhi vdd vdda 0 bias",
            *(f"xq{name} {name} {name} 0 0 npn13G2 Nx=1" for name in CONSUMERS if name not in fed),
            "clo vlo 0 50f", "chi vhi 0 50f"]
