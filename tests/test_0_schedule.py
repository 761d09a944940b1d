"""Level 0: the order `make test` hands files to its two workers. pytest-xdist's own scheduler
(--dist loadfile) is run on the suite's real collection (the README's command, --collect-only)
with two stand-in workers: the first files given out must be conftest._LONG_FIRST's, longest first.
xdist's default reordering (files by number of tests) is the damaged copy that must fail it."""
import subprocess
import sys
from pathlib import Path

import pytest
from xdist.scheduler import LoadFileScheduling

from conftest import _LONG_FIRST

TESTS = Path(__file__).parent


class _Worker:
    """What the scheduler calls on a worker: it records the test indexes it is sent."""
    def __init__(self, name):
        self.gateway = type("Gateway", (), {"id": name})()
        self.shutting_down = False
        self.sent = []

    def send_runtest_some(self, indexes):
        self.sent.append(list(indexes))

    def shutdown(self):
        self.shutting_down = True


@pytest.fixture(scope="module")
def collection():
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                           str(TESTS)], cwd=TESTS.parent, capture_output=True, text=True, timeout=300)
    ids = [line for line in proc.stdout.splitlines() if "::" in line]
    assert proc.returncode == 0 and len(ids) > 100, proc.stdout[-2000:] + proc.stderr[-2000:]
    return ids


class _TwoWorkers:
    """The run's own options (conftest's pytest_configure has run on them), two workers."""
    def __init__(self, config):
        self.option = config.option

    def getvalue(self, name):
        return {"tx": ["2*popen"]}[name]


def first_files(config, ids):
    """The file each of two workers is given first, then second, by xdist's scheduler."""
    scheduler = LoadFileScheduling(_TwoWorkers(config))
    workers = [_Worker("gw0"), _Worker("gw1")]
    for w in workers:
        scheduler.add_node(w)
        scheduler.add_node_collection(w, ids)
    scheduler.schedule()
    files = lambda w, k: {ids[i].split("::")[0].split("/")[-1] for i in w.sent[k]}
    return [f for k in (0, 1) for w in workers if len(w.sent) > k for f in files(w, k)]


def test_longest_files_are_given_out_first(pytestconfig, collection):
    assert pytestconfig.option.loadscopereorder is False
    given = first_files(pytestconfig, collection)
    assert given[:2] == list(_LONG_FIRST[:2]), given


def test_xdist_reordering_breaks_the_order(pytestconfig, collection, monkeypatch):
    monkeypatch.setattr(pytestconfig.option, "loadscopereorder", True)
    given = first_files(pytestconfig, collection)
    assert given[:2] != list(_LONG_FIRST[:2]), given
