import math
import os
import subprocess

import numpy as np
import pytest

from legook import line

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_dc_resistance_is_the_sheet_resistance():
    # 0.011 ohm/sq: 100 um of a 4 um line is 25 squares
    assert line.dc_resistance(4e-6) * 100e-6 == pytest.approx(0.275, rel=1e-3)


def test_microstrip_per_length_values():
    inductance, resistance, capacitance = line.per_length(4e-6)
    assert inductance * 1e6 == pytest.approx(0.385, rel=0.03)      # pH/um
    assert resistance * 1e-3 == pytest.approx(15.2, rel=0.05)      # ohm/mm, skin loss at 60 GHz
    # a wider line has less of both
    wide = line.per_length(6e-6)
    assert wide[0] < inductance and wide[1] < resistance
    # an effective permittivity between 2 and the oxide's 4.1, from L and C
    effective = (3e8 * math.sqrt(inductance * capacitance)) ** 2
    assert 2.0 < effective < 4.1


def test_skin_loss_grows_as_root_frequency():
    r60, r240 = line.per_length(4e-6, 60e9)[1], line.per_length(4e-6, 240e9)[1]
    assert r240 / r60 == pytest.approx(2.0, rel=0.1)


def test_ladder_corner():
    # one section of 1 ohm with its corner at 1 GHz has half its resistance there
    inductance = 1 / (2 * math.pi * 1e9)
    assert np.real(line.ladder([1e9], 0.0, [(1.0, inductance)]))[0] == pytest.approx(0.5)
    assert np.real(line.ladder([0.0], 0.3, [(1.0, inductance)]))[0] == pytest.approx(0.3)


def test_fitted_ladder_follows_root_frequency():
    sections, error = line.fit_ladder(4e-6)
    assert error < 0.1
    r_ac = line.per_length(4e-6)[1]
    scaled = [(k * r_ac, k * r_ac / (2 * math.pi * corner * 1e9)) for k, corner in sections]
    real = np.real(line.ladder([15e9, 60e9, 150e9], line.dc_resistance(4e-6), scaled))
    assert real / r_ac == pytest.approx(np.sqrt([0.25, 1.0, 2.5]), rel=0.12)


def test_bad_sizes_fail():
    with pytest.raises(ValueError):
        line.per_length(0.0)
    with pytest.raises(ValueError):
        line.per_length(4e-6, frequency=-1.0)


def test_committed_model_is_the_generated_one(tmp_path):
    target = tmp_path / "line.spice"
    assert line.main([str(target)]) == 0
    with open(os.path.join(ROOT, "spice", "legook_line.spice")) as handle:
        assert handle.read() == target.read_text()
    assert line.main([str(tmp_path / "missing" / "line.spice")]) == 1


def test_model_impedance_in_ngspice(tmp_path):
    """100 um of a 4 um line at 60 GHz: about 38.5 pH and 1.5 ohm in series."""
    deck = tmp_path / "line.sp"
    deck.write_text(f"""* line model
.include {os.path.join(ROOT, "spice", "legook_line.spice")}
V1 a 0 dc 0 ac 1
Xl a b 0 inductor2 w=4e-6 s=2e-6 d=200e-6 nr_r=1
V2 b 0 dc 0
.control
ac lin 1 60e9 60e9
let z = v(a) / (-i(v1))
print real(z) imag(z)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line and line.split()[0] in ("real(z)", "imag(z)"))
    assert set(values) == {"real(z)", "imag(z)"}, result.stdout[-2000:]
    resistance, reactance = float(values["real(z)"]), float(values["imag(z)"])
    assert resistance == pytest.approx(1.52, rel=0.08)
    assert reactance / (2 * math.pi * 60e9) == pytest.approx(38.5e-12, rel=0.03)
