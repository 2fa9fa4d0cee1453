import numpy as np
import pytest

from legook import trim
from legook.envelope import MeasureError

CODES = [31, 24, 16, 8, 4, 0]
END = 2e-9


def record(dbm_by_code, follower_ma=2.0, driver_ib_ua=-3.0):
    plots = {}
    for code in CODES:
        t = np.arange(0, END, 0.4e-12)
        amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm_by_code[code] / 10))
        n = t.size
        plots[code] = {
            "time": t,
            "v(rf_out)": amplitude * np.sin(2 * np.pi * 60e9 * t),
            "@q.xdut.xbias.xqfcb1.qnpn13g2[ie]": np.full(n, -0.5e-3 * follower_ma * (1 if code == 31 else 3)),
            "@q.xdut.xbias.xqfcb2.qnpn13g2[ie]": np.full(n, -0.5e-3 * follower_ma * (1 if code == 31 else 3)),
            "@q.xdut.xcore.xdriver.xq1.qnpn13g2[ib]": np.full(n, driver_ib_ua * 1e-6),
        }
    return plots


POWER = {31: 9.0, 24: 7.0, 16: 5.0, 8: 3.0, 4: 1.0, 0: -1.0}


def test_known_levels_and_step():
    figures = trim.measure(record(POWER), END)
    assert figures["pout_code0_dbm"] == pytest.approx(-1.0, abs=0.05)
    assert figures["pout_fs_dbm"] == pytest.approx(9.0, abs=0.05)
    assert figures["pout_code16_dbm"] == pytest.approx(5.0, abs=0.05)
    assert figures["monotonic"] == 1
    # 2 to 4 dBm spans 4 to 8 (0.5 dB a code) and 8 to 16 (0.25 dB a code)
    assert figures["step_3dbm_db"] == pytest.approx(0.5, abs=0.02)
    assert figures["vcb_follower_ma"] == pytest.approx(2.0)
    assert figures["driver_ib_ua"] == pytest.approx(-3.0)


def test_steeper_segment_wins_in_either_place():
    low_steep = dict(POWER)
    high_steep = {**POWER, 0: 1.5, 4: 2.5, 8: 3.0, 16: 6.0}
    # 0 to 4: 0.25, 4 to 8: 0.125 and 8 to 16: 0.375 dB a code; 4 to 8 is the worst of POWER
    assert trim.measure(record(high_steep), END)["step_3dbm_db"] == pytest.approx(0.375, abs=0.02)
    assert trim.measure(record(low_steep), END)["step_3dbm_db"] == pytest.approx(0.5, abs=0.02)


def test_falling_output_is_not_monotonic():
    figures = trim.measure(record({**POWER, 16: 8.0}), END)
    assert figures["monotonic"] == 0


def test_no_code_near_three_dbm_takes_the_nearest_segment():
    power = {31: 11.0, 24: 10.0, 16: 9.0, 8: 7.0, 4: 6.0, 0: 4.8}
    # 0 to 4 ends nearest to 3 dBm: 0.3 dB a code
    assert trim.measure(record(power), END)["step_3dbm_db"] == pytest.approx(0.3, abs=0.02)


def test_missing_output_fails():
    data = record(POWER)
    del data[16]["v(rf_out)"]
    with pytest.raises(ValueError):
        trim.measure(data, END)


def test_one_code_is_not_enough():
    with pytest.raises(ValueError):
        trim.measure({31: record(POWER)[31]}, END)


def test_a_longer_record_is_read_at_its_own_end():
    data = record(POWER)
    # code 0 runs three times as long and settles 4 dB lower after 2 ns
    t = np.arange(0, 3 * END, 0.4e-12)
    settled = np.where(t < END, 3.0, -1.0)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (settled / 10))
    data[0] = {"time": t, "v(rf_out)": amplitude * np.sin(2 * np.pi * 60e9 * t)}
    figures = trim.measure(data, END)
    assert figures["pout_code0_dbm"] == pytest.approx(-1.0, abs=0.05)
    assert figures["pout_fs_dbm"] == pytest.approx(9.0, abs=0.05)


