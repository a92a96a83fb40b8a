"""docs/targets.md, the one list of figures not yet met, is the list this build measures."""
import os
import re

from idlekeeper import targets

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_the_list_is_what_this_build_measures(build_dir, liberty):
    """A listed figure that is met now, or a met figure that falls short, changes the table."""
    committed = open(os.path.join(ROOT, "docs", "targets.md")).read()
    assert committed == targets.table(targets.measure(build_dir)), "run `make docs/targets.md`"


def test_a_changed_figure_changes_the_list(build_dir, liberty):
    m = targets.measure(build_dir)
    listed = {t.key for t, _ in targets.unmet(m)}
    met = [t for t in targets.TARGETS if t.limit is not None and t.key not in listed]
    miss = [t for t in targets.TARGETS if t.limit is not None and t.key in listed]
    for t in met[:1]:                           # a met figure falling short appears
        assert t.key in {u.key for u, _ in targets.unmet({**m, t.key: t.limit * 1.01 if t.limit else 1})}
    for t in miss[:1]:                          # a listed figure met disappears
        assert t.key not in {u.key for u, _ in targets.unmet({**m, t.key: t.limit})}
    assert met or miss


def test_nothing_in_the_suite_is_skipped():
    pat = re.compile(r"pytest\.(skip|xfail)\(|mark\.(skip|skipif|xfail)\b")
    for f in os.listdir(os.path.join(ROOT, "tests")):
        if f.endswith(".py") and f != "test_targets.py":
            assert not pat.search(open(os.path.join(ROOT, "tests", f)).read()), f
