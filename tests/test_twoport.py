import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tripler.rawfile import RawFileError, read_ac
from tripler.twoport import extrapolated_transit_frequency, max_oscillation_frequency, transit_frequency, unity_crossing

ROOT = Path(__file__).resolve().parents[1]
STAND_INS = Path(__file__).parent / "cases" / "hybrid_pi.spice"

GM, CPI, CMU, RB = 20e-3, 14e-15, 2e-15, 40.0
FT = GM / (2 * math.pi * (CPI + CMU))


def hybrid_pi(frequency, gm=GM, cpi=CPI, cmu=CMU, rb=RB):
    # intrinsic y parameters, then rb in series with the base through the z parameters
    omega = 2 * np.pi * frequency
    y = np.array([[1j * omega * (cpi + cmu), -1j * omega * cmu], [gm - 1j * omega * cmu, 1j * omega * cmu]])
    z = np.linalg.inv(y.transpose(2, 0, 1))
    z[:, 0, 0] += rb
    y = np.linalg.inv(z)
    return y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]


FREQUENCY = np.logspace(9, 13, 161)


def test_transit_frequency_of_a_hybrid_pi():
    y11, _, y21, _ = hybrid_pi(FREQUENCY)
    # the feedthrough of cmu puts |h21| = 1 at gm / sqrt(cpi (cpi + 2 cmu)), just above the slope's ft
    exact = GM / (2 * math.pi * math.sqrt(CPI * (CPI + 2 * CMU)))
    assert transit_frequency(FREQUENCY, y11, y21) == pytest.approx(exact, rel=0.005)
    assert transit_frequency(FREQUENCY, y11, y21) == pytest.approx(FT, rel=0.02)
    assert extrapolated_transit_frequency(FREQUENCY, y11, y21, 20e9) == pytest.approx(FT, rel=0.005)


def test_fmax_of_a_hybrid_pi():
    y11, y12, y21, y22 = hybrid_pi(FREQUENCY)
    expected = math.sqrt(FT / (8 * math.pi * RB * CMU))
    assert max_oscillation_frequency(FREQUENCY, y11, y12, y21, y22) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_figures_follow_gm(scale):
    y11, y12, y21, y22 = hybrid_pi(FREQUENCY, gm=GM * scale)
    assert extrapolated_transit_frequency(FREQUENCY, y11, y21, 20e9) == pytest.approx(FT * scale, rel=0.005)
    expected = math.sqrt(FT * scale / (8 * math.pi * RB * CMU))
    assert max_oscillation_frequency(FREQUENCY, y11, y12, y21, y22) == pytest.approx(expected, rel=0.005)


def test_swapped_ports_fail():
    y11, y12, y21, y22 = hybrid_pi(FREQUENCY)
    with pytest.raises(ValueError, match="lowest frequency"):
        transit_frequency(FREQUENCY, y21, y11)


@pytest.mark.parametrize("change", ["short_sweep", "nan", "reversed", "length", "bounce"])
def test_garbled_input_fails(change):
    frequency = FREQUENCY
    y11, y12, y21, y22 = hybrid_pi(frequency)
    if change == "short_sweep":
        frequency, y11, y21 = frequency[:40], y11[:40], y21[:40]
    elif change == "nan":
        y21 = y21.copy()
        y21[50] = np.nan
    elif change == "reversed":
        frequency = frequency[::-1]
    elif change == "length":
        y21 = y21[:-1]
    elif change == "bounce":
        gain = FT / frequency
        gain[-5:] = 1.5
        with pytest.raises(ValueError, match="again"):
            unity_crossing(frequency, gain)
        return
    with pytest.raises(ValueError):
        transit_frequency(frequency, y11, y21)


def run_bench(folder):
    deck = folder / "deck.sp"
    deck.write_text(f"device bench on hybrid-pi stand-ins\n.param vdd=1.2\n.include {STAND_INS}\n.include {ROOT / 'bench/devices.sp'}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0 and not re.search(r"(?im)^error", done.stdout + done.stderr), done.stdout + done.stderr
    post = subprocess.run([sys.executable, str(ROOT / "bench/devices.py")], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    return post, (folder / "run.log").read_text()


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", text)}


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    post, log = run_bench(folder)
    return folder, post, log


def test_bench_on_stand_ins(bench_run):
    _, post, log = bench_run
    assert post.returncode == 0, post.stdout + post.stderr
    bias, speeds = figures(log), figures(post.stdout)

    assert bias["vbe_npn_v"] == pytest.approx(0.8, abs=1e-3)
    assert bias["vce_npn_v"] == pytest.approx(0.8, abs=1e-3)
    assert bias["vgs_nmos_w2_v"] == pytest.approx(0.7, abs=1e-3)
    assert bias["vds_nmos_w2_v"] == pytest.approx(0.8, abs=1e-3)

    cpi, cmu = 0.54341e-15, 0.028601e-15
    ft_npn = 0.71875e-3 / (2 * math.pi * (cpi + cmu))
    assert speeds["ft_npn_ghz"] * 1e9 == pytest.approx(0.71875e-3 / (2 * math.pi * math.sqrt(cpi * (cpi + 2 * cmu))), rel=0.01)
    assert speeds["ft_extrapolated_npn_ghz"] * 1e9 == pytest.approx(ft_npn, rel=0.01)
    assert speeds["fmax_npn_ghz"] * 1e9 == pytest.approx(math.sqrt(ft_npn / (8 * math.pi * 3e3 * cmu)), rel=0.01)

    # the narrowest nmos is the fastest stand-in
    cgs, cgd = 2e-6 * 0.75e-9, 2e-6 * 0.25e-9
    ft_nmos = 0.82143e-3 / (2 * math.pi * (cgs + cgd))
    assert speeds["nmos_width_um"] == 2
    assert speeds["ft_extrapolated_nmos_ghz"] * 1e9 == pytest.approx(ft_nmos, rel=0.01)
    assert speeds["ft_nmos_ghz"] * 1e9 == pytest.approx(0.82143e-3 / (2 * math.pi * math.sqrt(cgs * (cgs + 2 * cgd))), rel=0.01)
    assert speeds["fmax_nmos_ghz"] * 1e9 == pytest.approx(math.sqrt(ft_nmos / (8 * math.pi * 100 * cgd)), rel=0.01)


def test_bench_without_a_raw_file_fails(bench_run, tmp_path):
    folder, _, log = bench_run
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "npn.raw").write_bytes((folder / "npn.raw").read_bytes())
    post = subprocess.run([sys.executable, str(ROOT / "bench/devices.py")], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode != 0
    assert "nmos_w2.raw" in post.stderr


@pytest.mark.parametrize("keep", [0.9, 0.5, 0.05])
def test_truncated_ac_file_fails(bench_run, tmp_path, keep):
    folder, _, _ = bench_run
    data = (folder / "npn.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(RawFileError):
        read_ac(path)


def test_garbled_ac_file_fails(bench_run, tmp_path):
    folder, _, _ = bench_run
    good = read_ac(folder / "npn.raw")
    assert good.names == ["i(y11)", "i(y12)", "i(y21)", "i(y22)"]
    text = (folder / "npn.raw").read_text()
    for change, message in [(text.replace("\tfrequency\tfrequency", "\ttime\ttime"), "not frequency"),
                            (re.sub(r"(?m)^ 3\t\S+", " 3\tnan,0", text, count=1), "not finite")]:
        path = tmp_path / "bad.raw"
        path.write_text(change)
        with pytest.raises(RawFileError, match=message):
            read_ac(path)
