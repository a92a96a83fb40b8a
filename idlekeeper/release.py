"""`make release VERSION=x.y.z`: the last stage.  It starts only when the flow
stage passed on the files now in the build folder, refuses while the list of
figures not yet met holds a row (docs/targets.md), and refuses when lib/
differs from what this build made.  Then it adds a CHANGELOG.md entry and an
annotated git tag, both naming the verdicts it was cut from."""
import argparse
import datetime
import os
import re
import sys

from . import procs, stages, targets

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIB_FILES = ("idlekeeper.lef", "idlekeeper__tt_025C_1v80.lib", "idlekeeper__ss_100C_1v60.lib",
             "idlekeeper__ff_n40C_1v95.lib")


def release(out, version, repo=ROOT, measured=None):
    if not re.fullmatch(r"\d+\.\d+\.\d+", version or ""):
        raise ValueError(f"version: not MAJOR.MINOR.PATCH: {version!r}")
    stages.check_out(out, must_exist=True)
    with stages.lock(out):
        prev = stages.begin(out, "release")
        rows = targets.unmet(measured if measured is not None else targets.measure(out))
        if rows:
            raise stages.StageError(f"release: {len(rows)} figures not yet met (docs/targets.md); "
                                    "no release is cut while the list holds a row")
        stale = [f for f in LIB_FILES if stages.digest_file(os.path.join(repo, "lib", f))
                 != stages.digest_file(os.path.join(out, "lib", f))]
        if stale:
            raise stages.StageError(f"release: lib/{stale[0]} differs from this build's; run `make update-lib` and commit")
        tag = f"v{version}"
        if procs.run(["git", "rev-parse", "-q", "--verify", f"refs/tags/{tag}"], cwd=repo)[0] == 0:
            raise stages.StageError(f"version: tag {tag} exists")
        log = os.path.join(repo, "CHANGELOG.md")
        old = open(log).read() if os.path.exists(log) else "# Changelog\n"
        head, _, rest = old.partition("\n")
        entry = (f"\n## {tag} ({datetime.date.today().isoformat()})\n\n"
                 f"- cut from verdicts: flow {prev['inputs']}, lib/ digests "
                 + ", ".join(f"{f} {stages.digest_file(os.path.join(repo, 'lib', f))[:12]}" for f in LIB_FILES) + "\n")
        with open(log, "w") as f:
            f.write(head + "\n" + entry + rest)
        for cmd in (["git", "add", "CHANGELOG.md"], ["git", "commit", "-q", "-m", f"Release {tag}"],
                    ["git", "tag", "-a", tag, "-m", f"idle-keeper {tag}"]):
            rc, text = procs.run(cmd, cwd=repo)
            if rc:
                raise stages.StageError(f"release: `{' '.join(cmd)}` failed: {text.strip()[:200]}")
        stages.finish(out, "release", True, prev, [log], {"tag": tag})
    return tag


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m idlekeeper.release")
    ap.add_argument("--out", default="build")
    ap.add_argument("--version", required=True)
    a = ap.parse_args(argv)
    procs.install_handlers("idlekeeper.release")
    try:
        print(f"released {release(a.out, a.version)}")
    except ValueError as e:
        print(f"idlekeeper.release: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
