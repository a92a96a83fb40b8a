"""Committed views equal the regenerated ones; bad input is refused cleanly."""
import os
import subprocess
import sys

import pytest

from idlekeeper.verify.arrays import pair_sequence

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_committed_lef_equals_regenerated(build_dir):
    committed = open(os.path.join(ROOT, "lib", "idlekeeper.lef")).read()
    regenerated = open(os.path.join(build_dir, "lib", "idlekeeper.lef")).read()
    assert committed == regenerated, "lib/idlekeeper.lef is stale: run `make update-lib`"


def test_pair_sequence_covers_every_ordered_pair():
    n = 6
    seq = pair_sequence(n)
    assert {(a, b) for a, b in zip(seq, seq[1:])} == {(a, b) for a in range(n) for b in range(n)}


@pytest.mark.parametrize("args, word", [
    (["--cell", "NAND9"], "cell"),
    (["--cell", "INV", "--drive", "0"], "drive"),
    (["--cell", "INV", "--drive", "-2"], "drive"),
    (["--cell", "BUF", "--drive", "1000"], "drive"),
    (["--cell", "TAP", "--drive", "2"], "drive"),
])
def test_bad_input_names_the_parameter_and_writes_nothing(tmp_path, args, word):
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "idlekeeper", "build", *args, "--out", str(out)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2
    assert f"error: {word}:" in p.stderr
    assert not out.exists()


def test_unknown_corner_is_refused(tmp_path):
    p = subprocess.run([sys.executable, "-m", "idlekeeper", "signoff", "--out", str(tmp_path), "--corners", "xx"],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and "error: corner:" in p.stderr
