# ------------------------------------------------------------------------------
# conftest.py    Worker environment and make lock of the tests
# ------------------------------------------------------------------------------

import fcntl
import itertools
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
MAKE_LOCK = ROOT / "build" / "unit" / "make.lock"


# ----------------------------------------------------------- worker setup ---
# KLayout started with the kit's macros writes its preprocessed PCell modules
# to fixed names in TMPDIR and deletes them, so each worker gets a TMPDIR of
# its own. The base of tmp_path is fixed first, because it follows TMPDIR too.

@pytest.fixture(scope="session", autouse=True)
def worker_environment(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tmpdir")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("TMPDIR", str(folder))
        patch.setenv("OMP_NUM_THREADS", "1")
        yield folder


# -------------------------------------------------------------- make lock ---
# Workers that run make in the root take turns, so that two of them never
# remake the same file at once. Make writes nothing where its targets are
# up to date, as they are after the build steps of make test.

@pytest.fixture(scope="session")
def root_make():
    def make(*arguments, check=False):
        MAKE_LOCK.parent.mkdir(parents=True, exist_ok=True)
        with open(MAKE_LOCK, "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            return subprocess.run(["make", *arguments], cwd=ROOT, check=check,
                                  capture_output=True, text=True)
    return make


# --------------------------------------------------------------- grouping ---
# Under --dist loadgroup, the tests that use a module fixture of their file
# go to one worker, so that the fixture (the LVS runs, for one) is built once.
# Every other test is handed out singly.
#
# The files keep their simulation cases last, and xdist queues up to three
# tests on a worker, so that neighbours in the list run on one worker. Workers
# therefore take the tests from the end of each file, one file in turn, which
# starts the long runs early and apart. A serial run keeps the collected
# order, in which each module fixture is set up once.

def pytest_collection_modifyitems(config, items):
    for item in items:
        definitions = item._fixtureinfo.name2fixturedefs.values()
        if any(chain[-1].scope == "module" for chain in definitions):
            item.add_marker(pytest.mark.xdist_group(item.path.name))

    if hasattr(config, "workerinput"):
        files = {}
        for item in items:
            files.setdefault(item.path, []).append(item)
        turns = itertools.zip_longest(*(reversed(tests) for tests in files.values()))
        items[:] = [item for turn in turns for item in turn if item is not None]
