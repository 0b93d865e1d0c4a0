# ============================================================================
# spice_run.py : one batch ngspice run in its own folder
# ============================================================================

import re
import subprocess
import time as clock
from pathlib import Path

from cycle_measure import MeasureError

FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|cannot open|failed to load",
                     re.IGNORECASE)


def run(folder, deck, raw, init, timeout):
    """Run deck in folder with its own .spiceinit; return seconds and the log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    name = Path(deck).stem
    (folder / raw).unlink(missing_ok=True)
    began = clock.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, timeout=timeout,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MeasureError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{name} still running after {timeout} s") from error
    seconds = clock.monotonic() - began
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed or not (folder / raw).exists():
        detail = failed[0].strip() if failed else f"exit status {result.returncode}"
        raise MeasureError(f"{name} run failed ({detail}), see {folder / (name + '.log')}")
    return seconds, log


def usage(log, name):
    """A count from the log's rusage report."""
    for line in log.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return int(float(value))
    raise MeasureError(f"the run's log has no '{name}'")
