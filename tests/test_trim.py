import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ebesh import trim

ROOT = Path(__file__).resolve().parents[1]


def line(offset0, step):
    return lambda code: offset0 + code * step


@pytest.mark.parametrize("offset0, expected", [(2.7e-3, -4), (-2.0e-3, 3), (0.2e-3, 0), (-0.36e-3, 1)])
def test_pick_for_both_signs_and_both_orders(offset0, expected):
    offset = line(offset0, 0.7e-3)
    forward = trim.pick_code(-8, offset(-8), 8, offset(8))
    backward = trim.pick_code(8, offset(8), -8, offset(-8))
    assert forward.code == backward.code == expected
    assert forward.step == pytest.approx(0.7e-3)
    assert forward.offset0 == pytest.approx(offset0)


def test_pick_from_unsymmetric_codes():
    offset = line(-5.3e-3, 0.74e-3)
    assert trim.pick_code(0, offset(0), 3, offset(3)).code == 7


@pytest.mark.parametrize("codes_needed, expected", [(15.4, 15), (15.5, 15), (-15.5, -15), (-14.6, -15), (0.49, 0)])
def test_pick_at_the_ends_of_the_range(codes_needed, expected):
    offset = line(-codes_needed * 0.7e-3, 0.7e-3)
    assert trim.pick_code(-8, offset(-8), 8, offset(8)).code == expected


@pytest.mark.parametrize("codes_needed", [15.6, -15.6, 40.0])
def test_pick_outside_the_reach_raises(codes_needed):
    offset = line(-codes_needed * 0.7e-3, 0.7e-3)
    with pytest.raises(ValueError, match="outside the reach"):
        trim.pick_code(-8, offset(-8), 8, offset(8))


def test_pick_rejects_a_wrongly_signed_or_zero_step():
    with pytest.raises(ValueError, match="positive code must raise vout"):
        trim.pick_code(-8, 3e-3, 8, -3e-3)
    with pytest.raises(ValueError, match="positive code must raise vout"):
        trim.pick_code(8, -3e-3, -8, 3e-3)
    with pytest.raises(ValueError, match="positive code must raise vout"):
        trim.pick_code(-8, 1e-3, 8, 1e-3)


@pytest.mark.parametrize("arguments, reason", [
    ((8, 1e-3, 8, 2e-3), "one code"),
    ((-8, math.nan, 8, 2e-3), "finite"),
    ((-8, 1e-3, 8, math.inf), "finite"),
    ((-8, None, 8, 2e-3), "finite"),
    ((-8, "1e-3", 8, 2e-3), "finite"),
    ((-8.5, 1e-3, 8, 2e-3), "whole number"),
    ((-16, 1e-3, 8, 2e-3), "whole number"),
])
def test_pick_rejects_bad_measurements(arguments, reason):
    with pytest.raises(ValueError, match=reason):
        trim.pick_code(*arguments)


@pytest.mark.parametrize("code, pins", [
    (0, (0, 0, 0, 0, 0)),
    (1, (1, 0, 0, 0, 0)),
    (-1, (1, 0, 0, 0, 1)),
    (5, (1, 0, 1, 0, 0)),
    (-5, (1, 0, 1, 0, 1)),
    (8, (0, 0, 0, 1, 0)),
    (-15, (1, 1, 1, 1, 1)),
    (15, (1, 1, 1, 1, 0)),
])
def test_code_to_pins_is_sign_magnitude(code, pins):
    assert trim.code_to_pins(code) == pins


@pytest.mark.parametrize("code", [16, -16, 2.5, True, "3"])
def test_code_to_pins_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        trim.code_to_pins(code)


class Bench:
    def __init__(self, offsets):
        self.offsets = offsets
        self.rounds = []

    def __call__(self, codes):
        self.rounds.append(list(codes))
        return {code: self.offsets[code] for code in codes}


def table(offset0, step, bumps=None):
    offsets = {code: offset0 + code * step for code in range(-15, 16)}
    offsets.update(bumps or {})
    return offsets


def test_verify_keeps_the_best_code_in_one_round():
    bench = Bench(table(2.7e-3, 0.7e-3))
    code, offset, known = trim.verify(-4, bench)
    assert (code, offset) == (-4, pytest.approx(-0.1e-3))
    assert bench.rounds == [[-5, -4, -3]]


