# -----------------------------------------------------------------------------
# __init__.py
# Signoff benches by name
# -----------------------------------------------------------------------------
from wearout.bench import aged_arc, classifier, injector, inverter, lvf, lvf_seed, paths, sdf
from wearout.bench.common import BenchError, decide
from wearout.bench.injector import aged_specs

BENCHES = {"aged_arc": aged_arc.run, "classifier": classifier.run, "injector": injector.run,
           "inverter": inverter.run, "lvf": lvf.run, "lvf_seed": lvf_seed.run, "paths": paths.run,
           "sdf": sdf.run}
