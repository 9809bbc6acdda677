import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    pass


class RawFile:
    def __init__(self, path, time, traces):
        self.path = path
        self.time = time
        self._traces = traces

    @property
    def names(self):
        return list(self._traces)

    def trace(self, name):
        wave = self._traces.get(name.lower())
        if wave is None:
            raise RawFileError(f"{self.path}: no trace {name}, the file has {', '.join(self.names)}")
        return wave


class AcFile(RawFile):
    @property
    def frequency(self):
        return self.time


def _open(path, axis):
    # spicelib raises by itself when the data section is shorter than the point count
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except Exception as error:
        raise RawFileError(f"{path}: not a readable ngspice raw file ({error})") from None

    # a file cut inside its header leaves spicelib with no plot and no complaint
    names = raw.get_trace_names()
    if not names:
        raise RawFileError(f"{path}: no complete plot, the header is cut short or garbled")
    if names[0].lower() != axis:
        raise RawFileError(f"{path}: the first variable is {names[0]}, not {axis}")
    return raw, names


def read(path):
    path = str(path)
    raw, names = _open(path, "time")

    try:
        time = np.asarray(raw.get_axis(), dtype=float)
        traces = {name.lower(): np.asarray(raw.get_wave(name)) for name in names[1:]}
    except Exception as error:
        raise RawFileError(f"{path}: cannot read the data ({error})") from None

    count = len(time)
    if count < 2:
        raise RawFileError(f"{path}: only {count} time points")
    for name, wave in [("time", time), *traces.items()]:
        if len(wave) != count:
            raise RawFileError(f"{path}: {name} has {len(wave)} points, time has {count}")
        if np.iscomplexobj(wave) or not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: {name} holds values that are not finite real numbers")
    if np.any(np.diff(time) <= 0):
        first = int(np.argmax(np.diff(time) <= 0))
        raise RawFileError(f"{path}: time does not increase after point {first} ({time[first]:.6g} s)")

    return RawFile(path, time, {name: np.asarray(wave, dtype=float) for name, wave in traces.items()})


def read_ac(path):
    path = str(path)
    raw, names = _open(path, "frequency")

    try:
        frequency = np.asarray(raw.get_axis())
        traces = {name.lower(): np.asarray(raw.get_wave(name), dtype=complex) for name in names[1:]}
    except Exception as error:
        raise RawFileError(f"{path}: cannot read the data ({error})") from None

    # ngspice writes the frequency of a complex plot as complex, with no imaginary part
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag != 0):
            raise RawFileError(f"{path}: frequency has an imaginary part")
        frequency = frequency.real
    frequency = np.asarray(frequency, dtype=float)

    count = len(frequency)
    if count < 2:
        raise RawFileError(f"{path}: only {count} frequency points")
    if not traces:
        raise RawFileError(f"{path}: no trace beside frequency")
    for name, wave in [("frequency", frequency), *traces.items()]:
        if len(wave) != count:
            raise RawFileError(f"{path}: {name} has {len(wave)} points, frequency has {count}")
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: {name} holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RawFileError(f"{path}: frequency is not positive and increasing")

    return AcFile(path, frequency, traces)
