#!/usr/bin/env python3
"""Solve one model with z3 (.smt2) or CP-SAT (.pbtxt) under a limit and print one JSON line."""
import argparse
import json
import os
import re
import sys

import z3

ENGINES = {".smt2": "z3", ".pbtxt": "cp-sat"}
DECLARATION = re.compile(r"^\(declare-const\s+(\S+)\s+(Int|Bool)\)\s*$", re.M)
LITERAL = re.compile(r"^\(\s*not\s+([^\s()]+)\s*\)$|^([^\s()]+)$")
RUN_OUT = ("max. resource limit exceeded", "canceled")


class Failure(Exception):
    pass


class RunOut(Exception):
    pass


def reply(**fields):
    print(json.dumps(fields, sort_keys=True))


# Z3

class Z3:
    name = "z3"

    def __init__(self, text, seed):
        z3.set_param("smt.random_seed", seed)
        z3.set_param("sat.random_seed", seed)
        z3.set_param("smt.core.minimize", True)
        self.optimising = "(minimize " in text or "(maximize " in text
        self.solver = z3.Optimize() if self.optimising else z3.Solver()
        self.declared = DECLARATION.findall(text)
        try:
            self.solver.from_string(text)
            self.assertions = None if self.optimising else self.solver.assertions()
        except z3.Z3Exception as problem:
            raise Failure(str(problem))

    def booleans(self):
        return {name for name, sort in self.declared if sort == "Bool"}

    def fix(self, values):
        sorts = dict(self.declared)
        terms = []
        for name, value in values.items():
            if name not in sorts:
                raise Failure(f"fixed name {name} is not declared")
            terms.append(z3.Bool(name) == bool(value) if sorts[name] == "Bool" else z3.Int(name) == value)
        if self.optimising:
            raise Failure("values are fixed in a satisfiability model only")
        self.assertions = list(self.assertions) + terms

    # Optimize shows no rlimit count before its first check.
    def count(self, before=False):
        statistics = self.solver.statistics()
        if "rlimit count" not in statistics.keys():
            if before:
                return 0
            raise Failure("z3 reported no rlimit count")
        return int(statistics.get_key_value("rlimit count"))

    def check(self, literals, allowance):
        terms = [z3.Not(z3.Bool(name)) if negated else z3.Bool(name) for name, negated in literals]

        # Every check that is not an optimisation runs in a fresh solver, with the literals
        # asserted rather than assumed. A solver kept from an earlier check would still hold that
        # check's literals. Asserted literals also let z3's preprocessing simplify the model under
        # them, which decided an order of fl_xnor2_1 in 8 s where the assumed literals were still
        # open after 100 s. The unsat core is then all the literals, and the deletion below makes
        # it smaller.
        fresh = not self.optimising
        if fresh:
            self.solver = z3.Solver()
            self.solver.add(self.assertions)
            self.solver.add(*terms)
        self.solver.set("rlimit", allowance)
        try:
            before = self.count(before=True)
            result = self.solver.check() if fresh else self.solver.check(*terms)
            used = self.count() - before
        except z3.Z3Exception as problem:
            raise Failure(str(problem))
        if result == z3.unknown:
            reason = self.solver.reason_unknown()
            if reason not in RUN_OUT:
                raise Failure(f"undecided: {reason}", used)
            return "unknown", used, None
        if result == z3.unsat:
            if fresh:
                return "unsat", used, list(literals)
            core = self.solver.unsat_core()
            return "unsat", used, [literal for literal, term in zip(literals, terms) if any(term.eq(found) for found in core)]
        return "sat", used, None

    # every declared constant, unconstrained ones included
    def values(self):
        model = self.solver.model()
        values = {}
        for name, sort in self.declared:
            constant = z3.Int(name) if sort == "Int" else z3.Bool(name)
            value = model.eval(constant, model_completion=True)
            values[name] = z3.is_true(value) if sort == "Bool" else value.as_long()
        return values


# CP-SAT
# A ranked model (one with an objective) spends at most RANK_LIMIT on its objective, so one
# ranked relaxation can't take the cut loop's whole CP-SAT part.
RANK_LIMIT = 5_000_000

