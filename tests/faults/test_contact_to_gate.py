import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "contact_to_gate.py")


def layout(path, gap, contact=True):
    drawn = db.Layout()
    drawn.dbu = 0.001
    cell = drawn.create_cell("case")
    cell.shapes(drawn.layer(1, 0)).insert(db.Box(0, 0, 1000, 740))
    cell.shapes(drawn.layer(5, 0)).insert(db.Box(500, -180, 630, 920))
    if contact:
        cell.shapes(drawn.layer(6, 0)).insert(db.Box(500 - gap - 160, 290, 500 - gap, 450))
    drawn.write(path)


def check(path, expect):
    return subprocess.run([sys.executable, SCRIPT, path, "--expect", expect], capture_output=True, text=True)


class ContactToGateTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def path(self, name):
        return os.path.join(self.folder, name)

    def test_at_the_rule_is_clean(self):
        layout(self.path("at.gds"), 110)
        self.assertEqual(check(self.path("at.gds"), "clean").returncode, 0)
        self.assertNotEqual(check(self.path("at.gds"), "violation").returncode, 0)

    def test_one_grid_step_short_is_found(self):
        layout(self.path("short.gds"), 105)
        self.assertEqual(check(self.path("short.gds"), "violation").returncode, 0)
        self.assertNotEqual(check(self.path("short.gds"), "clean").returncode, 0)

    def test_touching_is_found(self):
        layout(self.path("touch.gds"), 0)
        self.assertEqual(check(self.path("touch.gds"), "violation").returncode, 0)

    def test_missing_or_empty_input_fails(self):
        self.assertNotEqual(check(self.path("absent.gds"), "clean").returncode, 0)
        layout(self.path("bare.gds"), 110, contact=False)
        self.assertNotEqual(check(self.path("bare.gds"), "clean").returncode, 0)
        with open(self.path("garbled.gds"), "wb") as handle:
            handle.write(b"not a layout")
        self.assertNotEqual(check(self.path("garbled.gds"), "clean").returncode, 0)


if __name__ == "__main__":
    unittest.main()
