from pathlib import Path

import pytest

from lacos import oscillator
from lacos.spice import Corner


def corner():
    return Corner("tt", "tt", 1.2, 1.5, 27.0, "", Path("."), Path("header.spice"), Path("cells.spice"))


def test_biased_body_feeds_the_oscillator_and_loads_from_the_bias_block():
    lines = oscillator.biased_body(corner(), "cold", [(14, 0.6)], -40).split("\n")
    sources = [line for line in lines if line[:1] == "i"]
    assert sources == []
    assert sum(line.startswith("xbias ") for line in lines) == 1
    diodes = {line.split()[0] for line in lines if line.startswith("xqib_")}
    assert diodes == {"xqib_div3"}
    assert ".temp -40" in lines
    assert lines.index(".temp -40") < lines.index(".control")
    assert lines.index("op") < min(index for index, line in enumerate(lines) if line.startswith("tran "))


def test_biased_body_refuses_a_deck_fed_elsewhere(monkeypatch):
    monkeypatch.setattr(oscillator, "oscillator_body", lambda *args: "ibvco vdda ib_other 100u\n.control\n.endc")
    with pytest.raises(ValueError):
        oscillator.biased_body(corner(), "cold", [(14, 0.6)], -40)
