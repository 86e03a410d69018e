import pytest

from etalif import blocks


def test_limits_give_the_three_corners():
    corners = blocks.corners()
    assert list(corners) == ["tt", "ss", "ff"]
    assert (corners["ss"]["vdd"], corners["ss"]["temp"]) == (1.7, -40)


def test_typical_header_keeps_the_nominal_passives():
    header = blocks.corner_header(blocks.corners()["tt"])
    assert "parameters_fet_tt.spice" in header and "parameters_res_nom.spice" in header
    assert ".temp 27" in header and ".param vdd=1.8" in header


@pytest.mark.parametrize("name, level", [("ss", "high"), ("ff", "low")])
def test_corner_header_swaps_in_its_passives(name, level):
    header = blocks.corner_header(blocks.corners()[name])
    assert "parameters_fet_%s.spice" % name in header
    assert "parameters_res_%s.spice" % level in header and "parameters_cap_%s.spice" % level in header
    assert "res_%s__cap_%s.spice" % (level, level) in header
    assert "_nom.spice" not in header and "res_typical" not in header


def test_header_takes_temperature_and_supply_overrides():
    header = blocks.corner_header(blocks.corners()["ss"], temp=85, vdd=1.7)
    assert ".temp 85" in header and ".param vdd=1.7" in header


@pytest.mark.parametrize("name, level", [("ss", "low"), ("ff", "high")])
def test_passives_cross_the_process(name, level):
    header = blocks.corner_header(blocks.corners()[name], passives=level)
    assert "parameters_fet_%s.spice" % name in header
    assert "parameters_res_%s.spice" % level in header and "parameters_cap_%s.spice" % level in header
    assert "res_%s__cap_%s.spice" % (level, level) in header


def test_typical_passives_at_a_slow_process():
    header = blocks.corner_header(blocks.corners()["ss"], passives="typical")
    assert "parameters_fet_ss.spice" in header
    assert "parameters_res_nom.spice" in header and "res_typical__cap_typical.spice" in header
    assert "_high" not in header


def test_unknown_passives_fail(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.corner_header(blocks.corners()["tt"], passives="nominal")


def test_unknown_process_fails():
    with pytest.raises(blocks.BlockError):
        blocks.model_cards({"name": "x", "process": "nokit", "vdd": 1.8, "temp": 27})


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(blocks.BlockError):
        blocks.kit_library()


def test_deck_that_prints_nothing_fails(tmp_path):
    deck = tmp_path / "silent.sp"
    deck.write_text("silent deck\n.include corner.spice\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n")
    with pytest.raises(blocks.BlockError):
        blocks.run(deck, "tt", runs=tmp_path / "runs")


def test_deck_figures_are_read(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\n.include corner.spice\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 1k\n"
                    ".control\nop\nlet half_v = v(b)\nprint half_v\n.endc\n.end\n")
    assert blocks.run(deck, "ss", runs=tmp_path / "runs")["half_v"] == pytest.approx(0.85)


def test_crossed_passives_run_in_a_folder_of_their_own(tmp_path):
    deck = tmp_path / "poly.sp"
    deck.write_text("poly resistor\n.include corner.spice\nv1 a 0 1\n"
                    "xr a 0 0 sky130_fd_pr__res_high_po W=1 L=10\n"
                    ".control\nop\nlet current_ua = -1e6*i(v1)\nprint current_ua\n.endc\n.end\n")
    low = blocks.run(deck, "ss", runs=tmp_path / "runs", passives="low")["current_ua"]
    high = blocks.run(deck, "ss", runs=tmp_path / "runs")["current_ua"]
    assert low > 1.1 * high
    assert (tmp_path / "runs" / "poly_ss_rclow" / "corner.spice").is_file()
