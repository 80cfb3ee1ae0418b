# -----------------------------------------------------------------------------
# __init__.py
# Signoff benches by name
# -----------------------------------------------------------------------------
from wearout.bench import classifier, injector
from wearout.bench.common import BenchError
from wearout.bench.injector import aged_specs

BENCHES = {"classifier": classifier.run, "injector": injector.run}
