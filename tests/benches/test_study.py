#!/usr/bin/env python3
import os
import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import study  # noqa: E402

CASES = ROOT / "tests/cases/benches"
TT = {"process": "tt", "vdd": 1.2, "temp": 25.0}
SS = {"process": "ss", "vdd": 1.08, "temp": 125.0}


class Measures(unittest.TestCase):
    OUTPUT = "Note: some line = with words\nxnor_a_rise         =  5.17e-11 targ=  6.1e-10 trig=  5.5e-10\nslew = 2.0e-11\n"

    def test_reads_each_name(self):
        self.assertEqual(study.measures(self.OUTPUT, ["xnor_a_rise", "slew"]), {"xnor_a_rise": 5.17e-11, "slew": 2e-11})

    def test_missing_name_fails(self):
        with self.assertRaises(study.StudyError):
            study.measures(self.OUTPUT, ["xnor_a_rise", "xnor_b_rise"])

    def test_failed_measure_fails(self):
        with self.assertRaises(study.StudyError):
            study.measures("xnor_a_rise = failed\n", ["xnor_a_rise"])

    def test_garbled_number_fails(self):
        with self.assertRaises(study.StudyError):
            study.measures("xnor_a_rise = 5.1.7e-11\n", ["xnor_a_rise"])

    def test_twice_fails(self):
        with self.assertRaises(study.StudyError):
            study.measures("slew = 1e-11\nslew = 2e-11\n", ["slew"])


class Decks(unittest.TestCase):
    DECK = "* title\n.lib cornerMOSlv.lib mos_tt\n.temp 25\n.param supply=1.2\n.param offset=0\n.tran 5p 6n 0 5p\n.end\n"

    def test_corner_lines_replaced(self):
        text = study.deck_for(self.DECK, SS, {"offset": "1e-11"}, step="1p")
        self.assertIn(".lib cornerMOSlv.lib mos_ss\n", text)
        self.assertIn(".temp 125\n", text)
        self.assertIn(".param supply=1.08\n", text)
        self.assertIn(".param offset=1e-11\n", text)
        self.assertIn(".tran 1p 6n 0 1p\n", text)

    def test_missing_corner_line_fails(self):
        with self.assertRaises(study.StudyError):
            study.deck_for(self.DECK.replace(".temp 25\n", ""), TT)

    def test_two_corner_lines_fail(self):
        with self.assertRaises(study.StudyError):
            study.deck_for(self.DECK + ".temp 27\n", TT)

    def test_unknown_parameter_fails(self):
        with self.assertRaises(study.StudyError):
            study.deck_for(self.DECK, TT, {"missing": "1"})

    def test_step_without_maximum_fails(self):
        with self.assertRaises(study.StudyError):
            study.deck_for(self.DECK.replace(" 0 5p", ""), TT, step="1p")


