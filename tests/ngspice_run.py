# ----------------------------------------------------------------------------
# ngspice_run.py: kit models and one-thread ngspice runs for tests
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

LOG       = "run.log"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root, *parts)
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def models():
    return kit_file("sky130A", "libs.tech", "combined", "sky130.lib.spice")


def kit_cells():
    return kit_file("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def ngspice(folder, text):
    """Run one deck in its own folder and return the log; a non-zero exit fails the test."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / LOG, "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    assert done.returncode == 0, (folder / LOG).read_text()[-2000:]
    return (folder / LOG).read_text()
