import math
from pathlib import Path

import numpy as np
import pytest

from tripler.icarus import IcarusError, build, simulate

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "tripler_model.sv"
CASE = Path(__file__).parent / "cases" / "tb_model.sv"

F0 = 60.0e9
Q = 4.0
K = 0.5
LOCK_HALF_RANGE = F0 / (2 * Q) * K / math.sqrt(1 - K * K)


def simulate_case(tmp_path, model=MODEL, **parameters):
    build([CASE, model], "tb_model", "case.vvp", tmp_path, parameters)
    return simulate("case.vvp", tmp_path)


def rows(text, kind):
    found = [row.split()[1:] for row in text.splitlines() if row.startswith(kind + " ")]
    if not found:
        raise IcarusError(f"no {kind} lines")
    return found


def run_model(tmp_path, model=MODEL, **parameters):
    samples = rows(simulate_case(tmp_path, model, **parameters), "sample")
    time, phase, frequency = (np.array([float(row[i]) for row in samples]) for i in range(3))
    running = np.array([row[3] == "1" for row in samples])
    return time * 1e-9, phase, frequency, running


def input_at(detuning):
    return (F0 + detuning) / 3


@pytest.mark.parametrize("share", [0.5, -0.25])
def test_locked_phase_follows_adler(tmp_path, share):
    in_freq = input_at(share * LOCK_HALF_RANGE)
    _, phase, frequency, _ = run_model(tmp_path, IN_FREQ=in_freq)
    expected = -math.degrees(math.asin(share))

    # an input above f0/3 leaves the output lagging
    assert np.sign(phase[-1]) == -np.sign(share)
    assert abs(np.mean(phase) - expected) < 0.5
    assert np.ptp(phase) < 0.1
    assert np.max(abs(frequency - 3 * in_freq)) < 1e3


@pytest.mark.parametrize("enable_ns", [0.1, 0.1123])
def test_output_wave_carries_the_phase(tmp_path, enable_ns):
    in_freq = input_at(0.5 * LOCK_HALF_RANGE)
    text = simulate_case(tmp_path, IN_FREQ=in_freq, T_START=0.2e-9, EN_NS=enable_ns)
    phase = np.mean([float(row[1]) for row in rows(text, "sample")])
    time, outp = np.array([[float(value) for value in row] for row in rows(text, "wave")]).T

    # outp against cos(2 pi 3 fin t), by least squares
    angle = 2 * np.pi * 3 * in_freq * time * 1e-9
    (cosine, sine), *_ = np.linalg.lstsq(np.column_stack([np.cos(angle), np.sin(angle)]), outp, rcond=None)
    offset = math.degrees(math.atan2(-sine, cosine)) - phase
    assert abs((offset + 180) % 360 - 180) < 1.0


@pytest.mark.parametrize("share", [2.0, -2.0])
def test_beat_out_of_lock(tmp_path, share):
    detuning = share * LOCK_HALF_RANGE
    time, phase, _, _ = run_model(tmp_path, IN_FREQ=input_at(detuning), FROM_NS=1.0, STOP_NS=4.0)

    # whole slips of the unwrapped phase, interpolated
    turns = phase / 360.0
    steps = np.nonzero(np.floor(turns[1:]) != np.floor(turns[:-1]))[0]
    level = np.maximum(np.floor(turns[steps]), np.floor(turns[steps + 1]))
    fraction = (level - turns[steps]) / (turns[steps + 1] - turns[steps])
    slips = time[steps] + fraction * (time[steps + 1] - time[steps])
    assert len(slips) > 10

    beat = (len(slips) - 1) / (slips[-1] - slips[0])
    expected = math.sqrt(detuning**2 - LOCK_HALF_RANGE**2)
    assert abs(beat / expected - 1) < 0.01
    assert np.sign(phase[-1] - phase[0]) == -np.sign(share)


def test_oscillating_from_start_time(tmp_path):
    time, _, _, running = run_model(tmp_path, IN_FREQ=input_at(0.0), T_START=1.0e-9, EN_NS=0.2,
                                    FROM_NS=1.1, STOP_NS=1.3)
    first = time[np.argmax(running)]
    assert running[-1] and not running[0]
    assert abs(first - 1.2e-9) < 2e-12


@pytest.mark.parametrize("overrides", [{"K_RATED": 1.0}, {"K_RATED": 0.5, "IN_POWER_DBM": 6.1}])
def test_injection_ratio_of_one_is_fatal(tmp_path, overrides):
    with pytest.raises(IcarusError, match="injection ratio"):
        run_model(tmp_path, IN_FREQ=input_at(0.0), **overrides)


def test_missing_model_fails(tmp_path):
    with pytest.raises(IcarusError, match="missing source"):
        run_model(tmp_path, model=tmp_path / "tripler_model.sv", IN_FREQ=input_at(0.0))
