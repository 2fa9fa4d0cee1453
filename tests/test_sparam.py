import numpy as np
import pytest
import skrf

from legook.sparam import mu_factor, s11_max_db, load


def two_port(s11, s21, s12, s22, freqs):
    s = np.zeros((len(freqs), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="hz"), s=s, z0=50)


def test_mu_of_matched_attenuator():
    # 6 dB matched pad: mu = 1 / |S12 S21| = 4
    s = np.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    assert mu_factor(s)[0] == pytest.approx(4.0)


def test_mu_below_one_for_reflection_gain():
    s = np.array([[[1.2, 0.01], [3.0, 0.3]]], dtype=complex)
    assert mu_factor(s)[0] < 0


def test_mu_of_unilateral_amplifier_depends_on_output_match():
    s = np.array([[[0.5, 0], [10, 0.5]], [[0.5, 0], [10, 0.8]]], dtype=complex)
    assert mu_factor(s) == pytest.approx([2.0, 1.25])


def test_s11_worst_in_band_either_order():
    freqs = np.array([57e9, 58e9, 60e9, 63e9, 64e9])
    rising = two_port(np.array([0.9, 0.1, 0.2, 0.4, 0.9]), 1, 0, 0, freqs)
    falling = two_port(np.array([0.9, 0.4, 0.2, 0.1, 0.9]), 1, 0, 0, freqs)
    assert s11_max_db(rising, 58e9, 63e9) == pytest.approx(20 * np.log10(0.4))
    assert s11_max_db(falling, 58e9, 63e9) == pytest.approx(20 * np.log10(0.4))


def test_empty_band_fails():
    net = two_port(np.array([0.1, 0.1]), 1, 0, 0, np.array([1e9, 2e9]))
    with pytest.raises(ValueError):
        s11_max_db(net, 58e9, 63e9)


def test_garbled_touchstone_fails(tmp_path):
    path = tmp_path / "bad.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0 nan\n")
    with pytest.raises(Exception):
        load(str(path))
