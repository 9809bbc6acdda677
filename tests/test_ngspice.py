import pytest

from tripler.ngspice import core_source, failed, kit_include, whole_ip


def test_a_stopped_run_reads_failed():
    assert failed("doAnalyses: TRAN:  Timestep too small; time = 2e-10, timestep = 2.5e-25\n")
    assert failed("ok so far\ntran simulation(s) aborted\n")
    assert failed("Error: incomplete or empty netlist\n")


def test_a_clean_run_reads_passed():
    assert not failed("Note: Simulation executed from .control section\nNo. of Data Rows : 32665\n")


def test_kit_inverter_included_only_when_missing(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert kit_include(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n") == ""
    assert kit_include(".subckt tripler_buf tp tn\n.ends\n").startswith(".include /kit/ihp-sg13g2/")


def test_kit_include_without_a_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KeyError):
        kit_include(".subckt tripler_buf tp tn\n.ends\n")


def test_core_source_tells_a_flat_core_from_its_leaves():
    leaves = ".subckt tripler_core tp tn vdd vss\nxosc tp tn vdd vss tripler_osc\n.ends\n"
    flat = ".subckt tripler_core tp tn vdd vss\nxq1 tp tn vss npn13G2\n.ends\n"
    assert core_source(leaves) == "schematic"
    assert core_source(flat) == "extracted"
    with pytest.raises(SystemExit):
        core_source(".subckt tripler_buf tp tn\n.ends\n")


def test_whole_ip_deck_head(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tripler_buf tp tn\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("PDK_ROOT", "/kit")
    head = whole_ip("tripler free0", "tb_pins.spice")
    assert head[0] == "* tripler free0"
    assert head[1:3] == [".include /run/header.spice", f".include {netlist}"]
    assert head[3].startswith(".include /kit/ihp-sg13g2/")
    assert head[4].endswith("bench/tb_tripler.spice") and head[5].endswith("bench/tb_pins.spice")


def test_whole_ip_without_a_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(KeyError):
        whole_ip("tripler free0", "tb_pins.spice")
