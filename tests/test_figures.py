import itertools

import pytest

from tripler.figures import SOURCES, band_figures, holds_lock, line, lowest_swing, parse, spur_figures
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


NAN = float("nan")
TAGS = ("19g5", "20g0", "20g5")


def band(drifts=(1.2, 0.6, 2.5), locks=(1.8, 1.7, 1.9), swings=(470.0, 459.2, 431.0), hrr1=63.87, hrr2=48.1):
    runs = {tag: {"drift": drift, "lock_ns": lock, "swing_mv": swing, "hrr1": 99.0, "hrr2": 99.0}
            for tag, drift, lock, swing in zip(TAGS, drifts, locks, swings)}
    runs["20g0"].update(hrr1=hrr1, hrr2=hrr2)
    return runs


def test_lock_rule():
    assert holds_lock(9.99)
    assert holds_lock(0.0)
    for drift in (10.0, 10.01, 317.36, NAN, float("inf")):
        assert not holds_lock(drift)


def test_locked_band_at_a_started_code():
    figures, withheld = band_figures(band(), 1.5, code=0)
    assert withheld == {}
    assert figures == {
        "drift_19g5_deg": 1.2, "drift_20g0_deg": 0.6, "drift_20g5_deg": 2.5, "drift_band_deg": 2.5,
        "t_lock_ns": 1.9, "hrr1_db": 63.87, "hrr2_db": 48.1,
        "vout_19g5_mv": 470.0, "vout_20g0_mv": 459.2, "vout_20g5_mv": 431.0, "vout_ppd_mv": 431.0,
    }


def test_unlocked_centre_gives_no_spurs_or_swing():
    figures, withheld = band_figures(band(drifts=(1.2, 317.36, 2.5), hrr2=32.7), 1.5, code=2)
    for name in ("hrr1_db", "hrr2_db", "vout_20g0_mv", "vout_ppd_mv", "t_lock_ns"):
        assert name not in figures
        assert "20g0" in withheld[name]
    assert "317.36" in withheld["hrr2_db"]
    assert figures["drift_20g0_deg"] == 317.36
    assert figures["drift_band_deg"] == 317.36
    assert figures["vout_19g5_mv"] == 470.0
    assert figures["vout_20g5_mv"] == 431.0


def test_unlocked_edge_gives_no_band_swing():
    figures, withheld = band_figures(band(drifts=(1.2, 0.6, 12.0)), 1.5, code=1)
    assert figures["hrr1_db"] == 63.87
    assert figures["vout_20g0_mv"] == 459.2
    assert "vout_20g5_mv" not in figures
    assert "vout_ppd_mv" not in figures
    assert "t_lock_ns" not in figures
    assert "20g5" in withheld["vout_ppd_mv"]


def test_no_drift_measured_is_unlocked():
    figures, withheld = band_figures(band(drifts=(1.2, NAN, 2.5)), 1.5, code=0)
    for name in ("drift_20g0_deg", "drift_band_deg", "hrr1_db", "hrr2_db", "vout_20g0_mv", "vout_ppd_mv", "t_lock_ns"):
        assert name not in figures
        assert name in withheld
    assert figures["drift_19g5_deg"] == 1.2


def test_dead_code_gives_no_drift_or_lock_time():
    figures, withheld = band_figures(band(drifts=(1.5, 0.98, 1.1)), NAN, code=1)
    for name in ("drift_19g5_deg", "drift_20g0_deg", "drift_20g5_deg", "drift_band_deg", "t_lock_ns"):
        assert name not in figures
        assert "did not start" in withheld[name]
    assert figures["hrr1_db"] == 63.87
    assert figures["vout_ppd_mv"] == 431.0
    assert set(figures) | set(withheld) == set(band_figures(band(), 1.5, code=0)[0])


def test_no_lock_time_measured():
    figures, withheld = band_figures(band(locks=(1.8, NAN, 1.9)), 1.5, code=0)
    assert "t_lock_ns" not in figures
    assert "t_lock_ns" in withheld
    assert figures["drift_band_deg"] == 2.5


def test_band_worst_in_every_order():
    for drifts, locks, swings in zip(itertools.permutations([0.4, 7.5, 3.1]),
                                     itertools.permutations([1.2, 2.9, 2.1]),
                                     itertools.permutations([412.0, 388.5, 455.0])):
        figures, withheld = band_figures(band(drifts, locks, swings), 1.5, code=0)
        assert withheld == {}
        assert figures["drift_band_deg"] == 7.5
        assert figures["t_lock_ns"] == 2.9
        assert figures["vout_ppd_mv"] == 388.5
    assert band_figures(band(locks=(1.2, 2.9, 2.1)), 3.3, code=0)[0]["t_lock_ns"] == 3.3


def test_spur_figures_of_one_sample():
    assert spur_figures(0.7, 60.1, 41.3) == ({"hrr1_db": 60.1, "hrr2_db": 41.3}, {})
    figures, withheld = spur_figures(45.0, 60.1, 41.3, "the sample")
    assert figures == {}
    assert set(withheld) == {"hrr1_db", "hrr2_db"}
    assert "the sample is not locked" in withheld["hrr2_db"]
    figures, withheld = spur_figures(0.7, 60.1, NAN)
    assert figures == {"hrr1_db": 60.1}
    assert set(withheld) == {"hrr2_db"}


def test_garbled_band_raises():
    runs = band()
    del runs["20g0"]
    with pytest.raises(KeyError):
        band_figures(runs, 1.5, code=0)
    runs = band()
    del runs["20g5"]["swing_mv"]
    with pytest.raises(KeyError):
        band_figures(runs, 1.5, code=0)
    with pytest.raises(ValueError):
        band_figures(band(drifts=(1.2, "locked", 2.5)), 1.5, code=0)
    with pytest.raises(ValueError):
        spur_figures("", 60.1, 41.3)