# Declared variables carry a name and auxiliary ones none; a named variable of domain [0, 1] is a boolean.

class CpSat:
    name = "cp-sat"

    def __init__(self, text, seed):
        # ortools takes most of a second to import, so only CP-SAT runs load it.
        from google.protobuf import text_format
        from ortools.sat import cp_model_pb2
        from ortools.sat.python import cp_model, cp_model_helper

        self.cp_model = cp_model
        self.seed = seed
        self.model = cp_model.CpModel()

        # CP-SAT's own parser reads the model, because text_format takes 20 times as long on a
        # routing model (0.6 s for 490 kB). text_format is run only to locate a fault.
        if not self.model.proto.parse_text_format(text):
            try:
                text_format.Parse(text, cp_model_pb2.CpModelProto())
            except text_format.ParseError as problem:
                raise Failure(str(problem))
            raise Failure("CP-SAT can't read the model")
        if self.model.proto.has_floating_point_objective():
            raise Failure("CP-SAT models take an integer objective only")
        invalid = cp_model_helper.CpSatHelper.validate_model(self.model.proto)
        if invalid:
            raise Failure(f"invalid model: {invalid}")
        self.rank_limit = RANK_LIMIT
        self.optimal = None

        self.index = {}
        self.boolean = set()
        for number, variable in enumerate(self.model.proto.variables):
            if not variable.name:
                continue
            if variable.name in self.index:
                raise Failure(f"variable {variable.name} is declared twice")
            self.index[variable.name] = number
            if list(variable.domain) == [0, 1]:
                self.boolean.add(variable.name)
        self.solver = None

    def booleans(self):
        return self.boolean

    def fix(self, values):
        for name, value in values.items():
            if name not in self.index:
                raise Failure(f"fixed name {name} is not declared")
            self.model.add(self.model.get_int_var_from_proto_index(self.index[name]) == int(value))

    def check(self, literals, allowance):
        cp_model = self.cp_model
        numbers = [-self.index[name] - 1 if negated else self.index[name] for name, negated in literals]
        self.model.clear_assumptions()
        self.model.add_assumptions([self.literal(number) for number in numbers])

        # A ranked model gets at most rank_limit for its objective. Where that finds no solution
        # and proves none impossible, the rest of the allowance goes to the model without its
        # objective, so the ranking never turns a decidable model into a run-out.
        ranked = self.model.has_objective()
        status, used = self.run(self.model, min(allowance, self.rank_limit) if ranked else allowance)
        self.optimal = status == cp_model.OPTIMAL if ranked else None
        if ranked and status == cp_model.UNKNOWN and self.rank_limit < allowance and used < allowance:
            plain = self.model.clone()
            plain.clear_objective()
            status, more = self.run(plain, allowance - used)
            used += more
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return "sat", used, None
        if status == cp_model.INFEASIBLE:
            core = set(self.solver.sufficient_assumptions_for_infeasibility())
            return "unsat", used, [literal for literal, number in zip(literals, numbers) if number in core]
        if status == cp_model.UNKNOWN and self.reached:
            return "unknown", used, None
        detail = self.solver.response_proto.solution_info
        raise Failure(f"undecided: {self.solver.status_name(status)} {detail}".strip(), used)

    def run(self, model, allowance):
        solver = self.cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = self.seed
        solver.parameters.max_deterministic_time = allowance / 1e6
        status = solver.solve(model)
        self.solver = solver
        self.reached = solver.deterministic_time >= allowance / 1e6
        return status, round(solver.deterministic_time * 1e6)

    def literal(self, number):
        if number < 0:
            return self.model.get_bool_var_from_proto_index(-number - 1).Not()
        return self.model.get_bool_var_from_proto_index(number)

    def values(self):
        values = {}
        for name, number in self.index.items():
            value = self.solver.value(self.model.get_int_var_from_proto_index(number))
            values[name] = bool(value) if name in self.boolean else int(value)
        return values


# CHECKS UNDER A SHARED LIMIT

CAP_FLOOR = 100_000

