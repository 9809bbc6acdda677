#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tripler.figures import line  # noqa: E402
from tripler.icarus import IcarusError, build, simulate, summary  # noqa: E402

RTL = ROOT / "rtl/tripler_ctrl.sv"
MODEL = ROOT / "model/tripler_model.sv"

# top, sources, summary line, figure, what the summary counts
BENCHES = [
    ("tb_tripler_ctrl", [ROOT / "bench/tb_tripler_ctrl.sv", RTL, MODEL],
     r"summary: failures (\d+) of (\d+) checks", "failures", "{} of {} checks failed"),
    ("tb_tripler_ctrl_reset", [ROOT / "bench/tb_tripler_ctrl_reset.sv", RTL],
     r"summary: unknown outputs (\d+) in (\d+) samples", "unknown_outputs", "{} unknown output bits in {} samples"),
]


def run(bench, folder):
    top, sources, pattern, figure, _ = bench
    build(sources, top, f"{top}.vvp", folder)
    text = simulate(f"{top}.vvp", folder, log=f"{top}.log")
    count, total = summary(text, pattern)
    if total == 0:
        raise IcarusError(f"{top} checked nothing")
    notes = [row for row in text.splitlines() if "  fail: " in row or "  unknown: " in row]
    return figure, count, total, notes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # the two benches side by side, one core each
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(run, bench, folder) for bench in BENCHES]

    broken = False
    for bench, future in zip(BENCHES, futures):
        try:
            figure, count, total, notes = future.result()
        except IcarusError as error:
            print(f"logic: {bench[0]}: {error}", file=sys.stderr)
            broken = True
            continue
        for note in notes:
            print(f"{bench[0]}: {note.strip()}")
        print(f"{bench[0]}: " + bench[4].format(count, total))
        print(line(figure, count, "model", digits=0))
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
