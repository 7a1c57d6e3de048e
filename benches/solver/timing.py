"""Times loading and checking each model in one process, without the driver's start-up."""
import json
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "solver"))
import solve  # noqa: E402
from ortools.sat.python import cp_model  # noqa: E402,F401  loaded ahead so no model pays the import

LIMIT = 400_000_000

for path in sys.argv[1:]:
    engine = solve.Z3 if path.endswith(".smt2") else solve.CpSat
    with open(path) as handle:
        text = handle.read()
    begun = time.perf_counter()
    loaded = engine(text, 1)
    ready = time.perf_counter()
    outcome, used, _ = loaded.check([], LIMIT)
    done = time.perf_counter()
    print(json.dumps({"file": path, "status": outcome, "count": used, "load": ready - begun, "check": done - ready}))
