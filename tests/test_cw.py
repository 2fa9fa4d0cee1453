import numpy as np
import pytest

from legook.cw import carrier_dbm


def test_window_power_of_a_stepped_carrier():
    t = np.arange(0, 2e-9, 0.4e-12)
    amplitude = np.where(t < 1e-9, 0.2, 0.4)
    plot = {"time": t, "v(rf_out)": amplitude * np.cos(2 * np.pi * 60e9 * t)}
    assert carrier_dbm(plot, 1.2e-9, 1.9e-9) == pytest.approx(10 * np.log10(0.16 / 100 / 1e-3), abs=0.05)
    assert carrier_dbm(plot, 0.2e-9, 0.9e-9) == pytest.approx(10 * np.log10(0.04 / 100 / 1e-3), abs=0.05)


def test_missing_node_fails():
    t = np.arange(0, 1e-9, 0.4e-12)
    with pytest.raises(ValueError):
        carrier_dbm({"time": t, "v(out)": np.sin(t)}, 0.2e-9, 0.8e-9)
