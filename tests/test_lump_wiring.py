import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from lump_wiring import lump, parse_table  # noqa: E402

CORE = (Path(__file__).parent / "cases" / "wiring_core.spice").read_text()


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "XRC"}


def test_each_path_gets_its_own_node_and_resistor():
    paths = parse_table("# path net element pin ohms\n"
                        "emitter_p tail npn13g2[c=tp] e 1.5\n"
                        "base_n tp npn13g2[c=tn] b 2.5\n")
    out = lines_of(lump(CORE, paths))
    assert out["Xq1"][1:5] == ["tp", "tn", "tail_w_emitter_p", "vss"]
    assert out["Xq2"][1:5] == ["tn", "tp_w_base_n", "tail", "vss"]
    assert out["Rwire_emitter_p"][1:] == ["tail", "tail_w_emitter_p", "1.5"]
    assert out["Rwire_base_n"][1:] == ["tp", "tp_w_base_n", "2.5"]


def test_selectors_see_the_netlist_as_extracted():
    # the collector path is matched after the base path has renamed tp on the other device
    paths = parse_table("base_n tp npn13g2[c=tn] b 2\ncollector_p tp npn13g2[b=tn] c 3\n")
    out = lines_of(lump(CORE, paths))
    assert out["Xq1"][1] == "tp_w_collector_p"
    assert out["Xq2"][2] == "tp_w_base_n"


def test_resistors_sit_inside_the_subcircuit():
    text = lump(CORE, parse_table("cap_p tp cap_cmim[bot=a0p] top 0.4\n"))
    lines = text.splitlines()
    assert lines.index("Rwire_cap_p tp tp_w_cap_p 0.4") < lines.index(".ends core")


@pytest.mark.parametrize("table, message", [
    ("", "no path"),
    ("emitter_p tail npn13g2[c=tp] e\n", "expected path"),
    ("emitter_p tail npn13g2[c=tp] e -1\n", "above zero"),
    ("emitter_p tail npn13g2[x=tp] e 1\n", "no pin x"),
    ("emitter_p tail nokit[c=tp] e 1\n", "no known element"),
    ("emitter_p tail npn13g2[c=tp] e 1\nemitter_p tail npn13g2[c=tn] e 1\n", "given twice"),
    ("emitter_p tail npn13g2[c=tp] e one\n", "could not convert"),
])
def test_garbled_tables_fail(table, message):
    with pytest.raises(ValueError, match=message):
        parse_table(table)


@pytest.mark.parametrize("table, message", [
    ("emitter_p tail npn13g2[c=vss] e 1\n", "no npn13g2 matches"),
    ("emitter_p tp npn13g2[c=tp] e 1\n", "not on tp"),
    ("one tail npn13g2[c=tp] e 1\ntwo tail npn13g2[b=tn] e 1\n", "already on a path"),
])
def test_a_table_that_does_not_fit_the_netlist_fails(table, message):
    with pytest.raises(ValueError, match=message):
        lump(CORE, parse_table(table))


def test_a_netlist_without_ends_fails():
    with pytest.raises(ValueError, match="no .ends"):
        lump("Xq1 tp tn tail vss npn13g2\n", parse_table("e tail npn13g2[c=tp] e 1\n"))