def test_a_record_shorter_than_asked_fails():
    data = record(POWER)
    data[4] = {key: value[: value.size // 2] for key, value in data[4].items()}
    with pytest.raises(ValueError):
        trim.measure(data, END)


def test_currents_are_averaged_over_time_not_over_samples():
    data = record(POWER)
    # the solver's steps crowd in one half of each carrier period: 2 samples where the
    # base current is +1.04 mA, 20 where it is -1 mA; over time it averages +20 uA
    period, gap = 1 / 60e9, 1e-16
    times, values = [], []
    for k in range(int(round(END / period))):
        start = k * period
        times += [start + gap, start + 0.5 * period - gap]
        values += [1.04e-3, 1.04e-3]
        times += list(np.linspace(start + 0.5 * period + gap, start + period - gap, 20))
        values += [-1.0e-3] * 20
    t, base = np.array(times), np.array(values)
    n = t.size
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (POWER[31] / 10))
    data[31] = {
        "time": t,
        "v(rf_out)": amplitude * np.sin(2 * np.pi * 60e9 * t),
        "@q.xdut.xbias.xqfcb1.qnpn13g2[ie]": np.full(n, -1e-3),
        "@q.xdut.xbias.xqfcb2.qnpn13g2[ie]": np.full(n, -1e-3),
        "@q.xdut.xcore.xdriver.xq1.qnpn13g2[ib]": base,
    }
    figures = trim.measure(data, END)
    assert np.mean(base) < -0.5e-3
    assert figures["driver_ib_ua"] == pytest.approx(20.0, abs=2.0)
    assert figures["vcb_follower_ma"] == pytest.approx(2.0)


# STEP FROM THE DAC LAW

def law(steps_db):
    """i_trim at 32 codes from 31 steps in dB, 250 uA at code 0."""
    return 250e-6 * 10 ** (np.concatenate([[0.0], np.cumsum(steps_db)]) / 20)


def uniform(big_at=None, big_db=0.6):
    steps = np.full(31, 0.3)
    if big_at is not None:
        steps[big_at] = big_db
    return steps


def test_law_step_takes_the_steeper_segment_and_the_largest_dac_step_in_range():
    power = {0: 0.0, 16: 3.0, 31: 6.0}
    # x rises 4.8 dB to code 16 with the big step below it and 4.5 dB after: slopes
    # 0.588 and 0.667; the big step (codes 2 to 3) lies under 2 dBm
    assert trim.step_by_law(power, law(uniform(big_at=2)), 2.0, 4.0) == pytest.approx(0.667 * 0.3, abs=0.003)
    # the big step at codes 20 to 21 (3.75 to 4.13 dBm): both slopes 3 / 4.8
    assert trim.step_by_law(power, law(uniform(big_at=20)), 2.0, 4.0) == pytest.approx(3 / 4.8 * 0.6, abs=0.003)


def test_law_step_steeper_segment_in_either_place():
    steps = uniform()
    below = {0: 0.0, 16: 3.0, 31: 4.0}
    above = {0: 2.0, 16: 3.0, 31: 6.0}
    # 16 codes of 0.3 dB below code 16 and 15 above
    assert trim.step_by_law(below, law(steps), 2.0, 4.0) == pytest.approx(3.0 / 4.8 * 0.3, abs=0.003)
    assert trim.step_by_law(above, law(steps), 2.0, 4.0) == pytest.approx(3.0 / 4.5 * 0.3, abs=0.003)


def test_law_step_far_from_range_takes_the_nearest_segment():
    power = {0: 5.0, 10: 7.0, 31: 9.0}
    # 0 to 10 is nearest: 2 dB over 3 dB of i_trim
    assert trim.step_by_law(power, law(uniform()), 2.0, 4.0) == pytest.approx(2.0 / 3.0 * 0.3, abs=0.003)


def test_middle_code_is_nearest_three_dbm():
    assert trim.middle_code({0: 0.0, 31: 9.3}, law(uniform())) == 10
    assert trim.middle_code({0: -3.0, 31: 6.3}, law(uniform())) == 20
    # never an end code
    assert trim.middle_code({0: 4.0, 31: 12.0}, law(uniform())) == 1
    assert trim.middle_code({0: -9.0, 31: 1.0}, law(uniform())) == 30


def test_measure_with_law_reports_law_step_and_currents():
    data = record(POWER)
    plots = {code: data[code] for code in (31, 8, 0)}
    figures = trim.measure(plots, END, law(uniform()))
    # 0 to 8: 4 dB over 2.4 dB of i_trim; 8 to 31: 6 dB over 6.9 dB
    assert figures["step_3dbm_db"] == pytest.approx(4.0 / 2.4 * 0.3, abs=0.005)
    assert figures["itrim_code0_ua"] == pytest.approx(250.0)
    assert figures["itrim_fs_ua"] == pytest.approx(250.0 * 10 ** (9.3 / 20), rel=1e-6)


def test_law_that_falls_or_is_short_fails():
    power = {0: 0.0, 16: 3.0, 31: 6.0}
    falling = law(uniform())
    falling[5] = falling[4] * 0.99
    with pytest.raises(ValueError):
        trim.step_by_law(power, falling, 2.0, 4.0)
    with pytest.raises(ValueError):
        trim.step_by_law(power, law(uniform())[:31], 2.0, 4.0)
    with pytest.raises(ValueError):
        trim.middle_code({4: 0.0, 31: 6.0}, law(uniform()))
    broken = law(uniform())
    broken[7] = np.nan
    with pytest.raises(ValueError):
        trim.interpolate(power, broken)


def test_law_control_runs_the_staircase_without_the_carrier():
    lines = trim.law_control().splitlines()
    assert lines.index("alterparam carrier = 0") < lines.index("reset") < lines.index("tran 1n 6.4e-06 0 1n")


def test_law_body_steps_the_code_source():
    body = "* bench\nVcode code 0 0\nBcode0 code0_src 0 v = 1\n"
    line = trim.law_body(body).splitlines()[1]
    assert line.startswith("Vcode code 0 pwl(0 0 1.98e-07 0 2e-07 1 3.98e-07 1 4e-07 2 ")
    assert line.endswith("6.2e-06 31)")
    with pytest.raises(ValueError):
        trim.law_body("* bench\nBcode0 code0_src 0 v = 1\n")


def staircase(level_of_code, hold=200e-9):
    """A law run: i_trim settles at each code with a 10 ns time constant."""
    t = np.arange(0, 32 * hold + 1e-12, 0.5e-9)
    code = np.minimum(31, np.floor(t / hold))
    target = np.array([level_of_code(c) for c in code])
    start = np.array([level_of_code(max(0, c - 1)) for c in code])
    age = t - code * hold
    trim_a = target + (start - target) * np.exp(-age / 10e-9)
    return {"time": t, "i(v.xdut.vdac_trim)": trim_a, "i(v.xdut.vdac_det)": np.full(t.size, -40e-6),
            "v(xdut.vb_pa)": 0.8 + 0.001 * code}


def test_law_is_read_settled_at_the_end_of_each_hold():
    trim_a, det_a, ends = trim.law_from_staircase(staircase(lambda c: 1e-6 * (100 + 10 * c)))
    assert trim_a.size == 32 and det_a.size == 32
    assert trim_a[0] == pytest.approx(100e-6, rel=1e-4)
    assert trim_a[7] == pytest.approx(170e-6, rel=1e-4)
    assert trim_a[31] == pytest.approx(410e-6, rel=1e-4)
    assert det_a[31] == pytest.approx(-40e-6)
    plot = staircase(lambda c: 1e-6 * (100 + 10 * c))
    assert plot["v(xdut.vb_pa)"][ends[5]] == pytest.approx(0.805)


def test_law_run_that_stops_early_or_without_a_probe_fails():
    plot = staircase(lambda c: 1e-6 * (100 + 10 * c))
    short = {key: value[: value.size // 2] for key, value in plot.items()}
    with pytest.raises(ValueError):
        trim.law_from_staircase(short)
    del plot["i(v.xdut.vdac_det)"]
    with pytest.raises(ValueError):
        trim.law_from_staircase(plot)