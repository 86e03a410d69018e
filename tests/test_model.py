import math

import numpy as np
import pytest

from etalif import model, prototype


# TRANSFER FIT
def transfer(gm, g3, span=0.4, step=0.01):
    v = np.arange(-span, span + step / 2, step)
    # an offset and a second-order term, which the odd part must drop
    return v, 2e-7 + gm * v + 3e-5 * v ** 2 + g3 * v ** 3


@pytest.mark.parametrize("gm, g3", [(100e-6, -8e-6), (50e-6, -16e-6)])
def test_fit_recovers_a_cubic(gm, g3):
    v, i = transfer(gm, g3)
    fitted = model.fit_odd_cubic(v, i, 0.2)
    assert fitted[0] == pytest.approx(gm, rel=1e-6)
    assert fitted[1] == pytest.approx(g3, rel=1e-6)


def test_fit_takes_an_unordered_sweep():
    v, i = transfer(100e-6, -8e-6)
    order = np.random.default_rng(1).permutation(v.size)
    assert model.fit_odd_cubic(v[order], i[order], 0.2)[1] == pytest.approx(-8e-6, rel=1e-6)


def test_fit_of_a_one_sided_sweep_fails():
    v, i = transfer(100e-6, -8e-6)
    with pytest.raises(model.ModelError):
        model.fit_odd_cubic(v[v >= 0], i[v >= 0], 0.2)


def test_fit_of_a_short_or_garbled_sweep_fails():
    v, i = transfer(100e-6, -8e-6, span=0.02)
    with pytest.raises(model.ModelError):
        model.fit_odd_cubic(v, i, 0.2)
    v, i = transfer(100e-6, -8e-6)
    i[3] = math.nan
    with pytest.raises(model.ModelError):
        model.fit_odd_cubic(v, i, 0.2)


# CHANNEL
def test_every_ladder_group_has_a_design_size():
    sizes = model.design_sizes()
    assert set(sizes) == {group for group, _, _ in model.LADDER}
    assert sizes["termination"] == (8.034, 20.48, 340)


def test_model_channel_holds_nine_cells_and_the_drawn_arrays():
    parameters = {group: dict.fromkeys(model.PARAMETERS, 1.0) for group, _, _ in model.LADDER}
    parameters["ifa"] = dict.fromkeys(model.PARAMETERS, 1.0)
    text = model.channel_netlist(parameters, {"g": 0.0, "c": 50e-15})
    cells = [line for line in text.splitlines() if line.startswith("n")]
    assert len(cells) == 10
    counts = prototype.unit_counts()
    for name in ("c1", "c3", "cx2"):
        assert f"x{name}a" in text and f"m={counts[name]}" in text
    assert "rtest" not in text
