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
import signal
import subprocess
import sys
import threading

_live = {}                 # pid -> Popen, for every session started and not yet reaped
_lock = threading.Lock()
_stopping = threading.Event()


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
    if _stopping.is_set():
        raise Stopped("stopped: not starting " + str(cmd[0]))
    cap_out = subprocess.PIPE if stdout is None else stdout
    cap_err = subprocess.PIPE if stderr is None else stderr
    p = subprocess.Popen([str(c) for c in cmd], cwd=cwd, env=env, stdout=cap_out, stderr=cap_err,
                         stdin=subprocess.DEVNULL, start_new_session=True, text=text)
    with _lock:
        _live[p.pid] = p
    try:
        try:
            out, err = p.communicate(timeout=timeout)
            rc = p.returncode
        except subprocess.TimeoutExpired:
            _killpg(p.pid)
            out, err = p.communicate()
            rc = "hung"
        # the tool has exited; anything it left behind in its session goes too
        _killpg(p.pid)
    finally:
        with _lock:
            _live.pop(p.pid, None)
    if _stopping.is_set():
        raise Stopped("stopped while running " + str(cmd[0]))
    return rc, out, err


def stopping():
    return _stopping.is_set()


def _on_signal(signum, frame):
    _stopping.set()
    kill_all()
    name = signal.Signals(signum).name
    print(f"gapass: {name}: stopped every tool it had started", file=sys.stderr)
    # exit status as a shell reports a death by that signal; make then deletes the target
    raise SystemExit(128 + signum)


def stop_on_signals():
    """Install the handlers (main thread only) and an exit hook that kills what is still live."""
    for s in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP):
        signal.signal(s, _on_signal)
    atexit.register(kill_all)
