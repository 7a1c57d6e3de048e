#!/usr/bin/env python3
"""Solve one SMT-LIB2 model with z3 under a resource limit and print one JSON line."""
import argparse
import json
import re
import sys

import z3

DECLARATION = re.compile(r"^\(declare-const\s+(\S+)\s+(Int|Bool)\)\s*$", re.M)
RUN_OUT = ("max. resource limit exceeded", "canceled")


def reply(**fields):
    print(json.dumps(fields, sort_keys=True))


def count(solver):
    statistics = solver.statistics()
    if "rlimit count" not in statistics.keys():
        return None
    return statistics.get_key_value("rlimit count")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("model")
    parser.add_argument("--limit", type=int, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--assume", nargs="*", default=[])
    args = parser.parse_args()

    try:
        with open(args.model) as handle:
            text = handle.read()
    except OSError as problem:
        reply(status="error", file=args.model, reason=str(problem))
        return 2

    if args.limit <= 0:
        reply(status="error", file=args.model, reason="the resource limit must be positive")
        return 2

    z3.set_param("smt.random_seed", args.seed)
    z3.set_param("sat.random_seed", args.seed)
    z3.set_param("smt.core.minimize", True)
    optimising = "(minimize " in text or "(maximize " in text
    solver = z3.Optimize() if optimising else z3.Solver()
    solver.set("rlimit", args.limit)

    try:
        solver.from_string(text)
        before = count(solver)
        literals = []
        for literal in args.assume:
            negated = literal.startswith("(not ")
            name = literal[5:-1].strip() if negated else literal
            literals.append(z3.Not(z3.Bool(name)) if negated else z3.Bool(name))
        result = solver.check(*literals)
        after = count(solver)
    except z3.Z3Exception as problem:
        reply(status="error", file=args.model, reason=str(problem))
        return 2

    # The limit applies to the check alone, so parsing is left out of the count.
    if after is None:
        reply(status="error", file=args.model, reason="z3 reported no rlimit count")
        return 2
    used = after - (before or 0)
    if result == z3.unknown:
        reason = solver.reason_unknown()
        if reason not in RUN_OUT:
            reply(status="error", file=args.model, reason=f"undecided: {reason}", count=used, engine="z3")
            return 2
        reply(status="unknown", file=args.model, reason=reason, count=used, engine="z3")
        return 3
    if result == z3.unsat:
        core = [literal for literal in args.assume if any(str(item) == str(literals[args.assume.index(literal)]) for item in solver.unsat_core())]
        reply(status="unsat", file=args.model, count=used, engine="z3", core=core)
        return 0

    # every declared constant, unconstrained ones included
    model = solver.model()
    values = {}
    for name, sort in DECLARATION.findall(text):
        constant = z3.Int(name) if sort == "Int" else z3.Bool(name)
        value = model.eval(constant, model_completion=True)
        values[name] = z3.is_true(value) if sort == "Bool" else value.as_long()
    reply(status="sat", file=args.model, count=used, engine="z3", model=values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
