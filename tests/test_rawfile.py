import re
import struct
from pathlib import Path

import numpy as np
import pytest

from tripler.rawfile import RawFileError, read
from tripler.spectrum import harmonics

GOOD = Path(__file__).parent / "cases" / "rc_sine.raw"


def garbled(tmp_path, change):
    path = tmp_path / "bad.raw"
    path.write_bytes(change(GOOD.read_bytes()))
    return path


def data_start(data):
    return data.index(b"Binary:\n") + len(b"Binary:\n")


def time_at(data, point):
    return struct.unpack_from("<d", data, data_start(data) + point * 3 * 8)[0]


def with_time(data, point, value):
    offset = data_start(data) + point * 3 * 8
    return data[:offset] + struct.pack("<d", value) + data[offset + 8:]


def with_noise(data, first, last):
    return data[:data_start(data) + first] + b"\xff" * (last - first) + data[data_start(data) + last:]


def test_good_file():
    raw = read(GOOD)
    assert raw.names == ["v(in)", "v(out)"]
    assert len(raw.time) == len(raw.trace("v(out)")) > 100
    assert raw.time[0] == 0.0
    assert raw.time[-1] == pytest.approx(200e-12)
    assert np.array_equal(raw.trace("V(OUT)"), raw.trace("v(out)"))

    # the rc pole is at 31.8 ghz
    assert harmonics(raw.time, raw.trace("v(in)"), 20e9, periods=2)[1] == pytest.approx(0.5, rel=0.01)
    gain = 1 / np.hypot(1, 20e9 * 2 * np.pi * 50 * 100e-15)
    assert harmonics(raw.time, raw.trace("v(out)"), 20e9, periods=2)[1] == pytest.approx(0.5 * gain, rel=0.02)


def test_unknown_trace_raises():
    with pytest.raises(RawFileError):
        read(GOOD).trace("v(outp)")


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError):
        read(tmp_path / "none.raw")


@pytest.mark.parametrize("keep", [0.99, 0.5, 0.1, 0.03, 0.0])
def test_truncated_file_raises(tmp_path, keep):
    path = garbled(tmp_path, lambda data: data[:int(len(data) * keep)])
    with pytest.raises(RawFileError):
        read(path)


GARBLES = {
    "point_count": (lambda data: re.sub(rb"No\. Points: *\d+", b"No. Points: 2x8", data), "2x8"),
    "binary_line": (lambda data: data.replace(b"Binary:", b"Bin4ry:"), "cut short or garbled"),
    "variable_line": (lambda data: data.replace(b"\t2\tv(out)\tvoltage", b"\t2 v(out)"), "Variables"),
    "no_time_axis": (lambda data: data.replace(b"\t0\ttime\ttime", b"\t0\tv(x)\tvoltage"), "not time"),
    "noise_in_data": (lambda data: with_noise(data, 600, 700), "not finite"),
    "time_goes_back": (lambda data: with_time(data, 100, 1e-12), "does not increase"),
    "time_stands_still": (lambda data: with_time(data, 100, time_at(data, 99)), "does not increase"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_file_raises(tmp_path, garble):
    change, message = GARBLES[garble]
    path = garbled(tmp_path, change)
    assert path.read_bytes() != GOOD.read_bytes()
    with pytest.raises(RawFileError, match=message):
        read(path)
