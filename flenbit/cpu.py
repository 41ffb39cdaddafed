"""Worker counts from the CPUs this process may run on (a run pinned with taskset to 2
cores starts 2 workers, not os.cpu_count())."""
from __future__ import annotations

import os


def cores() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # not Linux
        return max(1, os.cpu_count() or 1)


def workers(asked: int | None = None, cap: int | None = None) -> int:
    """`asked` if given (>= 1, else ValueError), otherwise the usable cores (at most `cap`)."""
    if asked is not None:
        if not isinstance(asked, int) or isinstance(asked, bool) or asked < 1:
            raise ValueError(f"jobs={asked!r} must be an integer >= 1")
        return asked
    n = cores()
    return min(n, cap) if cap else n


def pool(fn, items, n_workers: int, label=str, log=print, what: str = "jobs") -> list:
    """fn over items on a thread pool (each job starts its own ngspice/kpex process).

    Prints one line per finished job in completion order, with the elapsed time and an
    estimate of the time left (mean job time so far x jobs left / workers). Returns the
    results in the order of `items`; the first exception is re-raised after all have run."""
    import time
    from concurrent.futures import ThreadPoolExecutor, as_completed

    items = list(items)
    n = len(items)
    out = [None] * n
    err = None
    t0 = time.time()
    busy = 0.0
    with ThreadPoolExecutor(max(1, min(n_workers, n or 1))) as ex:
        futs = {}
        for i, it in enumerate(items):
            futs[ex.submit(_timed_call, fn, it)] = i
        for k, f in enumerate(as_completed(futs), 1):
            i = futs[f]
            try:
                out[i], dt = f.result()
                busy += dt
                tail = f" ({dt:.1f} s)"
            except Exception as e:          # noqa: BLE001 - re-raised below
                err = err or e
                tail = f": FAILED {type(e).__name__}: {e}"
            el = time.time() - t0
            left = (n - k) * (busy / max(k, 1)) / max(1, min(n_workers, n))
            if log:
                log(f"[{k}/{n} {what} {el:6.1f}s, ~{left:5.0f}s left] {label(items[i])}{tail}")
    if err:
        raise err
    return out


def _timed_call(fn, it):
    import time
    t = time.time()
    r = fn(it)
    return r, time.time() - t
