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
