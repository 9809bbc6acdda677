import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def corner_rows(figure):
    config = tomllib.loads((ROOT / "signoff/tripler.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/tripler.limits.toml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    rows = {}
    for row in config.get("spec", []):
        if row.get("figure") != figure:
            continue
        assert row["min"] == row["max"], f"{row['name']} must hold one code"
        assert row["reason"] and row["about"]
        for corner in row.get("corners", corners):
            assert corner not in rows, f"two rows hold {figure} at {corner}"
            rows[corner] = row
    assert set(rows) == set(corners), f"{figure} is held at {sorted(rows)}, not at every corner"
    return rows


def trim_row():
    return corner_rows("lock.trim_code")["typical"]


def cosim_codes():
    spec = importlib.util.spec_from_file_location("cosim", ROOT / "bench/cosim.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.CODES


def deck_code(text):
    found = {}
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.param\b", line):
            found.update(re.findall(r"\b(code[01])\s*=\s*(\S+)", line))
    assert set(found) == {"code1", "code0"}, f"no code1 and code0 parameters in the deck: {found}"
    bits = [int(found[name]) for name in ("code1", "code0")]
    assert all(bit in (0, 1) for bit in bits), f"trim bits must be 0 or 1: {found}"
    return 2 * bits[0] + bits[1]


def test_trim_row_holds_one_code_at_typical():
    row = trim_row()
    assert row["corners"] == ["typical"]
    assert row["min"] == row["max"]
    assert row["reason"] and row["about"]


def test_cosim_requests_the_lock_bench_code_at_every_corner():
    picks = corner_rows("lock.trim_code")
    pins = corner_rows("cosim.trim_code")
    codes = cosim_codes()
    assert set(codes) == set(picks)
    for corner, row in picks.items():
        assert codes[corner] == row["min"], f"the cosim bench requests {codes[corner]} at {corner}, the lock row holds {row['min']}"
        assert pins[corner]["min"] == row["min"], f"the cosim pin row at {corner} differs from the lock row"


def test_mismatch_runs_at_the_lock_bench_code():
    assert deck_code((ROOT / "bench/mismatch.sp").read_text()) == trim_row()["min"]


def test_deck_code_reads_both_bits():
    assert deck_code(".param fin=20g code1=1 code0=0\n") == 2
    assert deck_code(".PARAM code0=1\n.param code1=0 fin=19.5g\n") == 1
    for garbled in (".param fin=20g code1=1\n", "* .param code1=0 code0=0\n", ".param code1=2 code0=0\n", ".param code1=x code0=0\n"):
        with pytest.raises((AssertionError, ValueError)):
            deck_code(garbled)
