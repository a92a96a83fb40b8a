"""The OR8 chain bench (docs/or8_chain.md): its numbers are compared in the
doc, not passed or failed; the test checks that every figure was measured."""
import os

from idlekeeper.characterize import chain


def test_chain_bench_measures_every_figure(report, build_dir):
    res = chain.run(build_dir, os.path.abspath(os.path.join(build_dir, "chain")))
    assert set(res) == {(k, c) for k in ("CD", "HS", "kit") for c in ("tt", "ss")}
    for key, (delay_ps, energy_fj) in res.items():
        assert delay_ps is not None and 20 < delay_ps < 5000, key
        assert energy_fj is not None and energy_fj > 0, key
