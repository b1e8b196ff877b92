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


def test_deck_saves_every_terminal_and_probes_every_device(netlist, tmp_path):
    devices = stress.flatten(*stress.read_netlist(netlist))
    text = stress.stress_deck(netlist, "/models/header.spice", tmp_path / "cells.spice", devices, {"vdd": 1.6})
    assert ".include /models/header.spice" in text
    for node in ("v(xdut.link)", "v(xdut.xone.mid)", "v(out)", "v(in)", "v(vdd)"):
        assert node in text
    assert "v(0)" not in text
    assert text.count("echo stress") == 6
    assert "vecmax(abs(v(in)-0))" in text
    assert text.index(".param vdd=1.6") > text.index(".tran")


def test_supply_line_is_read_or_fails():
    assert stress.read_supply("note\nsupply 1.6\n") == pytest.approx(1.6)
    with pytest.raises(ValueError, match="no supply"):
        stress.read_supply("stress 1.5 xa\n")
    with pytest.raises(ValueError, match="unreadable"):
        stress.read_supply("supply 1.6.0\n")


def test_margin_takes_the_largest_stress_in_either_order():
    first = {"xa": 1.70, "xb": 1.85}
    second = {"xb": 1.85, "xa": 1.70}
    for stresses in (first, second):
        margin, device = stress.gate_margin(stresses, 1.8)
        assert device == "xb"
        assert margin == pytest.approx(-0.05)


def test_read_stress_needs_every_device():
    devices = [("xa", "d", "g", "s"), ("xb", "d", "g", "s")]
    assert stress.read_stress("stress 1.5 xa\nstress 1.6 xb\n", devices) == {"xa": 1.5, "xb": 1.6}
    with pytest.raises(ValueError, match="no stress"):
        stress.read_stress("stress 1.5 xa\n", devices)
    with pytest.raises(ValueError, match="unreadable"):
        stress.read_stress("stress 1.5e+x xa\nstress 1.6 xb\n", devices)
    with pytest.raises(ValueError, match="not a number"):
        stress.read_stress("stress nan xa\nstress 1.6 xb\n", devices)


def test_no_devices_fails():
    with pytest.raises(ValueError):
        stress.gate_margin({}, 1.8)


def test_main_fails_without_header(monkeypatch, netlist):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert stress.main([str(netlist)]) == 1


def test_failure_lines_are_recognised():
    for line in ("Error: unknown subckt", "doAnalyses: TRAN:  Timestep too small; time = 1e-11",
                 "run simulation(s) aborted", "  fatal: no memory"):
        assert stress.FAILURE.search(line)
    assert not stress.FAILURE.search("stress 1.74 xdut.xclock.xmp2bn")
