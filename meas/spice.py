import os
import re
import subprocess

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def spiceinit():
    folder = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(folder, name)}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


def run_deck(folder, deck):
    """Runs one deck in its own folder and returns the log; any ngspice error raises."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, HOME=folder))
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(?mi)^\s*error", log):
        raise RuntimeError(f"ngspice failed, see {folder}/run.log")
    return log
