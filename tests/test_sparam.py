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


def write(network, path):
    network.write_touchstone(str(path))


@pytest.mark.parametrize("full, low", [(0.2, 0.4), (0.4, 0.2)])
def test_main_takes_the_worse_code_either_way(tmp_path, capsys, full, low):
    from legook.sparam import main
    freqs = np.array([1e9, 58e9, 60e9, 63e9, 110e9])
    write(two_port(np.full(5, full), 3.0, 0.01, np.full(5, 0.5), freqs), tmp_path / "on.s2p")
    write(two_port(np.full(5, low), 3.0, 0.01, np.full(5, 0.9), freqs), tmp_path / "on_code0.s2p")
    write(two_port(np.full(5, 0.5), 0.01, 0.01, np.full(5, 0.5), freqs), tmp_path / "off.s2p")
    assert main(["--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["s11_max_db"]) == pytest.approx(20 * np.log10(0.4), abs=1e-3)
    assert float(figures["s11_full_scale_db"]) == pytest.approx(20 * np.log10(full), abs=1e-3)
    # the code-0 sweep's output match is the poorer, so its mu is the lower
    mu_low = mu_factor(two_port(np.full(1, low), 3.0, 0.01, np.full(1, 0.9), freqs[:1]).s)[0]
    assert float(figures["mu_on_min"]) == pytest.approx(mu_low, rel=1e-4)
    assert float(figures["s21_on_db"]) == pytest.approx(20 * np.log10(3.0), abs=1e-3)


def test_main_fails_without_the_code_zero_sweep(tmp_path):
    from legook.sparam import main
    freqs = np.array([1e9, 60e9])
    write(two_port(np.full(2, 0.2), 3.0, 0.01, np.full(2, 0.5), freqs), tmp_path / "on.s2p")
    write(two_port(np.full(2, 0.2), 3.0, 0.01, np.full(2, 0.5), freqs), tmp_path / "off.s2p")
    assert main(["--dir", str(tmp_path)]) == 1