class Budget:
    def __init__(self, engine, limit):
        self.engine = engine
        self.limit = limit
        self.spent = 0
        self.stage = "limit reached"

    def check(self, literals, cap=None):
        left = self.limit - self.spent
        if left <= 0:
            raise RunOut(self.stage)
        allowance = left if cap is None else min(left, cap)
        try:
            outcome, used, core = self.engine.check(literals, allowance)
        except Failure as failure:
            if len(failure.args) > 1:
                self.spent += failure.args[1]
            raise
        self.spent += used
        if outcome == "unknown" and allowance == left:
            raise RunOut(self.stage)
        return outcome, core


def minimal_core(budget, literals, core, cap=None):
    # Deletion: a literal stays once the check without it is sat, or undecided within the cap.
    # The engine's core from an unsat check is taken only after a check of its own, because
    # z3's core minimisation has returned cores that were sat on their own. A limit reached on
    # the way gives the last set checked unsat, which is a core if not a minimal one.
    verified = list(literals)
    try:
        if len(core) < len(verified):
            outcome, _ = budget.check(core, cap)
            if outcome == "unsat":
                verified = list(core)
        needed = []
        while True:
            rest = [literal for literal in verified if literal not in needed]
            if not rest:
                return verified, True
            trial = [literal for literal in verified if literal != rest[0]]
            outcome, _ = budget.check(trial, cap)
            if outcome == "unsat":
                verified = trial
            else:
                needed.append(rest[0])
    except RunOut:
        return verified, False


def parse_literal(text, booleans):
    match = LITERAL.match(text.strip())
    name = match and (match.group(1) or match.group(2))
    if not name or name not in booleans:
        raise Failure(f"assumption {text} is not a declared boolean or its negation")
    return name, match.group(1) is not None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("model")
    parser.add_argument("--limit", type=int, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--assume", action="extend", nargs="+", default=[], metavar="LIT")
    parser.add_argument("--no-core", action="store_true", help="answer unsat with every assumption as its core")
    parser.add_argument("--fix", metavar="JSON", help="a file of values that fix named variables")
    args = parser.parse_args()

    engine_name = ENGINES.get(os.path.splitext(args.model)[1])
    answer = {"file": args.model, "engine": engine_name}
    if engine_name is None:
        reply(status="error", reason="the file name must end in .smt2 (z3) or .pbtxt (CP-SAT)", **answer)
        return 2
    if args.limit <= 0:
        reply(status="error", reason="the limit must be positive", **answer)
        return 2
    try:
        with open(args.model) as handle:
            text = handle.read()
    except OSError as problem:
        reply(status="error", reason=str(problem), **answer)
        return 2

    budget = None
    try:
        engine = (Z3 if engine_name == "z3" else CpSat)(text, args.seed)
        if args.fix:
            try:
                with open(args.fix) as handle:
                    values = json.load(handle)
            except (OSError, ValueError) as problem:
                raise Failure(f"{args.fix}: {problem}")
            if not isinstance(values, dict) or not all(isinstance(value, (int, bool)) for value in values.values()):
                raise Failure(f"{args.fix}: expected an object of whole numbers")
            engine.fix(values)
        given = {}
        for written in args.assume:
            given.setdefault(parse_literal(written, engine.booleans()), written)
        literals = list(given)

        budget = Budget(engine, args.limit)
        outcome, core = budget.check(literals)
        if outcome == "sat":
            if getattr(engine, "optimal", None) is not None:
                answer["optimal"] = engine.optimal
            reply(status="sat", count=budget.spent, model=engine.values(), **answer)
            return 0
        if args.no_core:
            reply(status="unsat", count=budget.spent, core=list(args.assume), minimal=False, **answer)
            return 0

        # Each deletion check may spend twice the first check, so a sub-order that is slow to
        # decide keeps its literal and the core stays unsat, if not minimal.
        core, minimal = minimal_core(budget, literals, core, cap=2 * budget.spent + CAP_FLOOR)
        reply(status="unsat", count=budget.spent, core=[given[literal] for literal in core], minimal=minimal, **answer)
        return 0
    except RunOut as run_out:
        reply(status="unknown", count=budget.spent, reason=str(run_out), **answer)
        return 3
    except Failure as failure:
        if budget is not None:
            answer["count"] = budget.spent
        reply(status="error", reason=failure.args[0], **answer)
        return 2


if __name__ == "__main__":
    sys.exit(main())
