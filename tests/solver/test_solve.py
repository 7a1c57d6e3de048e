import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DRIVER = os.path.join(ROOT, "solver", "solve.py")
CASES = os.path.join(ROOT, "tests", "cases", "solver")
ENGINES = {"smt2": "z3", "pbtxt": "cp-sat"}

sys.path.insert(0, os.path.dirname(DRIVER))
import solve as driver  # noqa: E402


def solve(name, limit=1_000_000, seed=1, assume=(), plain=False, fix=None):
    path = os.path.join(CASES, name)
    command = [sys.executable, DRIVER, path, "--limit", str(limit), "--seed", str(seed)]
    if assume:
        command += ["--assume", *assume]
    if plain:
        command.append("--no-core")
    if fix is not None:
        command += ["--fix", fix]
    run = subprocess.run(command, capture_output=True, text=True)
    lines = run.stdout.strip().splitlines()
    return run.returncode, json.loads(lines[-1]) if lines else None, path


# BOTH ENGINES

class EngineTest(unittest.TestCase):
    def each(self, stem):
        for extension, engine in ENGINES.items():
            with self.subTest(engine=engine):
                yield f"{stem}.{extension}", engine

    def test_sat_gives_every_declared_value(self):
        for name, engine in self.each("sat"):
            code, reply, path = solve(name)
            self.assertEqual((code, reply["status"], reply["engine"], reply["file"]), (0, "sat", engine, path))
            model = reply["model"]
            self.assertEqual(set(model), {"x", "y", "flipped"})
            self.assertIsInstance(model["flipped"], bool)
            self.assertGreaterEqual(model["x"], 3)
            self.assertEqual(model["y"], model["x"] + 2)
            self.assertTrue(not model["flipped"] or model["x"] > 5)
            self.assertIsInstance(reply["count"], int)

    def fixed(self, text):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "fixed.json")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_fixed_values_decide_the_model(self):
        # wide needs x > 5, narrow x < 3 and positive x > 0
        cases = [
            ('{"x": 6, "wide": true, "narrow": false, "positive": true}', "sat"),
            ('{"x": 2, "narrow": 1, "positive": 1}', "sat"),
            ('{"x": 5, "wide": true}', "unsat"),
            ('{"x": 0, "positive": true}', "unsat"),
        ]
        for extension in ENGINES:
            for values, expected in cases:
                code, reply, _ = solve(f"core.{extension}", fix=self.fixed(values), plain=True)
                self.assertEqual((code, reply["status"]), (0, expected), (extension, values))

    def test_garbled_or_unknown_fixed_values_fail(self):
        for extension in ENGINES:
            for values in ('{"z": 1}', '{"x": "four"}', '[4]', '{"x": 4'):
                code, reply, _ = solve(f"core.{extension}", fix=self.fixed(values), plain=True)
                self.assertEqual((code, reply["status"]), (2, "error"), (extension, values))
            code, reply, _ = solve(f"core.{extension}", fix=os.path.join(CASES, "missing.json"), plain=True)
            self.assertEqual((code, reply["status"]), (2, "error"))

    def test_values_are_not_fixed_in_an_optimisation(self):
        code, reply, _ = solve("sat.smt2", fix=self.fixed('{"x": 4}'), plain=True)
        self.assertEqual((code, reply["status"]), (2, "error"))
        self.assertIn("satisfiability model only", reply["reason"])

    def test_unsat_without_assumptions_has_an_empty_core(self):
        for name, _ in self.each("unsat"):
            code, reply, _ = solve(name)
            self.assertEqual((code, reply["status"], reply["core"]), (0, "unsat", []))

    def test_unsat_core_is_minimal(self):
        # wide and narrow conflict, positive follows from wide and conflicts with nothing
        for name, _ in self.each("core"):
            for order in (["positive", "wide", "narrow"], ["narrow", "positive", "wide"]):
                code, reply, _ = solve(name, assume=order)
                self.assertEqual((code, reply["status"]), (0, "unsat"), order)
                self.assertEqual(reply["core"], [literal for literal in order if literal != "positive"])
            for rest in (["positive", "wide"], ["positive", "narrow"]):
                self.assertEqual(solve(name, assume=rest)[1]["status"], "sat", rest)

    def test_core_shrunk_to_its_last_literal_keeps_it(self):
        # low alone conflicts with x >= 0, and the model with nothing assumed is sat
        for name, _ in self.each("single"):
            self.assertEqual(solve(name)[1]["status"], "sat")
            for assume in (["low"], ["spare", "low"], ["low", "spare"]):
                code, reply, _ = solve(name, assume=assume)
                self.assertEqual((code, reply["status"], reply["core"], reply["minimal"]), (0, "unsat", ["low"], True), assume)

    def test_core_names_literals_as_given(self):
        for name, _ in self.each("core"):
            # either minimal core may come back, named as given
            code, reply, _ = solve(name, assume=["wide", "(not   wide)", "narrow"])
            self.assertEqual(code, 0)
            self.assertIn(reply["core"], (["wide", "(not   wide)"], ["wide", "narrow"]))
            code, reply, _ = solve(name, assume=["wide", "(not narrow)"])
            self.assertEqual((code, reply["status"]), (0, "sat"))
            self.assertEqual((reply["model"]["wide"], reply["model"]["narrow"]), (True, False))

    def test_assumption_that_is_no_declared_boolean_fails(self):
        for name, _ in self.each("core"):
            for literal in ("x", "ghost", "(not (not wide))"):
                code, reply, path = solve(name, assume=[literal])
                self.assertEqual((code, reply["status"], reply["file"]), (2, "error", path), literal)
                self.assertIn(literal, reply["reason"])

    def test_tiny_limit_runs_out(self):
        for name, assume in (("sat.smt2", []), ("pigeons.pbtxt", []), ("core.pbtxt", ["positive", "wide", "narrow"])):
            code, reply, path = solve(name, limit=1, assume=assume)
            self.assertEqual((code, reply["status"], reply["file"]), (3, "unknown", path), name)
            self.assertGreaterEqual(reply["count"], 1)

    def test_garbled_model_fails(self):
        for name in ("garbled.smt2", "undeclared.smt2", "garbled.pbtxt", "float_objective.pbtxt"):
            code, reply, path = solve(name)
            self.assertEqual((code, reply["status"], reply["file"]), (2, "error", path), name)
        self.assertIn("integer objective only", solve("float_objective.pbtxt")[1]["reason"])

    def test_integer_objective_gives_the_optimum(self):
        # x on 0 to 10 with a coefficient of -1: the least is at x = 10, not at CP-SAT's first value
        code, reply, path = solve("objective.pbtxt")
        self.assertEqual((code, reply["status"], reply["model"], reply["optimal"]), (0, "sat", {"x": 10}, True))
        self.assertNotIn("optimal", solve("sat.pbtxt")[1])

    def test_ranking_past_its_limit_hands_the_rest_to_the_model_without_it(self):
        with open(os.path.join(CASES, "pigeons.pbtxt")) as handle:
            text = handle.read() + "objective { vars: 0 coeffs: 1 }\n"
        engine = driver.CpSat(text, 1)
        engine.rank_limit = 1
        outcome, used, _ = engine.check([], 100_000_000)
        self.assertEqual((outcome, engine.optimal), ("unsat", False))
        self.assertGreater(used, 1)

        # a sat model past a rank limit of nothing: its values come from the model without the objective
        with open(os.path.join(CASES, "sat.pbtxt")) as handle:
            engine = driver.CpSat(handle.read() + "objective { vars: 0 coeffs: 1 }\n", 1)
        engine.rank_limit = 0
        self.assertEqual((engine.check([], 1_000_000)[0], engine.optimal), ("sat", False))
        self.assertEqual(engine.values(), {"x": 3, "y": 5, "flipped": False})

        # the ranked pigeons with the rank limit as the whole allowance are a run-out
        engine = driver.CpSat(text, 1)
        engine.rank_limit = 1
        self.assertEqual(engine.check([], 1)[0], "unknown")

    def test_missing_model_fails(self):
        for name, engine in self.each("absent"):
            code, reply, _ = solve(name)
            self.assertEqual((code, reply["status"], reply["engine"]), (2, "error", engine))

    def test_unknown_extension_fails(self):
        code, reply, _ = solve("sat.lp")
        self.assertEqual((code, reply["status"], reply["engine"]), (2, "error", None))
        self.assertIn(".pbtxt", reply["reason"])

    def test_same_seed_same_count(self):
        for name, assume in (("sat.smt2", []), ("core.pbtxt", ["positive", "wide", "narrow"])):
            first, second = solve(name, assume=assume)[1], solve(name, assume=assume)[1]
            self.assertEqual(first["count"], second["count"], name)


