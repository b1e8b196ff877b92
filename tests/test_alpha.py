import math

import numpy as np
import pytest

from ebesh import alpha
from ebesh.spectrum import column_pair, read_wrdata


def exponential(tau=20e-9, initial=0.4, final=1.2, points=300, span=245e-9, seed=3):
    times = np.sort(np.random.default_rng(seed).uniform(0, span, points))
    times[0] = 0.0
    return times, final + (initial - final) * np.exp(-times / tau)


def test_fit_recovers_rising_step():
    times, values = exponential()
    fit = alpha.fit_settling(times, values)
    assert fit.tau == pytest.approx(20e-9, rel=1e-6)
    assert fit.final == pytest.approx(1.2, abs=1e-9)
    assert fit.initial == pytest.approx(0.4, abs=1e-9)
    assert fit.alpha(245e-9) == pytest.approx(math.exp(-245 / 20), rel=1e-5)


def test_fit_recovers_falling_step_with_later_start():
    times, values = exponential(tau=7e-9, initial=1.2, final=0.4)
    fit = alpha.fit_settling(times + 1e-6, values)
    assert fit.tau == pytest.approx(7e-9, rel=1e-6)
    assert fit.final == pytest.approx(0.4, abs=1e-9)
    assert fit.initial == pytest.approx(1.2, abs=1e-9)


def test_fit_of_simulated_rc_step(cases):
    # 1 kohm into 10 pF, input step at 10 ns, written by ngspice wrdata
    times, values = column_pair(read_wrdata(cases / "rc_step.txt"), 2)
    after = times >= 10.2e-9
    fit = alpha.fit_settling(times[after], values[after])
    assert fit.tau == pytest.approx(10e-9, rel=2e-3)
    assert fit.final == pytest.approx(1.2, abs=1e-4)


def test_alpha_is_exp_of_minus_t_over_tau():
    assert alpha.alpha(245e-9, 20e-9) == pytest.approx(4.7851e-6, rel=1e-4)
    assert alpha.alpha(20e-9, 20e-9) == pytest.approx(math.exp(-1))


@pytest.mark.parametrize("t_track, tau", [(0, 1e-9), (1e-9, 0), (1e-9, -1e-9), (math.nan, 1e-9), (1e-9, math.inf)])
def test_alpha_rejects_bad_times(t_track, tau):
    with pytest.raises(ValueError):
        alpha.alpha(t_track, tau)


def test_track_gain_matches_the_recursion():
    value = 0.3
    assert alpha.track_gain(value, 0.0) == pytest.approx(1.0)
    assert alpha.track_gain(value) == pytest.approx((1 - value) / (1 + value))

    # v(n) = alpha*v(n-1) + (1-alpha)*vin with vin alternating at Nyquist
    held = 0.0
    for n in range(200):
        held = value * held + (1 - value) * (-1) ** n
    assert abs(held) == pytest.approx(0.7 / 1.3, rel=1e-9)


def test_track_gain_rejects_alpha_outside_range():
    with pytest.raises(ValueError):
        alpha.track_gain(1.0)
    with pytest.raises(ValueError):
        alpha.track_gain(-0.1)


def test_fit_rejects_short_nan_and_unordered():
    times, values = exponential()
    with pytest.raises(ValueError, match="at least 4"):
        alpha.fit_settling(times[:3], values[:3])
    broken = values.copy()
    broken[10] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        alpha.fit_settling(times, broken)
    with pytest.raises(ValueError, match="increasing"):
        alpha.fit_settling(times[::-1], values[::-1])
    with pytest.raises(ValueError, match="equal length"):
        alpha.fit_settling(times, values[:-1])


def test_fit_rejects_what_is_not_a_settling_step():
    times = np.linspace(0, 245e-9, 100)
    with pytest.raises(ValueError):
        alpha.fit_settling(times, np.full_like(times, 0.8))
    with pytest.raises(ValueError):
        alpha.fit_settling(times, 0.4 + times / 245e-9)
    with pytest.raises(ValueError, match="not an exponential"):
        alpha.fit_settling(times, 0.8 + 0.4 * np.sin(2 * math.pi * times / 40e-9))