@pytest.mark.parametrize("offset0, bump, expected", [(3.1e-3, 0.9e-3, -5), (2.5e-3, -0.9e-3, -3)])
def test_verify_moves_to_a_better_neighbour_either_way(offset0, bump, expected):
    # code -4 reads 0.9 mV off its line, so the neighbour on the far side of zero wins
    bench = Bench(table(offset0, 0.7e-3, {-4: bump}))
    code, offset, _ = trim.verify(-4, bench)
    assert code == expected
    assert offset == pytest.approx(offset0 + expected * 0.7e-3)
    assert bench.rounds == [[-5, -4, -3], [2 * expected + 4]]


@pytest.mark.parametrize("sign", [1, -1])
def test_verify_stops_after_two_moves(sign):
    # a falling table makes every move look good, so only the count stops it
    offsets = {code: 1e-3 * (10 - sign * code) for code in range(-15, 16)}
    bench = Bench(offsets)
    code, _, _ = trim.verify(0, bench)
    assert code == sign * 2
    assert len(bench.rounds) == 2


def test_verify_reuses_earlier_measurements():
    offsets = table(0.5e-3, 0.7e-3)
    bench = Bench(offsets)
    code, _, known = trim.verify(-1, bench, known={0: offsets[0], 8: offsets[8]})
    assert code == -1
    assert bench.rounds == [[-2, -1]]
    assert set(known) == {-2, -1, 0, 8}


def test_verify_stays_inside_the_range():
    bench = Bench(table(-15.2 * 0.7e-3, 0.7e-3))
    code, _, _ = trim.verify(15, bench)
    assert code == 15
    assert bench.rounds == [[14, 15]]


def test_verify_rejects_missing_or_nan_measurements():
    with pytest.raises(ValueError, match="no offset came back for code -3"):
        trim.verify(-4, lambda codes: {code: 0.0 for code in codes if code != -3})
    with pytest.raises(ValueError, match="finite"):
        trim.verify(-4, lambda codes: {code: math.nan for code in codes})


def sweep(step=0.7e-3, offset=1.1e-3, bumps=None):
    values = {code: offset + code * step for code in range(-15, 16)}
    values.update(bumps or {})
    return values


@pytest.mark.parametrize("bumps, largest", [
    ({}, 0.7e-3),
    ({12: 1.1e-3 + 12 * 0.7e-3 + 0.3e-3}, 1.0e-3),
    ({-12: 1.1e-3 - 12 * 0.7e-3 - 0.3e-3}, 1.0e-3),
    ({1: 1.1e-3 + 1.9e-3}, 1.9e-3),
    ({-1: 1.1e-3 - 1.6e-3}, 1.6e-3),
])
def test_largest_step_finds_the_worst_at_either_end(bumps, largest):
    assert trim.largest_step(sweep(bumps=bumps)) == pytest.approx(largest)


def test_largest_step_counts_a_falling_step():
    values = sweep(bumps={7: 1.1e-3 + 5 * 0.7e-3})
    assert trim.largest_step(values) == pytest.approx(3 * 0.7e-3)


@pytest.mark.parametrize("high, low, least", [(10.0e-3, -11.0e-3, 10.0e-3), (11.0e-3, -10.0e-3, 10.0e-3)])
def test_span_is_the_shorter_reach(high, low, least):
    values = sweep(bumps={15: 1.1e-3 + high, -15: 1.1e-3 + low})
    assert trim.span(values) == pytest.approx(least)


def test_sweep_rejects_missing_and_nan():
    values = sweep()
    del values[0]
    with pytest.raises(ValueError, match="lacks codes \\[0\\]"):
        trim.largest_step(values)
    values = sweep(bumps={3: math.nan})
    with pytest.raises(ValueError, match="finite"):
        trim.span(values)


def held_probes(park, ratio, offset=0.4e-3):
    return {code: offset + ratio * park[code] for code in (-8, 8)}


@pytest.mark.parametrize("codes", [(-8, 8), (8, -8)])
def test_held_ratio_of_the_probe_codes(codes):
    park = sweep(bumps={-8: 1.1e-3 - 8 * 0.7e-3 - 0.05e-3})
    held = held_probes(park, 1.113)
    assert trim.held_ratio(held, park, codes) == pytest.approx(1.113, rel=1e-9)


