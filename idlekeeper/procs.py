"""Tool processes (magic, klayout, netgen, ngspice, make/openroad ...).

Each runs in a process group of its own, so one signal stops it and all its
children.  A run stops cleanly:
- SIGINT/SIGTERM: `install_handlers` kills every tool group, prints one line
  and exits (130/143) without waiting for worker threads;
- the Python process killed outright (SIGKILL): a watchdog process, started
  with the first tool, holds a pipe from us; when the pipe closes it kills
  every group we registered and still running.
"""
import os
import signal
import subprocess
import sys
import threading

_groups = set()
_lock = threading.Lock()
_watchdog = None

WATCHDOG = r"""
import os, signal, sys
signal.signal(signal.SIGINT, signal.SIG_IGN)
signal.signal(signal.SIGTERM, signal.SIG_IGN)
groups = set()
for line in sys.stdin:
    op, g = line[0], int(line[1:])
    (groups.add if op == "+" else groups.discard)(g)
for g in groups:
    try:
        os.killpg(g, signal.SIGKILL)
    except OSError:
        pass
"""


def _tell(op, pgid):
    global _watchdog
    if _watchdog is None or _watchdog.poll() is not None:
        _watchdog = subprocess.Popen([sys.executable, "-c", WATCHDOG], stdin=subprocess.PIPE, text=True,
                                     stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                                     start_new_session=True, close_fds=True)
    try:
        _watchdog.stdin.write(f"{op}{pgid}\n")
        _watchdog.stdin.flush()
    except OSError:
        pass


def run(cmd, cwd=None, env=None, stdout=subprocess.PIPE, timeout=None):
    """Run cmd in its own process group; return (rc, output or None)."""
    with _lock:
        p = subprocess.Popen(cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=stdout,
                             stderr=subprocess.STDOUT, text=True, start_new_session=True)
        _groups.add(p.pid)
        _tell("+", p.pid)
    try:
        out, _ = p.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        _kill(p.pid)
        p.wait()
        raise
    finally:
        _kill(p.pid)                 # anything the tool left running in its group
        with _lock:
            _groups.discard(p.pid)
            _tell("-", p.pid)
    return p.returncode, out


def _kill(pgid, sig=signal.SIGKILL):
    try:
        os.killpg(pgid, sig)
    except OSError:
        pass


def stop_all():
    """Kill every running tool group; return how many there were."""
    with _lock:
        groups = list(_groups)
    for g in groups:
        _kill(g)
    return len(groups)


def install_handlers(prog="idlekeeper"):
    """SIGINT and SIGTERM end the run at once: tools killed, one line, exit code 128+n."""
    def handler(signum, _frame):
        n = stop_all()
        name = signal.Signals(signum).name
        sys.stderr.write(f"{prog}: stopped by {name}; killed {n} tool process group{'s' * (n != 1)}; "
                         "no verdict was written\n")
        sys.stderr.flush()
        os._exit(128 + signum)
    for s in (signal.SIGINT, signal.SIGTERM):
        signal.signal(s, handler)
