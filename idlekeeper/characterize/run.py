"""Characterize every cell at every Liberty corner: one ngspice process per
cell and corner, all in parallel; write <out>/lib/idlekeeper__<corner>.lib."""
import json
import os
import time
from concurrent.futures import ThreadPoolExecutor

from ..build import build_all_specs
from ..cells import catalog
from ..verify.simulate import CORNERS
from . import bench, liberty


def pex_path(out, name):
    return os.path.abspath(os.path.join(out, "cells", name, name + ".pex.spice"))


def characterize(out, jobs=None, specs=None):
    t0 = time.time()
    builts = build_all_specs(specs or catalog.standard_set())
    active = [b for b in builts if b.kind in ("logic", "tie", "domino")]
    for b in active:
        if not os.path.exists(pex_path(out, b.layout.name)):
            raise ValueError(f"out: no extracted netlist for {b.layout.name}; run the sign-off first")
    work = os.path.abspath(os.path.join(out, "char"))
    timing = {}

    def job(b, corner):
        t = time.time()
        r = bench.run(b, pex_path(out, b.layout.name), corner, os.path.join(work, corner))
        timing[f"{b.layout.name} {corner}"] = round(time.time() - t, 1)
        return r
    with ThreadPoolExecutor(jobs or os.cpu_count() or 2) as pool:
        futs = {(b.layout.name, lc): pool.submit(job, b, c)
                for lc, c in bench.LIBERTY_CORNERS.items()
                for b in sorted(active, key=lambda b: -len(b.circuit.devices))}
        paths = []
        os.makedirs(os.path.join(out, "lib"), exist_ok=True)
        for lc, c in bench.LIBERTY_CORNERS.items():
            _, temp, vdd = CORNERS[c]
            texts = []
            for b in builts:
                if b.kind in ("tap", "fill"):
                    texts.append(f"  cell ({b.layout.name}) {{\n    area : {b.layout.width * b.layout.height / 1e6:.4f};\n"
                                 f"    cell_leakage_power : 0;\n  }}\n")
                    continue
                m, _ = futs[(b.layout.name, lc)].result()
                texts.append(liberty.cell(b, m, vdd))
            path = os.path.join(out, "lib", f"idlekeeper__{lc}.lib")
            with open(path + ".part", "w") as f:
                f.write(liberty.library(f"idlekeeper__{lc}", lc, temp, vdd, texts))
            os.replace(path + ".part", path)
            paths.append(path)
    report = {"seconds": round(time.time() - t0, 1), "processes": len(futs),
              "process_seconds": round(sum(timing.values()), 1), "per_process": timing}
    with open(os.path.join(work, "timing.json"), "w") as f:
        json.dump(report, f, indent=1)
    print(f"characterized {len(active)} cells x {len(bench.LIBERTY_CORNERS)} corners in {report['seconds']} s "
          f"({report['process_seconds']} s of ngspice over {len(futs)} processes)")
    return paths
