# ------------------------------------------------------------------------------
# ngspice.py    Kit models, run folders and measure read-back
# ------------------------------------------------------------------------------

import itertools
import math
import os
import re
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT      = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS   = KIT / "models" / "cornerMOShv.lib"
OSDI     = KIT / "osdi"

END_MARK = "@@end"


class SpiceError(Exception):
    pass


def spiceinit():
    libraries = sorted(OSDI.glob("*.osdi"))
    if not libraries:
        raise SpiceError(f"no .osdi file in {OSDI}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {library}" for library in libraries]
    return "\n".join(lines) + "\n"


# -------------------------------------------------------------- read back ---

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def parse_measures(text, names):
    """Values of `names` in ngspice output; a name that failed is absent.

    Truncated output (no end mark) and a value that is no finite number are
    errors, so that a broken run never reads as zero.
    """
    if END_MARK not in text:
        raise SpiceError("ngspice output is truncated (no end mark)")
    wanted = {name.lower() for name in names}
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, word = match.group(1).lower(), match.group(2)
        try:
            value = float(word)
        except ValueError:
            raise SpiceError(f"ngspice printed {name} = {word!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"ngspice printed {name} = {word}")
        if name in values:
            raise SpiceError(f"ngspice printed {name} twice")
        values[name] = value
    return values


# ---------------------------------------------------------------- running ---

def run_deck(folder, name, text):
    """Run one deck alone in `folder` and return what ngspice printed.

    ngspice 45 reads the .spiceinit of its working folder ahead of the one
    named by SPICE_USERINIT_DIR, so both point at `folder`. The deck and its
    log are kept there as NAME.sp and NAME.log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(text)
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT),
                   "SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode:
        raise SpiceError(f"ngspice failed on {folder / name}.sp (exit {result.returncode})")
    return log


class Runner:
    """Worker pool with a run folder of its own and a folder per worker in it.

    Every runner makes a new run folder under `out`, so that two
    characterisations started at once into the same `out` never share a
    deck or a log.
    """

    def __init__(self, out, workers):
        self.out = Path(out)
        self.out.mkdir(parents=True, exist_ok=True)
        stamp = time.strftime("run-%Y%m%d-%H%M%S-")
        self.folder_root = Path(tempfile.mkdtemp(prefix=stamp, dir=self.out))
        self.workers = workers
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.local = threading.local()
        self.counter = itertools.count()
        self.lock = threading.Lock()
        self.ready = set()
        self.runs = {}
        self.transients = {}
        self.busy = {}

    def folder(self, corner):
        if not hasattr(self.local, "index"):
            self.local.index = next(self.counter)
        path = self.folder_root / corner / f"w{self.local.index}"
        if path not in self.ready:
            path.mkdir(parents=True)
            (path / ".spiceinit").write_text(spiceinit())
            self.ready.add(path)
        return path

    def run(self, corner, name, text, transients):
        folder = self.folder(corner)
        (folder / f"{name}.sp").write_text(text)
        environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
        started = time.perf_counter()
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
        spent = time.perf_counter() - started
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        with self.lock:
            self.runs[corner] = self.runs.get(corner, 0) + 1
            self.transients[corner] = self.transients.get(corner, 0) + transients
            self.busy[corner] = self.busy.get(corner, 0.0) + spent
        if result.returncode:
            raise SpiceError(f"ngspice failed on {folder / name}.sp (exit {result.returncode})")
        return result.stdout

    def map(self, function, items):
        return list(self.pool.map(function, items))

    def close(self):
        self.pool.shutdown()


def worker_count(requested=None):
    available = len(os.sched_getaffinity(0))
    return max(1, min(requested or available, available))
