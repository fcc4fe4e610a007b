# ----------------------------------------------------------------
# spice.py
# ngspice runs on the kit's models outside sign-off
# ----------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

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
