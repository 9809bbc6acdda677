import itertools

import pytest

from tripler.figures import SOURCES, line, lowest_swing, parse
from tripler.lock import worst_drift
from tripler.spectrum import worse_leg


def test_line_format():
    assert line("hrr1_db", 33.2149, "schematic") == "hrr1_db = 33.21 schematic"
    assert line("lock.t_lock_ns", 1.5, "extracted", digits=3) == "lock.t_lock_ns = 1.500 extracted"
    assert line("logic.failures", 0, "model", digits=0) == "logic.failures = 0 model"


@pytest.mark.parametrize("source", ["measured", "Schematic", "sim", "", "post-layout"])
def test_other_sources_raise(source):
    with pytest.raises(ValueError):
        line("hrr1_db", 33.2, source)
    with pytest.raises(ValueError):
        parse(f"hrr1_db = 33.2 {source}")


def test_bad_values_and_names_raise():
    for value in (float("nan"), float("inf")):
        with pytest.raises(ValueError):
            line("hrr1_db", value, "model")
    for name in ("hrr1 db", "hrr1=db", ""):
        with pytest.raises(ValueError):
            line(name, 1.0, "model")
    with pytest.raises(ValueError):
        parse("hrr1_db 33.2 model")


def test_parse_round_trip():
    for source in SOURCES:
        assert parse(line("lock.vout_ppd_mv", 412.345, source)) == ("lock.vout_ppd_mv", 412.35, source)


def test_worst_of_either_order():
    assert worse_leg(31.2, 28.7) == worse_leg(28.7, 31.2) == 28.7
    for drifts in itertools.permutations([2.0, 7.5, 3.1]):
        assert worst_drift(drifts) == 7.5
    for swings in itertools.permutations([0.41, 0.33, 0.38]):
        assert lowest_swing(swings) == 0.33


def test_worst_of_nan_or_empty_raises():
    with pytest.raises(ValueError):
        worse_leg(float("nan"), 28.7)
    with pytest.raises(ValueError):
        worse_leg(28.7, float("nan"))
    for helper in (worst_drift, lowest_swing):
        with pytest.raises(ValueError):
            helper([])
        with pytest.raises(ValueError):
            helper([1.0, float("nan")])
        with pytest.raises(ValueError):
            helper([float("nan"), 1.0])
