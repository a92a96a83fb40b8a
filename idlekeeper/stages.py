"""Stage verdicts: build -> signoff -> characterize -> flow -> release.

Each stage, when it starts, deletes its own verdict and every later one, and
refuses to start unless the stage before it passed on the files that are on
disk now (the digests its verdict recorded).  When it ends it writes
<out>/verdicts/<stage>.json: pass or fail, the digest of its inputs (the
previous verdict), what it checked, and the digest of every file it made.
A stage killed midway leaves no verdict, so nothing after it will start on
its half-written files and nothing trusts an old pass.
"""
import hashlib
import json
import os

STAGES = ("build", "signoff", "characterize", "flow", "release")
COMMAND = {"build": "idlekeeper build", "signoff": "idlekeeper signoff",
           "characterize": "idlekeeper characterize", "flow": "python -m idlekeeper.flow run",
           "release": "make release"}


class StageError(ValueError):
    """A stage refused to start; the message names the stage."""


def path(out, stage):
    return os.path.join(out, "verdicts", stage + ".json")


def digest_file(p):
    h = hashlib.sha256()
    with open(p, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def digests(out, files):
    """{path relative to out: sha256} of files (paths as the caller opens them)."""
    base = os.path.abspath(out)
    return dict(sorted((os.path.relpath(os.path.abspath(f), base), digest_file(f)) for f in files))


def read(out, stage):
    try:
        with open(path(out, stage)) as f:
            return json.load(f)
    except (OSError, ValueError):
        return None


def changed(out, verdict):
    """Files a verdict recorded that are missing or differ now."""
    bad = []
    for rel, want in verdict.get("outputs", {}).items():
        p = os.path.join(out, rel)
        if not os.path.isfile(p) or digest_file(p) != want:
            bad.append(rel)
    return bad


def require(out, stage):
    """The verdict of `stage`, which must have passed on the files now on disk."""
    v = read(out, stage)
    if v is None:
        raise StageError(f"{stage}: no verdict in {out}; run `{COMMAND[stage]}` first")
    if not v.get("pass"):
        raise StageError(f"{stage}: its last run in {out} failed; fix it and run `{COMMAND[stage]}` again")
    bad = changed(out, v)
    if bad:
        more = f" and {len(bad) - 1} more" if len(bad) > 1 else ""
        raise StageError(f"{stage}: {bad[0]}{more} changed since it passed; run `{COMMAND[stage]}` again")
    return v


def begin(out, stage):
    """Check the stage before, delete this verdict and every later one.
    Returns the previous verdict (None for the first stage)."""
    i = STAGES.index(stage)
    prev = require(out, STAGES[i - 1]) if i else None
    for s in STAGES[i:]:
        try:
            os.remove(path(out, s))
        except FileNotFoundError:
            pass
    return prev


def finish(out, stage, ok, prev, outputs, checked=None):
    """Write the verdict atomically."""
    v = {"stage": stage, "pass": bool(ok),
         "inputs": hashlib.sha256(json.dumps(prev, sort_keys=True).encode()).hexdigest() if prev else None,
         "checked": checked or {}, "outputs": digests(out, outputs)}
    p = path(out, stage)
    os.makedirs(os.path.dirname(p), exist_ok=True)
    tmp = f"{p}.{os.getpid()}.part"
    with open(tmp, "w") as f:
        json.dump(v, f, indent=1, sort_keys=True)
    os.replace(tmp, p)
    return v


class lock:
    """One run at a time in an out folder: a second one is refused, not queued."""
    def __init__(self, out):
        self.path = os.path.join(out, ".idlekeeper.lock")

    def __enter__(self):
        import fcntl
        self.f = open(self.path, "a+")
        try:
            fcntl.flock(self.f, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            self.f.close()
            raise StageError(f"out: another idlekeeper run is using {os.path.dirname(self.path)}; "
                             "wait for it or give another --out") from None
        return self

    def __exit__(self, *exc):
        self.f.close()


def check_out(out, must_exist=False):
    """Refuse an unusable --out before anything is written."""
    if not out or not out.strip():
        raise ValueError("out: empty path")
    if os.path.exists(out) and not os.path.isdir(out):
        raise ValueError(f"out: {out} exists and is not a folder")
    if must_exist and not os.path.isdir(out):
        raise ValueError(f"out: {out} does not exist; run `idlekeeper build --out {out}` first")
    probe = os.path.abspath(out)
    while not os.path.exists(probe):
        probe = os.path.dirname(probe)
    if not os.path.isdir(probe):
        raise ValueError(f"out: {probe} is not a folder")
    if not os.access(probe, os.W_OK | os.X_OK):
        raise ValueError(f"out: {probe} is not writable")
