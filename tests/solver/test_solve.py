import json
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DRIVER = os.path.join(ROOT, "solver", "solve.py")
CASES = os.path.join(ROOT, "tests", "cases", "solver")


def solve(name, limit=1_000_000, seed=1):
    path = os.path.join(CASES, name)
    run = subprocess.run([sys.executable, DRIVER, path, "--rlimit", str(limit), "--seed", str(seed)], capture_output=True, text=True)
    lines = run.stdout.strip().splitlines()
    return run.returncode, json.loads(lines[-1]) if lines else None, path


class DriverTest(unittest.TestCase):
    def test_sat_gives_every_declared_value(self):
        code, reply, _ = solve("sat.smt2")
        self.assertEqual(code, 0)
        self.assertEqual(reply["status"], "sat")
        self.assertEqual(reply["model"], {"x": 3, "y": 5, "flipped": False})
        self.assertGreater(reply["rlimit"], 0)

    def test_unsat(self):
        code, reply, _ = solve("unsat.smt2")
        self.assertEqual((code, reply["status"]), (0, "unsat"))

    def test_limit_of_one_fails_and_names_the_model(self):
        code, reply, path = solve("sat.smt2", limit=1)
        self.assertNotEqual(code, 0)
        self.assertEqual(reply["status"], "unknown")
        self.assertEqual(reply["file"], path)

    def test_count_is_the_check_alone(self):
        needed = solve("sat.smt2")[1]["rlimit"]
        code, reply, _ = solve("sat.smt2", limit=needed // 2)
        self.assertEqual((code, reply["status"], reply["rlimit"]), (3, "unknown", needed // 2))
        code, reply, _ = solve("sat.smt2", limit=needed)
        self.assertEqual((code, reply["status"], reply["rlimit"]), (0, "sat", needed))

    def test_undecided_without_run_out_fails(self):
        code, reply, path = solve("undecided.smt2", limit=100_000_000)
        self.assertEqual(code, 2)
        self.assertEqual((reply["status"], reply["file"]), ("error", path))
        self.assertIn("undecided", reply["reason"])

    def test_garbled_model_fails(self):
        for name in ("garbled.smt2", "undeclared.smt2"):
            code, reply, path = solve(name)
            self.assertNotEqual(code, 0, name)
            self.assertEqual((reply["status"], reply["file"]), ("error", path))

    def test_missing_model_fails(self):
        code, reply, _ = solve("absent.smt2")
        self.assertNotEqual(code, 0)
        self.assertEqual(reply["status"], "error")

    def test_same_seed_same_count(self):
        first, second = solve("sat.smt2")[1], solve("sat.smt2")[1]
        self.assertEqual(first["rlimit"], second["rlimit"])


if __name__ == "__main__":
    unittest.main()