@pytest.mark.parametrize("bumps, parked, held", [
    ({12: 1.1e-3 + 12 * 0.7e-3 + 0.3e-3}, 1.0e-3, 1.113e-3),
    ({-12: 1.1e-3 - 12 * 0.7e-3 - 0.3e-3}, 1.0e-3, 1.113e-3),
    ({}, 0.7e-3, 0.7791e-3),
])
def test_held_steps_scale_the_parked_sweep(bumps, parked, held):
    park = sweep(bumps=bumps)
    steps = trim.held_steps(held_probes(park, 1.113), park)
    assert steps["ratio"] == pytest.approx(1.113)
    assert steps["parked_step"] == pytest.approx(parked)
    assert steps["step"] == pytest.approx(held)
    assert steps["span"] == pytest.approx(1.113 * 15 * 0.7e-3)


def test_held_steps_lengthen_the_shorter_reach():
    park = sweep(bumps={15: 1.1e-3 + 11.0e-3, -15: 1.1e-3 - 10.0e-3})
    steps = trim.held_steps(held_probes(park, 1.05), park)
    assert steps["span"] == pytest.approx(10.5e-3)


@pytest.mark.parametrize("ratio", [-1.113, 2.226, 0.5])
def test_held_ratio_rejects_a_swapped_sign_or_a_factor_of_two(ratio):
    park = sweep()
    with pytest.raises(ValueError, match="outside 0.9 to 1.5"):
        trim.held_ratio(held_probes(park, ratio), park)


@pytest.mark.parametrize("change, reason", [
    (lambda held, park: held.pop(8), "no held offset for code 8"),
    (lambda held, park: park.pop(-8), "no parked offset for code -8"),
    (lambda held, park: held.update({-8: math.nan}), "finite"),
    (lambda held, park: park.update({8: "0.7e-3"}), "finite"),
    (lambda held, park: park.update({8: park[-8]}), "does not move"),
])
def test_held_ratio_rejects_missing_or_garbled_values(change, reason):
    park = sweep()
    held = held_probes(park, 1.113)
    change(held, park)
    with pytest.raises(ValueError, match=reason):
        trim.held_ratio(held, park)


def test_held_steps_need_the_whole_sweep():
    park = sweep()
    held = held_probes(park, 1.113)
    del park[3]
    with pytest.raises(ValueError, match="lacks codes \\[3\\]"):
        trim.held_steps(held, park)


def test_typical_header_from_slow_cold(cases):
    corner = (cases / "ss_cold_sample.spice").read_text().split("\n")
    typical = trim.typical_header("\n".join(corner)).split("\n")
    expected = (cases / "tt_sample.spice").read_text().split("\n")
    assert typical[0] == corner[0]
    assert typical[1:] == expected[1:]
    changed = [index for index, (old, new) in enumerate(zip(corner, typical)) if old != new]
    assert len(changed) == 9


def test_typical_header_from_fast_hot_keeps_the_seed(cases):
    typical = trim.typical_header((cases / "ff_hot_sample.spice").read_text()).split("\n")
    expected = (cases / "tt_sample12.spice").read_text().split("\n")
    assert typical[1:] == expected[1:]
    assert ".option seed=12" in typical


def test_typical_header_at_tt_is_the_same_text(cases):
    text = (cases / "tt_sample.spice").read_text()
    assert trim.typical_header(text) == text
    written = text.replace(".temp 27", ".temp 27.0").replace("vdd=1.8", "vdd=1.80")
    assert trim.typical_header(written) == written


@pytest.mark.parametrize("pattern, reason", [
    (r"(?m)^\.temp.*\n", "0 temperature"),
    (r"(?m)^\.param vdd.*\n", "0 vdd"),
    (r"(?m)^\.option seed.*\n", "0 seed"),
    (r"(?m)^.*parameters_fet_ss.*\n", "0 transistor parameters"),
    (r"(?m)^.*corners/ss/specialized.*\n", "0 specialized cells"),
    (r"(?m)^.*res_high__cap_high__lin.*\n", "0 linear passive corner"),
])
def test_typical_header_raises_on_a_missing_line(cases, pattern, reason):
    text = re.sub(pattern, "", (cases / "ss_cold_sample.spice").read_text(), count=1)
    with pytest.raises(ValueError, match=reason):
        trim.typical_header(text)


