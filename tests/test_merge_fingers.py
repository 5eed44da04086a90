import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from merge_fingers import MergeError, merge, number, parse, schematic_instances  # noqa: E402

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


SCHEMATIC = """.subckt cell d g s vss
xm_one d g s vss sg13_lv_nmos w=20u l=8u ng=2  $ one instance of two fingers
xm_left s g x vss sg13_lv_nmos w=10u l=8u ng=1
xm_right x g s vss sg13_lv_nmos w=10u l=8u ng=1
.ends cell
"""


def test_schematic_instances_keep_their_own_devices():
    instances = schematic_instances(SCHEMATIC, "cell")
    lines = [FINGER.format(0, "d", "s", "1p", "1p"), FINGER.format(1, "s", "d", "1p", "1p"),
             FINGER.format(2, "x", "s", "1p", "1p"), FINGER.format(3, "s", "x", "1p", "1p")]
    found = [parse(line) for line in merge(lines, instances) if line.startswith("X")]
    by_nets = sorted((sorted({nets[0], nets[2]}), params["ng"], number(params["w"])) for _, nets, _, params in found)
    assert by_nets == [(["d", "s"], "2", pytest.approx(20e-6)), (["s", "x"], "1", pytest.approx(10e-6)),
                       (["s", "x"], "1", pytest.approx(10e-6))]
    assert len({name for name, *_ in found}) == 3


def test_without_the_schematic_parallel_instances_join():
    lines = [FINGER.format(2, "x", "s", "1p", "1p"), FINGER.format(3, "s", "x", "1p", "1p")]
    assert len(devices(lines)) == 1


def test_drawn_and_schematic_widths_must_agree():
    instances = schematic_instances(SCHEMATIC, "cell")
    lines = [FINGER.format(0, "d", "s", "1p", "1p"), FINGER.format(2, "x", "s", "1p", "1p"),
             FINGER.format(3, "s", "x", "1p", "1p")]
    with pytest.raises(MergeError):
        merge(lines, instances)  # one finger of xm_one missing
    with pytest.raises(MergeError):
        merge(lines + [FINGER.format(1, "d", "s", "1p", "1p"), FINGER.format(4, "d", "y", "1p", "1p")], instances)
    with pytest.raises(MergeError):
        schematic_instances(SCHEMATIC, "other")


def test_shared_out_instances_take_the_schematic_drain():
    instances = schematic_instances(SCHEMATIC, "cell")
    lines = [FINGER.format(0, "s", "d", "1p", "1p"), FINGER.format(1, "d", "s", "1p", "1p"),
             FINGER.format(2, "s", "x", "1p", "1p"), FINGER.format(3, "x", "s", "1p", "1p")]
    found = sorted((nets[0], nets[2]) for _, nets, _, _ in (parse(line) for line in merge(lines, instances)
                                                            if line.startswith("X")))
    assert found == [("d", "s"), ("s", "x"), ("x", "s")]
