# ----------------------------------------------------------------
# spice.py
# ngspice runs, run checks and the top netlist for benches
# ----------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from fogtiq.transitions import MeasurementError

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

CORNERS = {
    "tt":      {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": -40},
    "ff_hot":  {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": 125},
}


def header(corner="tt"):
    settings = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {settings['mos']}",
        f".lib {MODELS}/cornerMOShv.lib {settings['mos']}",
        f".lib {MODELS}/cornerRES.lib {settings['res']}",
        f".lib {MODELS}/cornerCAP.lib {settings['cap']}",
        f".temp {settings['temp']}",
    ])


def run(deck, folder, timeout=600):
    """Run one deck in its own folder and return the log; a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or "Error" in log and "simulation(s) aborted" in log:
        raise RuntimeError(f"ngspice failed in {folder}: see run.log")
    return log


# ---------------------------------------------------------------- command benches

ROOT = Path(__file__).resolve().parents[2]


def check_log(name, returncode, log):
    """A command bench's ngspice run fails on a non-zero exit or any line naming an error."""
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if returncode != 0 or errors:
        raise MeasurementError(f"{name}: ngspice failed (exit {returncode}): {errors[:3]}")


def top_netlist(folder):
    """The macro's netlist with the project's root written into its co-simulation path."""
    path = Path(folder) / "fogtiq_top.spice"
    path.write_text((ROOT / "spice/fogtiq.spice").read_text().replace("$ROOT", str(ROOT)))
    return path