def test_typical_header_raises_on_a_doubled_or_garbled_line(cases):
    text = (cases / "ss_cold_sample.spice").read_text()
    with pytest.raises(ValueError, match="2 temperature"):
        trim.typical_header(text + ".temp 105\n")
    with pytest.raises(ValueError, match="not a number"):
        trim.typical_header(text.replace(".temp -40", ".temp cold"))


def test_deck_sets_pins_and_reads_the_end_of_hold():
    deck = trim.bench_deck("/h.spice", "/n.spice", [-5], park=True)
    first = deck.index("alterparam b0=")
    assert deck[first:].split("\n")[:6] == ["alterparam b0=1", "alterparam b1=0", "alterparam b2=1", "alterparam b3=0",
                                            "alterparam b4=1", "reset"]
    assert "PULSE({vdd} 0 250n 1n 1n 249n 500n)" in deck
    stop = [float(match) for match in re.findall(r"(?m)^tran \S+ (\d+)n$", deck)]
    assert stop == [2000.0]
    assert "meas tran found_m5 find offset at=1995n" in deck
    assert ".options reltol=1e-5" in deck
    assert deck.count("\nop\n") == 31
    assert "let park_p15 = v(vout) - v(vcm)" in deck and "let park_m15 = v(vout) - v(vcm)" in deck
    assert "xdut vin vout vcm clk ibias t0 t1 t2 t3 t4 vdd vss ebesh_th" in deck


def output(held=None, park=None, extra=""):
    lines = [f"held_{trim.label(code)} = {value:.10e}" for code, value in (held or {}).items()]
    lines += [f"park_{trim.label(code)} = {value:.10e}" for code, value in (park or {}).items()]
    return "Circuit: * ebesh trim bench\n" + "\n".join(lines) + "\n" + extra


def test_read_output_takes_every_value():
    held, park = trim.read_output(output({-8: -2.9e-3, 8: 8.3e-3}, sweep()), [-8, 8], park=True)
    assert held == {-8: pytest.approx(-2.9e-3), 8: pytest.approx(8.3e-3)}
    assert park[-15] == pytest.approx(1.1e-3 - 15 * 0.7e-3)


@pytest.mark.parametrize("text, reason", [
    (output({-8: -2.9e-3}), "code 8"),
    (output({-8: -2.9e-3, 8: 1e-3}, extra="Error: measure  vout_p8  find(AT) : out of interval\n"), "ngspice reported"),
    (output({-8: -2.9e-3, 8: 1e-3}, extra=" meas tran vout_p8 find v(vout) at=1995n failed!\n"), "ngspice reported"),
    (output({-8: -2.9e-3, 8: 1e-3}, extra="doAnalyses: TRAN:  Timestep too small; time = 1e-07\n"), "ngspice reported"),
    (output({-8: -2.9e-3, 8: 1e-3}, extra="Warning from checkvalid: vector held_p8 is not available\n"), "ngspice reported"),
    ("held_m8 = -2.9e-3\nheld_p8 = garbled\n", "not a number"),
    ("held_m8 = -2.9e-3\nheld_p8 = nan\n", "not finite"),
    ("held_m8 = -2.9e-3\nheld_p8 = 1e-3\nheld_p8 = 2e-3\n", "printed twice"),
    ("", "code -8"),
])
def test_read_output_rejects_failures(text, reason):
    with pytest.raises(ValueError, match=reason):
        trim.read_output(text, [-8, 8])


def test_read_output_needs_the_whole_sweep():
    values = sweep()
    del values[-15]
    with pytest.raises(ValueError, match="code -15"):
        trim.read_output(output(park=values), park=True)


