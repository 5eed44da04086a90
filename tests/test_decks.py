import pytest

from lacos import decks


@pytest.mark.parametrize("text", [
    ".subckt bias ib_pump core_vdd vdd\n.ends bias\n",
    "xm_out_pump ib_pump core_vdd vdd vdd sg13_lv_pmos w=1u l=1u\nxm_out_pump ib_pump core_vdd vdd vdd sg13_lv_pmos w=1u l=1u\n",
    "xm_out_pump ib_pump gate vdda vdda sg13_lv_pmos w=1u l=1u\n",
])
def test_bias_equivalent_refuses_a_block_without_one_pump_reference(tmp_path, monkeypatch, text):
    path = tmp_path / "bias.sp"
    path.write_text(text)
    monkeypatch.setattr(decks, "BIAS", path)
    with pytest.raises(ValueError):
        decks.bias_equivalent(0.63, 0.6)


def test_bias_equivalent_copies_the_device_and_its_operating_point(tmp_path, monkeypatch):
    path = tmp_path / "bias.sp"
    path.write_text("xm_out_pump ib_pump core_vdd vdd vdd sg13_lv_pmos w=3u l=2u ng=2  $ comment\n")
    monkeypatch.setattr(decks, "BIAS", path)
    assert decks.bias_equivalent(0.625, 0.59) == ["vcore_vdd core_vdd 0 0.625000000",
                                                  "xm_out_pump ib_pump core_vdd vdd vdd sg13_lv_pmos w=3u l=2u ng=2",
                                                  "vvmid vmid 0 0.590000000"]


def test_divider_stage_reads_the_parameters_and_drops_the_comment(tmp_path, monkeypatch):
    path = tmp_path / "lacos.sp"
    path.write_text("xdiv2 d1p d1n d2p d2n ib_div2 vdda vss cmldiv ntail=4 nx=1 lload=16u  $ 400 uA\n")
    monkeypatch.setattr(decks, "TOP", path)
    assert decks.divider_stage("xdiv2") == "ntail=4 nx=1 lload=16u"


@pytest.mark.parametrize("text", [
    "",
    "xdiv2 d1p d1n d2p d2n ib_div2 vdda vss cmldiv ntail=4\nxdiv2 d1p d1n d2p d2n ib_div2 vdda vss cmldiv ntail=6\n",
    "xdiv2 d1p d1n d2p d2n ib_div2 vdda vss outbuf ntail=4\n",
    "xdiv2 d1p d1n d2p d2n ib_div2 vdda vss cmldiv ntail=4 nx\n",
])
def test_divider_stage_refuses_a_top_without_one_sized_stage(tmp_path, monkeypatch, text):
    path = tmp_path / "lacos.sp"
    path.write_text(text)
    monkeypatch.setattr(decks, "TOP", path)
    with pytest.raises(ValueError):
        decks.divider_stage("xdiv2")


def test_hand_run_decks_size_each_divider_stage_as_the_top_schematic():
    """The block decks under benches/ are plain text that ngspice runs by hand; their stages must match."""
    root = decks.TOP.parents[1]
    stages = {"xdiv1": "xd1", "xdiv2": "xd2", "xdiv3": "xd3"}
    seen = 0
    for deck in sorted((root / "benches").rglob("*.sp")):
        for line in deck.read_text().splitlines():
            words = line.split("$")[0].split(";")[0].split()
            if len(words) > 9 and words[8] == "cmldiv":
                name = next(stage for stage, short in stages.items() if words[0] in (stage, short))
                assert " ".join(words[9:]) == decks.divider_stage(name), f"{deck.name}: {line}"
                seen += 1
    assert seen >= 5
