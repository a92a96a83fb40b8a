"""The README's table of damages and bad inputs is generated from
tests/cases/damages.py, names only tests that exist, and names every one."""
import os
import re

from cases.damages import DAMAGE_TEST, ROWS

from idlekeeper.views.readme import BEGIN, END, damage_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _tests():
    out = set()
    for f in os.listdir(os.path.join(ROOT, "tests")):
        if f.startswith("test_") and f.endswith(".py"):
            for m in re.finditer(r"^def (test_\w+)", open(os.path.join(ROOT, "tests", f)).read(), re.M):
                out.add(f"{f[:-3]}::{m[1]}")
    return out


def test_readme_holds_the_generated_table():
    text = open(os.path.join(ROOT, "README.md")).read()
    assert BEGIN in text and END in text
    assert text[text.index(BEGIN):text.index(END) + len(END)] == damage_table(ROWS), "run `make README.md`"


def test_every_named_test_exists():
    have = _tests()
    assert [r[2] for r in ROWS if r[2] not in have] == []


def test_every_damage_test_is_in_the_table():
    named = {r[2] for r in ROWS}
    assert sorted(t for t in _tests() if re.search(DAMAGE_TEST, t.split("::")[1]) and t not in named) == []