def environment(cases, folder, corner="tt", header="tt_sample.spice", netlist="standin_th.spice", temp="27", vdd="1.8",
                run_folder=True):
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                     "set ngbehavior=hsa\n")
    if run_folder:
        (folder / "run").mkdir(exist_ok=True)
    return dict(os.environ, SPICE_USERINIT_DIR=str(init), SIGNOFF_HEADER=str(cases / header),
                SIGNOFF_NETLIST=str(cases / netlist), SIGNOFF_DIR=str(folder / "run"), SIGNOFF_CORNER=corner,
                SIGNOFF_VDD=vdd, SIGNOFF_TEMP=temp, SIGNOFF_VCM="0.8", SIGNOFF_IBIAS="1e-05", SIGNOFF_SEED="7")


def run_bench(settings):
    return subprocess.run([sys.executable, "-m", "ebesh.trim"], cwd=ROOT, env=settings, capture_output=True, text=True)


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_SEED"])
def test_bench_fails_without_its_environment(cases, tmp_path, missing):
    settings = environment(cases, tmp_path)
    del settings[missing]
    done = run_bench(settings)
    assert done.returncode != 0
    assert done.stdout == ""
    assert missing in done.stderr


@pytest.mark.parametrize("change, reason", [
    ({"temp": "-40"}, "SIGNOFF_TEMP"),
    ({"vdd": "1.6"}, "SIGNOFF_VDD"),
    ({"netlist": "absent.spice"}, "is missing"),
    ({"header": "absent.spice"}, "can't read the corner header"),
    ({"run_folder": False}, "run"),
    ({"corner": "tt", "header": "ss_cold_sample.spice", "temp": "-40", "vdd": "1.6"}, "typical header differs"),
])
def test_bench_fails_on_inconsistent_inputs(cases, tmp_path, change, reason):
    done = run_bench(environment(cases, tmp_path, **change))
    assert done.returncode != 0
    assert done.stdout == ""
    assert reason in done.stderr


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.mark.ngspice
@pytest.mark.parametrize("case", ["tt", "ss_cold_dnl", "broken"])
def test_bench_on_a_behavioural_stand_in(cases, tmp_path, case):
    # stand-in: held offset 2.7 mV + 0.7 mV per code, parked 0.4 mV lower
    if case == "tt":
        done = run_bench(environment(cases, tmp_path))
        assert done.returncode == 0, done.stderr
        assert figures(done.stdout) == {"offset_mv": pytest.approx(0.1, abs=1e-4), "untrimmed_mv": pytest.approx(2.7, abs=1e-4),
                                        "step_mv": pytest.approx(0.7, abs=1e-4), "span_mv": pytest.approx(10.5, abs=1e-4),
                                        "parked_step_mv": pytest.approx(0.7, abs=1e-4),
                                        "held_ratio": pytest.approx(1.0, abs=1e-4), "code": -4}
        decks = sorted(path.name for path in (tmp_path / "run").glob("*.sp"))
        assert decks == ["01_typical_probe.sp", "02_typical_verify.sp", "03_corner.sp"]
    elif case == "ss_cold_dnl":
        # code -4 reads 0.8 mV in hold, so the verification moves to -3 (0.6 mV)
        done = run_bench(environment(cases, tmp_path, corner="ss_cold", header="ss_cold_sample.spice",
                                     netlist="standin_dnl_th.spice", temp="-40", vdd="1.6"))
        assert done.returncode == 0, done.stderr
        assert figures(done.stdout) == {"offset_mv": pytest.approx(0.6, abs=1e-4), "untrimmed_mv": pytest.approx(2.7, abs=1e-4),
                                        "step_mv": pytest.approx(0.7, abs=1e-4), "span_mv": pytest.approx(10.5, abs=1e-4),
                                        "parked_step_mv": pytest.approx(0.7, abs=1e-4),
                                        "held_ratio": pytest.approx(1.0, abs=1e-4), "code": -3}
        typical = (tmp_path / "run" / "typical_header.spice").read_text()
        assert ".temp 27" in typical and "parameters_fet_tt" in typical
    else:
        done = run_bench(environment(cases, tmp_path, netlist="broken_th.spice"))
        assert done.returncode != 0
        assert done.stdout == ""
        assert "ngspice" in done.stderr


def test_verify_without_moves_only_measures():
    bench = Bench(table(3.1e-3, 0.7e-3, {-4: 0.9e-3}))
    code, offset, _ = trim.verify(-4, bench, moves=0)
    assert (code, offset) == (-4, pytest.approx(0.9e-3))
    assert len(bench.rounds) == 1
