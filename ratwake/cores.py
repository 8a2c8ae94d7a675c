# ---------------------------------------------------------------------------
# cores.py  Cores given to a bench and its simulation slots
# ---------------------------------------------------------------------------
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor

WHOLE_NUMBER = re.compile(r"\s*[1-9][0-9]*\s*")


class CoresError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Cores given
# ---------------------------------------------------------------------------

def given(environment=None):
    """Cores this bench may use.

    signoff gives each bench run its cores in OMP_NUM_THREADS. Only where
    that is unset does the bench take every core it may run on. A value that
    is not a whole number of cores fails, since a guess could load the
    machine beyond the runs beside it."""
    environment = os.environ if environment is None else environment
    text = environment.get("OMP_NUM_THREADS")
    if text is None:
        return len(os.sched_getaffinity(0))
    if not WHOLE_NUMBER.fullmatch(text):
        raise CoresError(f"OMP_NUM_THREADS={text!r} is not a whole number of cores")
    return int(text)


def pool(jobs=None):
    """Thread pool as wide as the cores given, or as the jobs if fewer."""
    workers = given()
    if jobs is not None:
        if jobs < 1:
            raise CoresError("a pool needs at least one job")
        workers = min(workers, jobs)
    return ThreadPoolExecutor(max_workers=workers)


# ---------------------------------------------------------------------------
# Simulation slots
# ---------------------------------------------------------------------------

# One slot a core, shared by every pool of the process, so that pools
# nested inside each other never run more simulations than the cores given.
# A function run in a slot starts one simulation at a time and never waits
# on another job that needs a slot, or a single core would deadlock.
_slots      = None
_slots_lock = threading.Lock()


def slots():
    global _slots
    with _slots_lock:
        if _slots is None:
            _slots = threading.BoundedSemaphore(given())
        return _slots


def limited(function, *arguments, **keywords):
    """Run a function that starts one simulation at a time, in a slot."""
    with slots():
        return function(*arguments, **keywords)
