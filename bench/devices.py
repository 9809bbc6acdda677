#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tripler import RawFileError, read_ac  # noqa: E402
from tripler.figures import line  # noqa: E402
from tripler.twoport import extrapolated_transit_frequency, max_oscillation_frequency, transit_frequency  # noqa: E402

SOURCE = "schematic"
SPOT = 20e9


def speeds(path):
    raw = read_ac(path)
    y11, y12, y21, y22 = (raw.trace(f"i({name})") for name in ("y11", "y12", "y21", "y22"))
    return (transit_frequency(raw.frequency, y11, y21),
            max_oscillation_frequency(raw.frequency, y11, y12, y21, y22),
            extrapolated_transit_frequency(raw.frequency, y11, y21, SPOT))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # the widths that the deck biased, from its own bias lines
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"no deck output in {log}")
    widths = [float(width) for width in re.findall(r"(?m)^vgs_nmos_w([0-9.]+)_v\s*=", log.read_text())]
    if not widths:
        raise SystemExit(f"{log} holds no nmos bias line")

    try:
        npn = speeds(folder / "npn.raw")
        nmos = {width: speeds(folder / f"nmos_w{width:g}.raw") for width in widths}
    except (RawFileError, ValueError) as error:
        raise SystemExit(f"devices: {error}")

    print(line("ft_npn_ghz", npn[0] / 1e9, SOURCE, 1))
    print(line("fmax_npn_ghz", npn[1] / 1e9, SOURCE, 1))
    print(line("ft_extrapolated_npn_ghz", npn[2] / 1e9, SOURCE, 1))
    for width, (ft, fmax, _) in nmos.items():
        print(line(f"ft_nmos_w{width:g}_ghz", ft / 1e9, SOURCE, 1))
        print(line(f"fmax_nmos_w{width:g}_ghz", fmax / 1e9, SOURCE, 1))

    # the nmos at its fastest width
    best = max(nmos, key=lambda width: nmos[width][0])
    ft, fmax, extrapolated = nmos[best]
    print(line("nmos_width_um", best, SOURCE, 1))
    print(line("ft_nmos_ghz", ft / 1e9, SOURCE, 1))
    print(line("fmax_nmos_ghz", fmax / 1e9, SOURCE, 1))
    print(line("ft_extrapolated_nmos_ghz", extrapolated / 1e9, SOURCE, 1))
    print(line("ft_npn_over_nmos", npn[0] / ft, SOURCE, 2))


if __name__ == "__main__":
    main()
