"""Watching the processes a step started (tests of Ctrl-C and SIGTERM)."""
import psutil


def living(procs):
    """Those of procs that still run (a zombie has finished; it waits only for its reaper); their
    name is read while they live, for the report."""
    out = []
    for p in procs:
        try:
            if p.is_running() and p.status() != psutil.STATUS_ZOMBIE and p.name():
                out.append(p)
        except psutil.NoSuchProcess:
            pass
    return out
