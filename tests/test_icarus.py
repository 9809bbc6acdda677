import pytest

from tripler.icarus import IcarusError, build, summary

PATTERN = r"summary: failures (\d+) of (\d+) checks"


def test_summary_read():
    assert summary("  10.000 ns  fail: en rose\nsummary: failures 1 of 40 checks\n", PATTERN) == (1, 40)


@pytest.mark.parametrize("text", [
    "",
    "summary: failures 1 of 40 checks\nsummary: failures 0 of 40 checks\n",
    "summary: failures one of 40 checks\n",
    "summary: failures 1 of 40 checks, and more\n",
])
def test_missing_doubled_or_garbled_summary_fails(text):
    with pytest.raises(IcarusError):
        summary(text, PATTERN)


def test_compiler_not_found_fails(tmp_path, monkeypatch):
    source = tmp_path / "top.sv"
    source.write_text("module top; endmodule\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IcarusError, match="not installed"):
        build([source], "top", "top.vvp", tmp_path)


def test_syntax_error_fails(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text("module top; wire ; endmodule\n")
    with pytest.raises(IcarusError, match="iverilog failed"):
        build([source], "top", "top.vvp", tmp_path)