def test_budget_per_corner_from_own_kit_values(cases):
    kit = cases / "kit"
    slow = alpha.corner_budget({"name": "ss_cold", "cap": "high"}, kit)
    typical = alpha.corner_budget({"name": "tt"}, kit)

    # area capacitance 2.4 against 2.0 fF/um2 in the case files
    assert slow.cs == pytest.approx(1.8e-12)
    assert slow.t_track == pytest.approx(235e-9)
    assert slow.r_total == pytest.approx(14488.6, rel=1e-4)
    assert slow.ron_switches == pytest.approx(13488.6, rel=1e-4)
    assert slow.swing_target == pytest.approx(64.92, rel=1e-3)
    assert slow.swing_limit == pytest.approx(182.98, rel=1e-3)
    assert typical.cs == pytest.approx(1.5e-12)
    assert typical.t_track == pytest.approx(245e-9)
    assert typical.ron_switches == pytest.approx(17126.2, rel=1e-4)
    assert typical.swing_target == pytest.approx(77.91, rel=1e-3)


def test_budget_meets_the_alpha_law_exactly():
    row = alpha.corner_budget({"name": "tt"})
    assert alpha.alpha(row.t_track, row.r_total * row.cs) == pytest.approx(2.0 ** -13, rel=1e-9)


def test_kit_area_capacitance():
    assert alpha.mim_area_capacitance("nom") == pytest.approx(2.0e-15)
    assert alpha.mim_area_capacitance("high") == pytest.approx(2.23e-15)
    assert alpha.mim_area_capacitance("low") == pytest.approx(1.78e-15)


def test_project_limits_give_every_corner():
    rows = {row.corner: row for row in alpha.budgets()}
    assert set(rows) == {"tt", "ss_cold", "ff_hot"}
    assert rows["ss_cold"].ron_switches == pytest.approx(14593, rel=1e-3)
    assert rows["ss_cold"].swing_target == pytest.approx(69.9, rel=1e-3)
    assert rows["ff_hot"].cs == pytest.approx(1.335e-12)
    assert min(rows.values(), key=lambda row: row.ron_switches).corner == "ss_cold"


def test_unreadable_kit_raises(cases, tmp_path):
    with pytest.raises(ValueError, match="can't read"):
        alpha.mim_area_capacitance("nom", tmp_path)
    with pytest.raises(ValueError, match="2 times"):
        alpha.mim_area_capacitance("low", cases / "kit")
    with pytest.raises(ValueError, match="unknown"):
        alpha.mim_area_capacitance("medium", cases / "kit")
    garbled = tmp_path / "continuous"
    garbled.mkdir()
    (garbled / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = {two fF}\n")
    with pytest.raises(ValueError, match="can't read sw_cap_mim_ca"):
        alpha.mim_area_capacitance("nom", tmp_path)


def test_bad_limits_raise(tmp_path):
    with pytest.raises(ValueError, match="can't read"):
        alpha.budgets(tmp_path / "absent.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[[corner]\nname = \n")
    with pytest.raises(ValueError, match="can't read"):
        alpha.budgets(broken)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(ValueError, match="no \\[\\[corner\\]\\]"):
        alpha.budgets(empty)


def test_command_prints_a_row_per_corner(capsys):
    assert alpha.main([]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert lines[0].split()[0] == "corner"
    slow = next(line.split() for line in lines if line.startswith("ss_cold"))
    assert slow[1:] == ["235", "1.6725", "15.59", "14.59", "69.9", "196.9"]


def test_command_fails_on_missing_limits(tmp_path, capsys):
    assert alpha.main([str(tmp_path / "absent.toml")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "can't read" in captured.err
