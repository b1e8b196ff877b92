import pytest

from ebesh import stress

CELLS = """
.subckt buffer in out vdd vss
* inverter pair
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
+ nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 mult=1 m=1
.ends
.subckt pair a b vdd vss
xone a link vdd vss buffer
xtwo link b vdd vss buffer
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells.spice\nxdut in out vdd 0 pair\n.tran 1n 10n\n.end\n")
    return deck


def test_flatten_names_nodes_as_ngspice_does(netlist):
    subcircuits, top = stress.read_netlist(netlist)
    devices = stress.flatten(subcircuits, top)
    assert len(devices) == 6
    assert ("xdut.xone.xmn1", "xdut.xone.mid", "in", "0") in devices
    assert ("xdut.xtwo.xmp1", "xdut.xtwo.mid", "xdut.link", "vdd") in devices
    assert ("xdut.xtwo.xmn2", "out", "xdut.xtwo.mid", "0") in devices


def test_flat_extraction_lists_every_mos(cases, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {cases / 'flat_core.spice'}\n"
                    "xdut vin vout vcm inn p1 p1b p1e p2 p2b vdd 0 ebesh_core\n.end\n")
    devices = stress.flatten(*stress.read_netlist(deck))
    assert devices == [
        ("xdut.x0", "xdut.a", "xdut.x1_gate", "vin"),
        ("xdut.x1", "xdut.a_216_n29#", "p2b", "vout"),
        ("xdut.m2", "xdut.x", "p1e", "vcm"),
    ]


@pytest.mark.parametrize("line", [
    "M5 x p1e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "X5 x p1e vcm vss vdd sky130_fd_pr__nfet_01v8 w=1 l=0.15",
])
def test_mos_without_four_nodes_fails(cases, tmp_path, line):
    core = tmp_path / "core.spice"
    core.write_text((cases / "flat_core.spice").read_text().replace(".ends", line + "\n.ends"))
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include core.spice\nxdut vin vout vcm inn p1 p1b p1e p2 p2b vdd 0 ebesh_core\n")
    with pytest.raises(ValueError, match="four nodes"):
        stress.flatten(*stress.read_netlist(deck))


@pytest.mark.parametrize("line", ["X7", "@ a b 1f", ".subckt"])
def test_unreadable_line_fails(tmp_path, line):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n{line}\n")
    with pytest.raises(ValueError, match="can't read"):
        stress.read_netlist(deck)


def test_unknown_subcircuit_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxdut in out vdd 0 nosuchcell\n")
    with pytest.raises(ValueError, match="not defined"):
        stress.flatten(*stress.read_netlist(deck))


def test_port_count_mismatch_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(CELLS + "xdut in out vdd pair\n")
    with pytest.raises(ValueError, match="ports"):
        stress.flatten(*stress.read_netlist(deck))


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.spice\n")
    with pytest.raises(ValueError, match="missing"):
        stress.read_netlist(deck)


def test_unclosed_subcircuit_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.subckt half a b\nXM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(ValueError, match="no .ends"):
        stress.read_netlist(deck)


def test_numbers_take_spice_suffixes():
    assert stress.spice_number("10p") == pytest.approx(1e-11)
    assert stress.spice_number("4u") == pytest.approx(4e-6)
    assert stress.spice_number("2m") == pytest.approx(2e-3)
    assert stress.spice_number("1meg") == pytest.approx(1e6)
    assert stress.spice_number("1.6") == pytest.approx(1.6)
    for text in ("", "ten", "1.2.3", "5x"):
        with pytest.raises(ValueError, match="not a number"):
            stress.spice_number(text)


def test_windows_sit_around_every_edge():
    windows = stress.fine_windows([(0, 5e-9)], (250e-9, 250e-9, 1e-6), (1e-9, 6e-9))
    bounds = [time for window in windows for time in window]
    assert bounds == pytest.approx([0, 5e-9, 249e-9, 256e-9, 499e-9, 506e-9, 749e-9, 756e-9, 999e-9, 1006e-9])


def test_bad_windows_fail():
    with pytest.raises(ValueError, match="empty"):
        stress.fine_windows([(2e-9, 1e-9)])
    with pytest.raises(ValueError, match="no sequence"):
        stress.fine_windows([], (1e-6, 250e-9, 0), (1e-9, 6e-9))
    with pytest.raises(ValueError, match="window around"):
        stress.fine_windows([], (250e-9, 250e-9, 1e-6), None)


def test_grid_holds_each_step_once_in_order():
    times = stress.grid_times([(30e-12, 60e-12), (0, 40e-12)], 10e-12)
    assert times == pytest.approx([0, 10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 60e-12])
    assert stress.grid_times([(1e-9, 1.02e-9)], 10e-12) == pytest.approx([1e-9, 1.01e-9, 1.02e-9])
    with pytest.raises(ValueError, match="not positive"):
        stress.grid_times([(0, 1e-9)], 0)


def test_grid_source_turns_at_every_time():
    lines = stress.grid_source([0, 1e-11, 2e-11])
    assert lines[0] == "vfine fine 0 pwl("
    assert lines[1] == "+ 0 0 1e-11 1 2e-11 0"
    assert lines[-1] == "+ )"
    words = " ".join(line[2:] for line in stress.grid_source([index * 1e-11 for index in range(40)])[1:-1]).split()
    assert len(words) == 80
    assert words[-2:] == ["3.9e-10", "1"]


def test_deck_saves_every_terminal_and_probes_every_device(netlist, tmp_path):
    devices = stress.flatten(*stress.read_netlist(netlist))
    text = stress.stress_deck(netlist, "/models/header.spice", tmp_path / "cells.spice", devices, {"vdd": 1.6},
                              grid=[0, 1e-11])
    assert ".include /models/header.spice" in text
    for node in ("v(xdut.link)", "v(xdut.xone.mid)", "v(out)", "v(in)", "v(vdd)"):
        assert node in text
    assert "v(0)" not in text
    assert text.count("echo margin") == 6
    assert "let source_side = abs(v(in)-0)" in text
    assert "let instant = vecmax((room le margin) * time)" in text
    assert "let reference = v(vdd)" in text
    assert text.index(".param vdd=1.6") > text.index(".tran")
    assert "vfine fine 0 pwl(" in text


def test_deck_with_floor_judges_against_the_higher_of_floor_and_supply(netlist, tmp_path):
    devices = stress.flatten(*stress.read_netlist(netlist))
    text = stress.stress_deck(netlist, "header.spice", tmp_path / "cells.spice", devices, {}, floor=1.6)
    assert "let reference = (v(vdd) + 1.6 + abs(v(vdd) - 1.6))/2" in text
    assert "vfine" not in text


def test_template_with_its_own_control_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.tran 1n 10n\n.control\nrun\n.endc\n.end\n")
    with pytest.raises(ValueError, match="control"):
        stress.stress_deck(deck, "header.spice", "cells.spice", [], {})


def test_supply_line_is_read_or_fails():
    assert stress.read_supply("note\nsupply 1.6\n") == pytest.approx(1.6)
    with pytest.raises(ValueError, match="no supply"):
        stress.read_supply("margin 0.05 1e-07 xa\n")
    with pytest.raises(ValueError, match="unreadable"):
        stress.read_supply("supply 1.6.0\n")


def test_worst_is_the_least_margin_in_either_order():
    first = {"xa": (0.10, 1e-7), "xb": (-0.05, 2e-7)}
    second = {"xb": (-0.05, 2e-7), "xa": (0.10, 1e-7)}
    for margins in (first, second):
        margin, instant, device = stress.gate_margin(margins)
        assert device == "xb"
        assert margin == pytest.approx(-0.05)
        assert instant == pytest.approx(2e-7)


def test_read_margins_needs_every_device():
    devices = [("xa", "d", "g", "s"), ("xb", "d", "g", "s")]
    found = stress.read_margins("margin 0.05 1e-07 xa\nmargin -0.02 3e-07 xb\n", devices)
    assert found == {"xa": (0.05, 1e-7), "xb": (-0.02, 3e-7)}
    with pytest.raises(ValueError, match="no margin"):
        stress.read_margins("margin 0.05 1e-07 xa\n", devices)
    with pytest.raises(ValueError, match="no margin"):
        stress.read_margins("margin 0.05 xa\nmargin 0.1 xb\n", devices)
    with pytest.raises(ValueError, match="unreadable"):
        stress.read_margins("margin 1.5e+x 1e-07 xa\nmargin 0.1 1e-07 xb\n", devices)
    with pytest.raises(ValueError, match="not a number"):
        stress.read_margins("margin nan 1e-07 xa\nmargin 0.1 1e-07 xb\n", devices)


def test_no_devices_fails():
    with pytest.raises(ValueError):
        stress.gate_margin({})


def test_main_fails_without_header(monkeypatch, netlist):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert stress.main([str(netlist)]) == 1


def test_main_fails_on_windows_without_fine_step(monkeypatch, netlist, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", str(tmp_path / "cells.spice")),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_VCM", "0.8"),
                        ("SIGNOFF_IBIAS", "1e-05")):
        monkeypatch.setenv(name, value)
    assert stress.main([str(netlist), "--window", "0", "1n"]) == 1
    assert not (tmp_path / "stress.sp").exists()


def test_failure_lines_are_recognised():
    for line in ("Error: unknown subckt", "doAnalyses: TRAN:  Timestep too small; time = 1e-11",
                 "run simulation(s) aborted", "  fatal: no memory"):
        assert stress.FAILURE.search(line)
    assert not stress.FAILURE.search("margin 0.059 5.01e-07 xdut.xopen.xclock.xmp2bn")
