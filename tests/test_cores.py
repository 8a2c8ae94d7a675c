# ---------------------------------------------------------------------------
# test_cores.py  Cores given to a bench and its simulation slots
# ---------------------------------------------------------------------------
import os
import threading
import time

import pytest

from ratwake import cores, model


# ---------------------------------------------------------------------------
# Cores given
# ---------------------------------------------------------------------------

def test_cores_from_the_environment():
    assert cores.given({"OMP_NUM_THREADS": "1"}) == 1
    assert cores.given({"OMP_NUM_THREADS": "12"}) == 12
    assert cores.given({"OMP_NUM_THREADS": " 3\n"}) == 3


def test_cores_from_the_affinity_only_where_unset():
    assert cores.given({}) == len(os.sched_getaffinity(0))
    assert cores.given({"OTHER": "2"}) == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("text", ["", "0", "-2", "2.5", "four", "4,2", "0x4", "1 2"])
def test_garbled_cores_fail(text):
    with pytest.raises(cores.CoresError):
        cores.given({"OMP_NUM_THREADS": text})


def test_garbled_cores_fail_a_pool(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "many")
    with pytest.raises(cores.CoresError):
        cores.pool()


# ---------------------------------------------------------------------------
# Pools and slots
# ---------------------------------------------------------------------------

def test_pool_is_no_wider_than_the_cores_or_the_jobs(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    with cores.pool() as pool:
        assert pool._max_workers == 3
    with cores.pool(2) as pool:
        assert pool._max_workers == 2
    with cores.pool(8) as pool:
        assert pool._max_workers == 3
    with pytest.raises(cores.CoresError):
        cores.pool(0)


@pytest.mark.parametrize("given", [1, 2])
def test_nested_pools_hold_the_slots(monkeypatch, given):
    monkeypatch.setenv("OMP_NUM_THREADS", str(given))
    monkeypatch.setattr(cores, "_slots", None)
    running, most = [0], [0]
    lock = threading.Lock()

    def simulation():
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return 1

    def inner():
        with cores.pool(4) as pool:
            return sum(pool.map(lambda _: cores.limited(simulation), range(4)))

    with cores.pool(3) as outer:
        total = sum(job.result() for job in [outer.submit(inner) for _ in range(3)])
    assert total == 12
    assert most[0] == given


def test_parts_do_not_follow_the_cores():
    assert model.PARTS == 4
    assert model.split(10, model.PARTS) == [3, 3, 2, 2]
