import os
import re
import subprocess
from pathlib import Path

_FAILED = re.compile(r"(?im)^(error|.*timestep too small|.*simulation\(s\) aborted)")


def failed(log):
    return bool(_FAILED.search(log))


def core_source(netlist_text):
    # a flat core is Magic's extraction, a core over its leaves is the schematic
    body = re.search(r"(?ims)^\.subckt\s+tripler_core\b(.*?)^\.ends", netlist_text)
    if not body:
        raise SystemExit("no tripler_core in the netlist")
    return "schematic" if re.search(r"(?im)^x\S*\s.*\btripler_osc\b", body.group(1)) else "extracted"


def kit_include(netlist_text):
    # the kit's inverter, unless the netlist already carries it
    if re.search(r"(?im)^\.subckt\s+sg13g2_inv_1\b", netlist_text):
        return ""
    return f".include {Path(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice')}"


def run_deck(folder, lines, log="run.log"):
    folder = Path(folder)
    (folder / "deck.sp").write_text("\n".join(lines + [".end", ""]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode or failed(done.stdout + done.stderr):
        raise SystemExit(f"ngspice failed in {folder}")
