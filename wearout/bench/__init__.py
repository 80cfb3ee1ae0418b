# -----------------------------------------------------------------------------
# __init__.py
# Signoff benches by name
# -----------------------------------------------------------------------------
from wearout.bench import classifier, injector, inverter
from wearout.bench.common import BenchError, decide
from wearout.bench.injector import aged_specs

BENCHES = {"classifier": classifier.run, "injector": injector.run, "inverter": inverter.run}
