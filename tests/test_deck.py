import pytest

import zcd.deck
from zcd.deck import DeckError, cell_names, compose, expand
from zcd.waveform import flat_probe

COSIM = '.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zcd_test.vvp"] delay=300p\n'


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    monkeypatch.setattr(zcd.deck, "ROOT", root)
    return root, run_folder


# INCLUDES
def test_nested_includes(project):
    root, run_folder = project
    (root / "spice").mkdir()
    (root / "spice/comparator.sp").write_text(".subckt comparator a b\n.ends comparator\n")
    (root / "spice/zcd.sp").write_text(".include comparator.sp\n.subckt zcd a b\nx1 a b comparator\n.ends zcd\n")
    (root / "benches/whole.inc").write_text(".include ../spice/zcd.sp\nVDD vdd 0 1.8\n")
    (root / "benches/top.sp").write_text("* top\n.include whole.inc\n.INCLUDE '../spice/comparator.sp'\n.end\n")

    text = expand(root / "benches/top.sp", run_folder)

    assert ".include" not in text.lower()
    assert text.startswith("* top\n.subckt comparator a b\n.ends comparator\n\n.subckt zcd a b\n")
    assert text.count(".subckt comparator") == 2
    assert "VDD vdd 0 1.8" in text
    assert text.endswith(".end\n")


def test_root_include(project):
    root, run_folder = project
    (root / "benches/logic.inc").write_text("* logic\n")
    (root / "benches/top.sp").write_text('* top\n.include "$ROOT/benches/logic.inc"\n')

    assert expand(root / "benches/top.sp", run_folder).split("\n")[:2] == ["* top", "* logic"]


def test_missing_include(project):
    root, run_folder = project
    (root / "benches/whole.inc").write_text(".include ../spice/absent.sp\n")
    (root / "benches/top.sp").write_text("* top\n.include whole.inc\n")

    with pytest.raises(DeckError, match=r"whole\.inc: included file \.\./spice/absent\.sp is missing"):
        expand(root / "benches/top.sp", run_folder)


def test_self_include(project):
    root, run_folder = project
    (root / "benches/top.sp").write_text("* top\n.include top.sp\n")

    with pytest.raises(DeckError, match=r"top\.sp includes itself"):
        expand(root / "benches/top.sp", run_folder)


def test_include_loop(project):
    root, run_folder = project
    (root / "benches/top.sp").write_text("* top\n.include first.inc\n")
    (root / "benches/first.inc").write_text(".include second.inc\n")
    (root / "benches/second.inc").write_text(".include first.inc\n")

    with pytest.raises(DeckError, match=r"first\.inc includes itself"):
        expand(root / "benches/top.sp", run_folder)


def test_same_file_twice(project):
    root, run_folder = project
    (root / "benches/loads.inc").write_text("* loads\n")
    (root / "benches/top.sp").write_text(".include loads.inc\n.include loads.inc\n")

    text = expand(root / "benches/top.sp", run_folder)

    assert [line for line in text.splitlines() if line] == ["* loads", "* loads"]


# COMPILED LOGIC
def test_logic_linked(project):
    root, run_folder = project
    target = root / "build/rtl/zcd_test.vvp"
    target.parent.mkdir(parents=True)
    target.write_text("compiled\n")
    (root / "benches/logic.inc").write_text(COSIM)
    (root / "benches/top.sp").write_text("* top\n.include logic.inc\n")

    text = expand(root / "benches/top.sp", run_folder)

    assert 'sim_args=["./zcd_test.vvp"]' in text
    assert "$ROOT" not in text
    link = run_folder / "zcd_test.vvp"
    assert link.is_symlink()
    assert link.resolve() == target.resolve()


def test_stale_link_replaced(project, tmp_path):
    root, run_folder = project
    target = root / "build/rtl/zcd_test.vvp"
    target.parent.mkdir(parents=True)
    target.write_text("compiled\n")
    (run_folder / "zcd_test.vvp").symlink_to(tmp_path / "gone.vvp")
    (root / "benches/top.sp").write_text(COSIM)

    expand(root / "benches/top.sp", run_folder)

    assert (run_folder / "zcd_test.vvp").resolve() == target.resolve()


def test_link_name_lowered(project):
    root, run_folder = project
    target = root / "build/rtl/ZCD_Test.vvp"
    target.parent.mkdir(parents=True)
    target.write_text("compiled\n")
    (root / "benches/top.sp").write_text(COSIM.replace("zcd_test.vvp", "ZCD_Test.vvp"))

    text = expand(root / "benches/top.sp", run_folder)

    assert 'sim_args=["./zcd_test.vvp"]' in text
    assert (run_folder / "zcd_test.vvp").resolve() == target.resolve()


def test_logic_not_built(project):
    root, run_folder = project
    (root / "benches/logic.inc").write_text(COSIM)
    (root / "benches/top.sp").write_text("* top\n.include logic.inc\n")

    with pytest.raises(DeckError, match=r"zcd_test\.vvp is missing: run 'make rtl' first"):
        expand(root / "benches/top.sp", run_folder)
    assert not (run_folder / "zcd_test.vvp").exists()


# PROBES INSIDE THE EXTRACTED TOP
def test_inner_probe_takes_its_flat_name():
    assert flat_probe("v(xdut.xcmp.x1.n1)") == "v(xdut.xcmp_x1_n1)"
    assert flat_probe("VOUT1 xone.xcmp.out1 0 {trip}") == "VOUT1 xone.xcmp_out1 0 {trip}"


def test_top_level_probe_keeps_its_name():
    assert flat_probe("v(xdut.inp_core) i(vout1) v(out)") == "v(xdut.inp_core) i(vout1) v(out)"


def test_extracted_top_is_flat(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt zcd vdd vss out\nX0 out vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")

    assert cell_names(netlist).flat


def test_schematic_top_is_not_flat(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt zcd vdd vss out\nXCMP vdd vss a b pbias out comparator\n.ends\n")

    assert not cell_names(netlist).flat


def test_compose_flattens_probes_only_on_a_flat_top(project, tmp_path):
    root, run_folder = project
    deck = root / "benches" / "probe.sp"
    deck.write_text("* probe\n.control\nwrdata out.txt v(xdut.xcmp.out1)\n.endc\n.end\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt zcd vdd vss\n.ends\n")
    hierarchical = tmp_path / "hierarchical.spice"
    hierarchical.write_text(".subckt zcd vdd vss\nXCMP vdd vss comparator\n.ends\n")

    assert "v(xdut.xcmp_out1)" in compose("* top\n", deck, run_folder, cell_names(flat))
    assert "v(xdut.xcmp.out1)" in compose("* top\n", deck, run_folder, cell_names(hierarchical))
