"""ngspice runs of the command benches"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""


def run(folder, name, text):
    """Run one deck in batch mode, and fail on any error in its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(SPICEINIT.format(kit=kit, root=ROOT))
    (folder / f"{name}.sp").write_text(text)
    print(f"running ngspice on {name}.sp in {folder}", flush=True)
    with (folder / f"{name}.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text()
    if done.returncode != 0 or "Error" in log_text or "too small" in log_text:
        print(log_text[-3000:])
        raise RuntimeError(f"ngspice failed, see {folder / name}.log")
    return log_text
