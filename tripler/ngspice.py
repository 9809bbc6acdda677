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


def whole_ip(title, pins):
    # signoff's header and netlist, the kit's inverter, the IP's surroundings and the driver of its pins
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    bench = Path(__file__).resolve().parent.parent / "bench"
    return [
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {netlist}",
        kit_include(netlist.read_text()),
        f".include {bench / 'tb_tripler.spice'}",
        f".include {bench / pins}",
    ]


def run_deck(folder, lines, log="run.log"):
    folder = Path(folder)
    (folder / "deck.sp").write_text("\n".join(lines + [".end", ""]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode or failed(done.stdout + done.stderr):
        raise SystemExit(f"ngspice failed in {folder}")
