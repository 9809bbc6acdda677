import re
from pathlib import Path

import numpy as np
import pytest
from synthetic import ngspice_steps

from tripler.cut import FALL, runs_on_its_own

CUT = 2e-9
BAND = (57e9, 64e9)


def tank(time, decay=None, frequency=62e9, amplitude=0.4):
    trace = amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    if decay is not None:
        after = time > CUT
        trace[after] *= np.exp(-(time[after] - CUT) / decay)
    return trace


@pytest.fixture(scope="module")
def time():
    return ngspice_steps(CUT + 0.6e-9, seed=21)


def test_sustained_sine_passes(time):
    proof = runs_on_its_own(time, tank(time), CUT, BAND)
    assert proof
    assert proof.amplitude / proof.driven == pytest.approx(1, rel=0.02)
    assert proof.frequency == pytest.approx(62e9, rel=1e-3)
    assert proof.trend == pytest.approx(1, rel=0.02)


def test_ring_down_fails(time):
    proof = runs_on_its_own(time, tank(time, decay=0.05e-9), CUT, BAND)
    assert not proof
    assert "of its driven amplitude" in proof.reason


def test_slow_decay_fails_on_its_trend(time):
    # keeps more than half its amplitude in the window, but falls about 15% across it
    proof = runs_on_its_own(time, tank(time, decay=1.2e-9), CUT, BAND)
    assert not proof
    assert "across the window" in proof.reason


def test_wrong_frequency_fails(time):
    proof = runs_on_its_own(time, tank(time, frequency=50e9), CUT, BAND)
    assert not proof
    assert "outside" in proof.reason


@pytest.mark.parametrize("stop", [CUT + 0.2e-9, CUT + 0.5e-9])
def test_short_run_raises(stop):
    time = ngspice_steps(stop, seed=22)
    with pytest.raises(ValueError, match="the run covers"):
        runs_on_its_own(time, tank(time), CUT, BAND)


def test_empty_run_raises():
    with pytest.raises(ValueError, match="empty"):
        runs_on_its_own(np.array([]), np.array([]), CUT, BAND)


def test_cut_before_the_record_raises(time):
    with pytest.raises(ValueError, match="the run covers"):
        runs_on_its_own(time, tank(time), 0.1e-9, BAND)


@pytest.mark.parametrize("garble", ["nan", "length", "order"])
def test_garbled_input_raises(time, garble):
    trace = tank(time)
    if garble == "nan":
        trace[100] = np.nan
    elif garble == "length":
        trace = trace[:-1]
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        runs_on_its_own(time, trace, CUT, BAND)


def test_swapped_time_and_tank_raise(time):
    with pytest.raises(ValueError, match="rise strictly"):
        runs_on_its_own(tank(time), time, CUT, BAND)


@pytest.mark.parametrize("decay", [None, 0.05e-9])
def test_order_does_not_matter(time, decay):
    trace = tank(time, decay)
    plain = runs_on_its_own(time, trace, CUT, BAND, window=(0.3e-9, 0.5e-9))
    for proof in (
        runs_on_its_own(time, -trace, CUT, BAND, window=(0.3e-9, 0.5e-9)),
        runs_on_its_own(time, trace, CUT, BAND[::-1], window=(0.5e-9, 0.3e-9)),
        runs_on_its_own(window=(0.3e-9, 0.5e-9), band=BAND, cut=CUT, tank=trace, time=time),
    ):
        assert bool(proof) == bool(plain)
        if plain:
            assert proof.amplitude == pytest.approx(plain.amplitude, rel=0.01)
            assert proof.frequency == pytest.approx(plain.frequency, rel=1e-3)


def test_testbench_edge_matches_the_proof():
    text = (Path(__file__).resolve().parent.parent / "bench/tb_tripler.spice").read_text()
    found = re.search(r"(?m)^\.param\b.*\bt_fall=([0-9.]+)p\b", text)
    assert found, "bench/tb_tripler.spice sets no t_fall in ps"
    assert float(found.group(1)) * 1e-12 == pytest.approx(FALL)
