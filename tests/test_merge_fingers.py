import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from merge_fingers import MergeError, merge, number, parse  # noqa: E402

FINGER = "X{} {} g {} vss sg13_lv_nmos ad={} pd=2u as={} ps=3u w=10u l=8u pre_layout=0"


def devices(lines):
    return [parse(line) for line in merge(lines) if line.startswith("X")]


def test_two_fingers_join_with_summed_width_and_no_junctions():
    found = devices([".subckt a d g s vss", FINGER.format(0, "d", "s", "1p", "2p"),
                     FINGER.format(1, "d", "s", "1p", "2p"), ".ends a"])
    assert len(found) == 1
    name, nets, model, params = found[0]
    assert name == "X0" and nets == ("d", "g", "s", "vss") and model == "sg13_lv_nmos"
    assert params["ng"] == "2"
    assert number(params["w"]) == pytest.approx(20e-6)
    assert number(params["l"]) == pytest.approx(8e-6)
    assert not {"ad", "as", "pd", "ps"} & set(params)


def test_flipped_finger_joins_its_device():
    found = devices([FINGER.format(0, "d", "s", "1p", "2p"), FINGER.format(1, "s", "d", "5p", "7p"),
                     FINGER.format(2, "d", "s", "1p", "2p")])
    assert len(found) == 1
    assert found[0][3]["ng"] == "3" and number(found[0][3]["w"]) == pytest.approx(30e-6)


def test_fingers_on_other_nets_or_lengths_stay_apart():
    other_length = FINGER.format(2, "d", "s", "1p", "1p").replace("l=8u", "l=4u")
    found = devices([FINGER.format(0, "d", "s", "1p", "1p"), FINGER.format(1, "d", "x", "1p", "1p"), other_length])
    assert len(found) == 3


def test_other_lines_pass_unchanged_in_order():
    lines = ["* title", ".subckt a d vss", "C0 d vss 1f", FINGER.format(0, "d", "s", "1p", "1p"), ".ends a"]
    out = merge(lines)
    assert out[:3] == lines[:3] and out[-1] == ".ends a"


def test_garbled_device_fails():
    with pytest.raises(MergeError):
        merge(["X0 d g s vss sg13_lv_nmos w=10u l=8u pd"])
    with pytest.raises(MergeError):
        merge(["X0 d g s vss sg13_lv_nmos w=1x0u l=8u"])
