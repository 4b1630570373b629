"""One ngspice run in a folder of its own, with the kit's OSDI models and one thread."""

import os
import subprocess

from jabtile import rules


def run(folder, deck):
    kit_init = (rules.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(kit_init + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK=rules.KIT, PDK_ROOT=str(rules.pdk_root().parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    return log