# Z3

class Z3Test(unittest.TestCase):
    def test_objective_gives_the_optimum(self):
        code, reply, _ = solve("sat.smt2")
        self.assertEqual(reply["model"], {"x": 3, "y": 5, "flipped": False})
        self.assertGreater(reply["count"], 0)

    def test_count_is_the_check_alone(self):
        needed = solve("sat.smt2")[1]["count"]
        code, reply, _ = solve("sat.smt2", limit=needed // 2)
        self.assertEqual((code, reply["status"], reply["count"]), (3, "unknown", needed // 2))
        code, reply, _ = solve("sat.smt2", limit=needed)
        self.assertEqual((code, reply["status"], reply["count"]), (0, "sat", needed))

    def test_core_checks_count_within_the_limit(self):
        assume = ["positive", "wide", "narrow"]
        needed = solve("core.smt2", assume=assume)[1]["count"]
        code, reply, _ = solve("core.smt2", limit=needed, assume=assume)
        self.assertEqual((code, reply["status"], reply["count"], reply["minimal"]), (0, "unsat", needed, True))

        # a limit reached while minimising keeps the decided unsat with a core that is not minimal
        first = solve("core.smt2", assume=assume, plain=True)[1]["count"]
        self.assertLess(first, needed - 1)
        code, reply, _ = solve("core.smt2", limit=needed - 1, assume=assume)
        self.assertEqual((code, reply["status"], reply["count"], reply["minimal"]), (0, "unsat", needed - 1, False))
        self.assertEqual(solve("core.smt2", limit=first // 2, assume=assume)[1]["status"], "unknown")

    def test_plain_answer_names_every_assumption(self):
        assume = ["positive", "wide", "narrow"]
        code, reply, _ = solve("core.smt2", assume=assume, plain=True)
        self.assertEqual((code, reply["status"], reply["core"], reply["minimal"]), (0, "unsat", assume, False))

    def test_undecided_without_run_out_fails(self):
        code, reply, path = solve("undecided.smt2", limit=100_000_000)
        self.assertEqual(code, 2)
        self.assertEqual((reply["status"], reply["file"]), ("error", path))
        self.assertIn("undecided", reply["reason"])


# CORE BY DELETION
# An engine that names every assumption in its core, so the driver alone must make it minimal.

class Wasteful:
    def __init__(self, conflict, cost):
        self.conflict = conflict
        self.cost = cost
        self.checks = 0

    def check(self, literals, allowance):
        self.checks += 1
        if self.cost > allowance:
            return "unknown", allowance, None
        if self.conflict <= set(literals):
            return "unsat", self.cost, list(literals)
        return "sat", self.cost, None


class Careless(Wasteful):
    """Names one literal of the conflict alone, a core that is sat on its own."""

    def check(self, literals, allowance):
        outcome, cost, core = super().check(literals, allowance)
        return outcome, cost, (sorted(self.conflict)[:1] if outcome == "unsat" else None)


LITERALS = ["a", "b", "c", "d", "e"]


class DeletionTest(unittest.TestCase):
    def test_deletion_leaves_a_minimal_core(self):
        engine = Wasteful({"b", "d"}, cost=7)
        budget = driver.Budget(engine, limit=1000)
        self.assertEqual(driver.minimal_core(budget, LITERALS, LITERALS), (["b", "d"], True))
        self.assertEqual(budget.spent, 7 * engine.checks)

    def test_engine_core_that_is_sat_alone_is_not_taken(self):
        engine = Careless({"b", "d"}, cost=7)
        budget = driver.Budget(engine, limit=1000)
        self.assertEqual(driver.minimal_core(budget, LITERALS, ["b"]), (["b", "d"], True))

    def test_engine_core_that_holds_is_the_start(self):
        engine = Wasteful({"b", "d"}, cost=7)
        budget = driver.Budget(engine, limit=1000)
        self.assertEqual(driver.minimal_core(budget, LITERALS, ["b", "c", "d"]), (["b", "d"], True))
        self.assertEqual(engine.checks, 4)

    def test_deletion_check_past_its_cap_keeps_the_literal(self):
        engine = Wasteful({"b", "d"}, cost=7)
        budget = driver.Budget(engine, limit=1000)
        self.assertEqual(driver.minimal_core(budget, LITERALS, LITERALS, cap=6), (LITERALS, True))
        self.assertEqual(driver.minimal_core(budget, LITERALS, LITERALS, cap=7), (["b", "d"], True))

    def test_deletion_at_the_limit_keeps_the_last_core_checked(self):
        # a is dropped (unsat), b is kept (sat), and the third check runs out
        budget = driver.Budget(Wasteful({"b", "d"}, cost=7), limit=20)
        self.assertEqual(driver.minimal_core(budget, LITERALS, LITERALS), (["b", "c", "d", "e"], False))
        self.assertEqual(budget.spent, 20)


if __name__ == "__main__":
    unittest.main()
