import pytest

from zcd.top_wiring import WiringError, wiring_capacitance

NETS = "inp_core inn_core xcmp_out1 pbias out"


def netlist(tmp_path, body):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt zcd vdd vss inp inn iref out test_mode ring_mode ring\n{body}.ends\n")
    return path


def test_each_net_sums_its_capacitors_at_both_ends(tmp_path):
    body = "".join(f"Cw{index} {net} vss 1e-15\n" for index, net in enumerate(NETS.split()))
    body += "Cw9 inp_core inn_core 2e-15\nCw10 vdd xcmp_out1 0.5e-15\n"

    total = wiring_capacitance(netlist(tmp_path, body))

    assert total["inp_core"] == pytest.approx(3e-15)
    assert total["inn_core"] == pytest.approx(3e-15)
    assert total["out1"] == pytest.approx(1.5e-15)
    assert total["pbias"] == pytest.approx(1e-15)


def test_a_schematic_top_fails(tmp_path):
    with pytest.raises(WiringError):
        wiring_capacitance(netlist(tmp_path, "XCMP vdd vss inp_core inn_core pbias out comparator\n"))


def test_a_net_without_capacitance_fails(tmp_path):
    with pytest.raises(WiringError, match="pbias"):
        wiring_capacitance(netlist(tmp_path, "Cw0 inp_core vss 1e-15\nCw1 inn_core vss 1e-15\nCw2 xcmp_out1 vss 1e-15\nCw3 out vss 1e-15\n"))