class Corners(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "limits.toml"
        path.write_text(text)
        return path

    def test_locked_limits(self):
        found = study.corners()
        self.assertEqual(found["tt"], TT)
        self.assertEqual(found["ss"], SS)

    def test_missing_corner_fails(self):
        with self.assertRaises(study.StudyError):
            study.corners(self.write('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'))

    def test_garbled_file_fails(self):
        with self.assertRaises(study.StudyError):
            study.corners(self.write("[[corner]\nname = \n"))

    def test_missing_file_fails(self):
        with self.assertRaises(study.StudyError):
            study.corners(Path("/nonexistent/limits.toml"))

    def test_corner_given_twice_fails(self):
        corner = '[[corner]]\nname = "{}"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
        with self.assertRaises(study.StudyError):
            study.corners(self.write(corner.format("tt") + corner.format("ss") + corner.format("tt")))


class Figures(unittest.TestCase):
    def test_spread_by_hand(self):
        # (120 - 80) / 100
        self.assertAlmostEqual(study.spread({"a": 80, "b": 100, "c": 100, "d": 120}), 40.0)

    def test_spread_either_order(self):
        self.assertAlmostEqual(study.spread({"a": 120, "b": 80}), study.spread({"a": 80, "b": 120}))

    def test_spread_needs_positive_delays(self):
        with self.assertRaises(study.StudyError):
            study.spread({"a": 0.0, "b": 1.0})

    def test_ratio_takes_slower_data_edge(self):
        self.assertAlmostEqual(study.ratios(120, 110, 100, 90)["ratio_rise"], 1.2)
        self.assertAlmostEqual(study.ratios(120, 110, 90, 100)["ratio_rise"], 1.2)
        self.assertAlmostEqual(study.ratios(120, 110, 90, 100)["ratio_fall"], 1.1)

    def test_ratio_needs_positive_delays(self):
        with self.assertRaises(study.StudyError):
            study.ratios(1, 1, -1, 1)

    def test_least_either_order(self):
        self.assertEqual(study.least([3, 1, 2], lambda value: value), 1)
        self.assertEqual(study.least([1, 3, 2], lambda value: -value), 3)

    def test_least_ties_go_to_first(self):
        self.assertEqual(study.least([("a", 1), ("b", 1)], lambda row: row[1]), ("a", 1))

    def test_least_of_nothing_fails(self):
        with self.assertRaises(study.StudyError):
            study.least([], lambda value: value)

    def test_aim_distance_takes_worst(self):
        launch = {"ratio_en_rise": 1.175, "ratio_en_fall": 1.175}
        row = {"tt": {"ratio_rise": 1.175, "ratio_fall": 1.20, **launch}, "ss": {"ratio_rise": 1.10, "ratio_fall": 1.175, **launch}}
        self.assertAlmostEqual(study.aim_distance(row), 0.075)
        row["tt"]["ratio_fall"] = 1.30
        self.assertAlmostEqual(study.aim_distance(row), 0.125)
        row["ss"]["ratio_en_rise"] = 1.00
        self.assertAlmostEqual(study.aim_distance(row), 0.175)

    def test_both_launches_by_hand(self):
        values = {name: 100e-12 for name in study.DELAY_NAMES}
        values.update(request_rise=120e-12, request_fall=110e-12, data_rise=100e-12, data_fall=90e-12,
                      request_en_rise=99e-12, request_en_fall=132e-12, data_en_rise=90e-12, data_en_fall=110e-12,
                      kit_request_rise=200e-12, kit_request_fall=180e-12)
        figures = study.delay_figures(values)
        self.assertAlmostEqual(figures["ratio_rise"], 1.2)
        self.assertAlmostEqual(figures["ratio_en_rise"], 0.9)
        self.assertAlmostEqual(figures["ratio_en_fall"], 1.2)
        self.assertAlmostEqual(figures["kit_ratio_rise"], 2.0)

    def test_load_from_charge(self):
        self.assertAlmostEqual(study.load_farads({"load_charge": 4.3e-15 * 1.2}, 1.2), 4.3e-15)
        with self.assertRaises(study.StudyError):
            study.load_farads({"load_charge": 0.0}, 1.2)
        self.assertIn("C0 Y 0 4.3000e-15", study.capacitor_load(4.3e-15))


class Sensitivity(unittest.TestCase):
    BASE = {"xnor_a_rise": 80, "xnor_b_rise": 85, "xnor_a_fall": 84, "xnor_b_fall": 84}

    def test_own_event_gains_most(self):
        widened = {"xnor_a_rise": 61, "xnor_b_rise": 91, "xnor_a_fall": 85, "xnor_b_fall": 86}
        self.assertTrue(study.sensitivity(self.BASE, widened, "xnor_a_rise"))
        self.assertFalse(study.sensitivity(self.BASE, widened, "xnor_b_rise"))

    def test_other_event_gaining_more_fails_in_either_order(self):
        widened = {"xnor_a_rise": 70, "xnor_b_rise": 85, "xnor_a_fall": 84, "xnor_b_fall": 70}
        self.assertFalse(study.sensitivity(self.BASE, widened, "xnor_a_rise"))
        self.assertTrue(study.sensitivity(self.BASE, widened, "xnor_b_fall"))
        widened.update(xnor_a_rise=66, xnor_b_fall=74)
        self.assertTrue(study.sensitivity(self.BASE, widened, "xnor_a_rise"))
        self.assertFalse(study.sensitivity(self.BASE, widened, "xnor_b_fall"))

    def test_equal_gains_fail(self):
        widened = {"xnor_a_rise": 70, "xnor_b_rise": 85, "xnor_a_fall": 84, "xnor_b_fall": 74}
        self.assertFalse(study.sensitivity(self.BASE, widened, "xnor_a_rise"))

    def test_no_gain_fails(self):
        widened = {"xnor_a_rise": 80, "xnor_b_rise": 90, "xnor_a_fall": 90, "xnor_b_fall": 90}
        self.assertFalse(study.sensitivity(self.BASE, widened, "xnor_a_rise"))


class Limits(unittest.TestCase):
    LIMITS = {"xnor_skew_pct": (None, 15), "ratio_rise": (1.05, 1.35)}

    def test_locked_rows(self):
        found = study.spec_limits()
        self.assertEqual(found["xnor_skew_pct"], (None, 15))
        self.assertEqual(found["ratio_fall"], (1.05, 1.35))

    def test_just_inside(self):
        self.assertEqual(study.misses({"xnor_skew_pct": 15.0, "ratio_rise": 1.05}, self.LIMITS), [])
        self.assertEqual(study.misses({"xnor_skew_pct": 0.0, "ratio_rise": 1.35}, self.LIMITS), [])

    def test_just_past_each_limit(self):
        self.assertEqual(len(study.misses({"xnor_skew_pct": 15.01, "ratio_rise": 1.2}, self.LIMITS)), 1)
        self.assertEqual(len(study.misses({"xnor_skew_pct": 5, "ratio_rise": 1.0499}, self.LIMITS)), 1)
        self.assertEqual(len(study.misses({"xnor_skew_pct": 5, "ratio_rise": 1.3501}, self.LIMITS)), 1)

    def test_missing_figure_fails(self):
        with self.assertRaises(study.StudyError):
            study.misses({"xnor_skew_pct": 1}, self.LIMITS)

    ROWS = ('[[spec]]\nname = "xnor_skew"\nfigure = "mousetrap.xnor_skew_pct"\nmax = 15\n'
            '[[spec]]\nname = "ratio_rise"\nfigure = "mousetrap.ratio_rise"\nmin = 1.05\nmax = 1.35\n'
            '[[spec]]\nname = "ratio_fall"\nfigure = "mousetrap.ratio_fall"\nmin = 1.05\nmax = 1.35\n')

    def limits_of(self, text):
        path = Path(tempfile.mkdtemp()) / "limits.toml"
        path.write_text(text)
        return study.spec_limits(path)

    def test_rows_as_written(self):
        self.assertEqual(self.limits_of(self.ROWS)["ratio_rise"], (1.05, 1.35))

    def test_misspelled_key_fails(self):
        with self.assertRaises(study.StudyError):
            self.limits_of(self.ROWS.replace("max = 15", "maximum = 15"))

    def test_second_row_for_a_figure_fails(self):
        with self.assertRaises(study.StudyError):
            self.limits_of(self.ROWS + '[[spec]]\nname = "again"\nfigure = "mousetrap.ratio_fall"\nmax = 1.3\n')

    def test_row_with_corners_fails(self):
        with self.assertRaises(study.StudyError):
            self.limits_of(self.ROWS.replace('max = 15\n', 'max = 15\ncorners = ["tt"]\n'))

    def test_row_without_limit_fails(self):
        with self.assertRaises(study.StudyError):
            self.limits_of(self.ROWS.replace("max = 15\n", ""))

    def test_missing_row_fails(self):
        with self.assertRaises(study.StudyError):
            self.limits_of(self.ROWS.split("[[spec]]\nname = \"ratio_fall\"")[0])


class FakePool:
    """Answers the hold deck as a latch whose hold is boundary_rise and boundary_fall (s)."""

    def __init__(self, boundary_rise, boundary_fall, vdd=1.2):
        self.boundary_rise, self.boundary_fall, self.vdd, self.runs = boundary_rise, boundary_fall, vdd, 0

    def map(self, jobs):
        answers = []
        for deck, _, names in jobs:
            self.runs += 1
            rise = float(re.search(r"^\.param offset_rise=(\S+)$", deck, re.MULTILINE).group(1))
            fall = float(re.search(r"^\.param offset_fall=(\S+)$", deck, re.MULTILINE).group(1))
            answers.append({"en_fall_1": 1e-9, "en_fall_2": 4e-9, "d_rise": 1e-9 + rise, "d_fall": 4e-9 + fall,
                            "q_peak_rise": 0.0 if rise >= self.boundary_rise else self.vdd,
                            "q_dip_fall": self.vdd if fall >= self.boundary_fall else 0.0})
        return answers


class Hold(unittest.TestCase):
    def search(self, rise, fall):
        pool = FakePool(rise, fall)
        return study.hold_search(pool, TT, study.sized(ROOT / "cells/fl_dlhq_1.spice")), pool.runs

    def test_bisection_brackets_each_edge(self):
        for rise, fall in ((20e-12, -30e-12), (-30e-12, 20e-12)):
            hold, runs = self.search(rise, fall)
            self.assertTrue(rise <= hold["hold_rise"] < rise + 0.6e-12, hold)
            self.assertTrue(fall <= hold["hold_fall"] < fall + 0.6e-12, hold)
            self.assertEqual(runs, 2 + study.HOLD_STEPS)
            self.assertLess(hold["bracket"], 0.6e-12)

    def test_boundary_outside_the_bracket_fails(self):
        with self.assertRaises(study.StudyError):
            self.search(310e-12, 0.0)
        with self.assertRaises(study.StudyError):
            self.search(0.0, -310e-12)

    def test_glitch_limit_each_side(self):
        vdd = 1.2
        self.assertEqual(study.hold_passes({"q_peak_rise": 0.12, "q_dip_fall": 1.08}, vdd), (True, True))
        self.assertEqual(study.hold_passes({"q_peak_rise": 0.1201, "q_dip_fall": 1.0799}, vdd), (False, False))

    def test_slack_takes_least_en_to_q_and_largest_hold(self):
        figures = {"latch_enq_rise": 100e-12, "latch_enq_fall": 80e-12}
        self.assertAlmostEqual(study.hold_slack(figures, {"hold_rise": 10e-12, "hold_fall": 30e-12}), 50e-12)
        figures = {"latch_enq_rise": 80e-12, "latch_enq_fall": 100e-12}
        self.assertAlmostEqual(study.hold_slack(figures, {"hold_rise": 30e-12, "hold_fall": 10e-12}), 50e-12)

    def test_latch_that_does_not_hold_fails(self):
        values = {name: 1e-10 for name in study.LATCH_NAMES}
        values.update(latch_held_low=0.5, latch_held_high=1.2, kit_held_low=0.0, kit_held_high=1.2)
        with self.assertRaises(study.StudyError):
            study.latch_figures(values, 1.2)


class Schematics(unittest.TestCase):
    def test_resized_devices_become_model_calls(self):
        text = study.sized(ROOT / "cells/fl_inv_1.spice", {"MN0": 500})
        self.assertIn("XMN0 Y A VSS VSS sg13_lv_nmos w=500n", text)
        self.assertIn("XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u", text)

    def test_unknown_device_fails(self):
        with self.assertRaises(study.StudyError):
            study.sized(ROOT / "cells/fl_inv_1.spice", {"MN9": 500})

    def test_off_grid_width_fails(self):
        with self.assertRaises(study.StudyError):
            study.sized(ROOT / "cells/fl_inv_1.spice", {"MN0": 502})

    def test_knob_scales_and_snaps_up(self):
        self.assertEqual(study.devices(study.CONTROLLER_KNOBS, {"inverter_a": 370}), {"MN0": 370, "MP0": 555})
        self.assertEqual(study.snap(551), 555)

    def test_widths_in_nm(self):
        self.assertEqual(study.widths(ROOT / "cells/fl_inv_1.spice"), {"MN0": 740, "MP0": 1120})


class Liberty(unittest.TestCase):
    def cell(self):
        path = CASES / "small.lib"
        return study.liberty_cell(path, "xn2")

    def test_grid_point_and_middle(self):
        index_1, index_2, rows = study.liberty_arc(self.cell(), "Y", "A", "!B", "cell_fall")
        self.assertAlmostEqual(study.interpolate(index_1, index_2, rows, 0.01, 0.001), 0.040)
        # halfway on both axes: (0.040 + 0.080 + 0.060 + 0.100) / 4
        self.assertAlmostEqual(study.interpolate(index_1, index_2, rows, 0.055, 0.0055), 0.070)

    def test_beyond_the_table_is_a_straight_line(self):
        index_1, index_2, rows = study.liberty_arc(self.cell(), "Y", "A", "!B", "cell_fall")
        self.assertAlmostEqual(study.interpolate(index_1, index_2, rows, 0.01, 0.019), 0.080)

    def test_capacitance(self):
        self.assertAlmostEqual(study.liberty_capacitance(self.cell(), "A"), 0.002)

    def test_missing_arc_fails(self):
        with self.assertRaises(study.StudyError):
            study.liberty_arc(self.cell(), "Y", "A", "C", "cell_fall")

    def test_missing_cell_fails(self):
        with self.assertRaises(study.StudyError):
            study.liberty_cell(CASES / "small.lib", "nocell")

    def test_garbled_file_fails(self):
        with self.assertRaises(study.StudyError):
            study.liberty_cell(CASES / "garbled.lib", "xn2")

    def test_kit_check_catches_swapped_edges(self):
        values = {"xnor_a_rise": 40e-12, "xnor_b_rise": 60e-12, "xnor_a_fall": 60e-12, "xnor_b_fall": 40e-12,
                  "slew_a_rise": 10e-12, "slew_b_rise": 10e-12, "slew_a_fall": 10e-12, "slew_b_fall": 10e-12}
        rows, ordered = study.kit_controller_check(values, CASES / "small.lib", 0.001, 0.10, cell="xn2")
        self.assertTrue(all(row["agrees"] for row in rows.values()))
        self.assertTrue(ordered)
        values["xnor_a_rise"], values["xnor_b_rise"] = values["xnor_b_rise"], values["xnor_a_rise"]
        rows, ordered = study.kit_controller_check(values, CASES / "small.lib", 0.001, 0.10, cell="xn2")
        self.assertFalse(rows["xnor_a_rise"]["agrees"])
        self.assertFalse(ordered)

    def test_kit_check_catches_factor_of_two(self):
        values = {"xnor_a_rise": 80e-12, "xnor_b_rise": 60e-12, "xnor_a_fall": 60e-12, "xnor_b_fall": 40e-12,
                  "slew_a_rise": 10e-12, "slew_b_rise": 10e-12, "slew_a_fall": 10e-12, "slew_b_fall": 10e-12}
        rows, _ = study.kit_controller_check(values, CASES / "small.lib", 0.001, 0.10, cell="xn2")
        self.assertFalse(rows["xnor_a_rise"]["agrees"])


class Ngspice(unittest.TestCase):
    def run_deck(self, name, names):
        folder = Path(tempfile.mkdtemp())
        study.WORKER["folder"] = folder
        return study.simulate(((CASES / name).read_text(), "", names))

    def with_fake(self, script):
        """Runs rc.sp with a stand-in ngspice on PATH that prints a good value and then misbehaves."""
        folder = Path(tempfile.mkdtemp())
        fake = folder / "ngspice"
        fake.write_text("#!/bin/sh\necho 'delay = 6.931e-10'\n" + script)
        fake.chmod(0o755)
        path = os.environ["PATH"]
        os.environ["PATH"] = f"{folder}:{path}"
        try:
            return self.run_deck("rc.sp", ["delay"])
        finally:
            os.environ["PATH"] = path

    def test_fake_prints_value(self):
        self.assertAlmostEqual(self.with_fake("exit 0\n")["delay"], 6.931e-10)

    def test_nonzero_exit_fails(self):
        with self.assertRaises(study.StudyError):
            self.with_fake("exit 1\n")

    def test_error_line_fails(self):
        with self.assertRaises(study.StudyError):
            self.with_fake("echo 'Error: unknown subckt: x1'\nexit 0\n")

    def test_missing_ngspice_fails(self):
        path = os.environ["PATH"]
        os.environ["PATH"] = tempfile.mkdtemp()
        try:
            with self.assertRaises(study.StudyError):
                self.run_deck("rc.sp", ["delay"])
        finally:
            os.environ["PATH"] = path

    def test_rc_by_hand(self):
        # 1 kOhm into 1 pF: 50% at RC ln 2 = 693 ps
        values = self.run_deck("rc.sp", ["delay"])
        self.assertAlmostEqual(values["delay"], 693.1e-12, delta=2e-12)

    def test_failed_measure_fails(self):
        with self.assertRaises(study.StudyError):
            self.run_deck("rc_never.sp", ["never"])

    def test_missing_measure_fails(self):
        with self.assertRaises(study.StudyError):
            self.run_deck("rc.sp", ["delay", "other"])

    def test_broken_deck_fails(self):
        with self.assertRaises(study.StudyError):
            self.run_deck("broken.sp", ["delay"])


if __name__ == "__main__":
    unittest.main()
