"""The tools gapass starts (ngspice, the kit's KLayout runners, Magic), and stopping them all.

Every tool runs in a session of its own, so that a hung run is stopped with every process it
started (the kit's DRC runner starts several klayout processes). A session of its own also means
the terminal's Ctrl-C no longer reaches it: `stop_on_signals()` (called by each command-line
entry point) turns SIGINT, SIGTERM and SIGHUP into killing every live session, refusing new
runs, and exiting with the signal's status. A stopped run leaves no file that looks complete:
callers write results under a temporary name and rename them when whole.
"""
import atexit
import os
import shutil
import signal
import subprocess
import sys
import threading
from pathlib import Path

_live = {}                 # pid -> Popen, for every session started and not yet reaped
# re-entrant: the signal handler runs in the main thread, possibly while it holds this lock
_lock = threading.RLock()
_stopping = threading.Event()
_signals = []              # the signals that asked for the stop
_starting = threading.local()   # .on while this thread is between fork and registering the tool


class Stopped(RuntimeError):
    """Raised instead of starting a tool once a stop has been asked for."""


def _killpg(pid, sig=signal.SIGKILL):
    try:
        os.killpg(pid, sig)
    except (ProcessLookupError, PermissionError):
        pass


def kill_all():
    """Kill every live session (the tool and every process it started)."""
    with _lock:
        procs = list(_live.values())
    for p in procs:
        _killpg(p.pid, signal.SIGKILL)


def run(cmd, cwd=None, env=None, stdout=None, stderr=None, timeout=None, text=False):
    """Run cmd in a session of its own; return (returncode, stdout, stderr). The returncode is the
    string "hung" when `timeout` (a watchdog, s) ran out and the session was killed. stdout /
    stderr: None to capture, or an open file."""
    _check_stop("not starting " + str(cmd[0]))
    cap_out = subprocess.PIPE if stdout is None else stdout
    cap_err = subprocess.PIPE if stderr is None else stderr
    # A signal landing between fork and registration would leave a tool nobody kills: the handler
    # only marks the stop there, and the stop is acted on once the tool is registered.
    _starting.on = True
    try:
        p = subprocess.Popen([str(c) for c in cmd], cwd=cwd, env=env, stdout=cap_out, stderr=cap_err,
                             stdin=subprocess.DEVNULL, start_new_session=True, text=text)
        with _lock:
            _live[p.pid] = p
    finally:
        _starting.on = False
    try:
        _check_stop("stopped while starting " + str(cmd[0]))
        try:
            out, err = p.communicate(timeout=timeout)
            rc = p.returncode
        except subprocess.TimeoutExpired:
            _killpg(p.pid)
            out, err = p.communicate()
            rc = "hung"
    finally:
        # whether the tool exited, hung or this thread is unwinding (Ctrl-C under pytest, a stop):
        # the session goes, with anything the tool left behind in it
        _killpg(p.pid)
        p.wait()
        with _lock:
            _live.pop(p.pid, None)
    _check_stop("stopped while running " + str(cmd[0]))
    return rc, out, err


def _check_stop(what):
    if not _stopping.is_set():
        return
    if _signals and threading.current_thread() is threading.main_thread():
        raise SystemExit(128 + _signals[0])
    raise Stopped(what)


def stopping():
    return _stopping.is_set()


def _on_signal(signum, frame):
    _signals.append(signum)
    _stopping.set()
    kill_all()
    print(f"gapass: {signal.Signals(signum).name}: stopped every tool it had started", file=sys.stderr)
    if getattr(_starting, "on", False):
        return             # run() raises once its tool is registered (and killed)
    # exit status as a shell reports a death by that signal; make then deletes the target
    raise SystemExit(128 + signum)


def stop_on_signals():
    """Install the handlers (main thread only) and an exit hook that kills what is still live."""
    for s in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP):
        signal.signal(s, _on_signal)
    atexit.register(kill_all)


def fresh_dir(d, sign, inputs=()):
    """Make run folder d empty (creating it), so that nothing of an earlier run (a killed run's
    log, a stale report) can be read as this run's. Only a folder that is empty or holds `sign`
    (the file this step writes in it) is emptied, and none that holds an input: a mistyped
    --outdir must not wipe a source or build tree."""
    d = Path(d).resolve()
    if d.exists() and any(d.iterdir()):
        if not (d / sign).exists():
            raise RuntimeError(f"{d} is not empty and holds no {sign}: not a run folder of this "
                               "step, so it is not emptied; remove it or name another folder")
        for f in inputs:
            if d in Path(f).resolve().parents:
                raise RuntimeError(f"run folder {d} holds the input {f}; name another folder")
        for f in d.iterdir():
            shutil.rmtree(f) if f.is_dir() and not f.is_symlink() else f.unlink()
    d.mkdir(parents=True, exist_ok=True)
    return d


def write_whole(path, text):
    """Write text to path under a temporary name and rename it when whole: a stopped run leaves
    no file that looks complete."""
    path = Path(path)
    part = path.with_name(path.name + ".part")
    part.write_text(text)
    os.replace(part, path)
    return path
