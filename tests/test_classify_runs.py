import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import classify_runs  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def run(environment, arguments=()):
    errors = io.StringIO()
    output = io.StringIO()
    with mock.patch.dict(os.environ, environment, clear=False), contextlib.redirect_stderr(errors), \
            contextlib.redirect_stdout(output):
        return classify_runs.main(list(arguments)), output.getvalue(), errors.getvalue()


def fake_ngspice(log_case, table_case="classify_001.txt", own_case="classify_own_3mv.txt", decks=None):
    # Stands in for ngspice: writes the given log and the deck's table, and exits 0.
    def fake(command, cwd, stdout, stderr):
        deck = command[-1]
        with open(case(log_case)) as source:
            stdout.write(source.read())
        name = os.path.basename(deck)[:-len(".sp")]
        if decks is not None:
            with open(deck) as source:
                decks[name] = source.read()
        table = own_case if name == "classify_own" else table_case
        shutil.copy(case(table), os.path.join(cwd, f"{name}.txt"))
        return subprocess.CompletedProcess(command, 0)
    return fake


def deck_parameter(deck, name):
    for line in deck.splitlines():
        if line.startswith(".param "):
            for field in line.split()[1:]:
                key, _, value = field.partition("=")
                if key == name:
                    return float(value)
    raise AssertionError(f"no parameter {name} in the deck")


class CheckLog(unittest.TestCase):
    def test_clean_log_passes(self):
        classify_runs.check_log(case("cosim_clean.log"))

    def test_file_not_opened_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "Unable to open"):
            classify_runs.check_log(case("cosim_unable_to_open.log"))

    def test_output_count_mismatch_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "output counts"):
            classify_runs.check_log(case("cosim_mismatched_outputs.log"))

    def test_input_count_mismatch_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "input counts"):
            classify_runs.check_log(case("cosim_mismatched_inputs.log"))

    def test_error_line_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "unknown subckt"):
            classify_runs.check_log(case("cosim_error.log"))

    def test_missing_log_fails(self):
        with self.assertRaises(OSError):
            classify_runs.check_log(case("absent.log"))


class ClassifyRuns(unittest.TestCase):
    def test_outside_signoff_fails(self):
        status, _, errors = run({"SIGNOFF_DIR": "", "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
        self.assertEqual(status, 1)
        self.assertIn("SIGNOFF_DIR", errors)

    def test_failed_simulation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _, errors = run({"SIGNOFF_DIR": folder,
                                     "SIGNOFF_HEADER": os.path.join(folder, "absent_header.spice"),
                                     "SIGNOFF_NETLIST": os.path.join(folder, "absent_cells.spice")})
        self.assertEqual(status, 1)
        self.assertIn("classify:", errors)

    def run_with_log(self, log_case):
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(classify_runs.subprocess, "run", side_effect=fake_ngspice(log_case)):
            return run({"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "cells.spice"})

    def test_clean_runs_give_the_codes(self):
        status, output, errors = self.run_with_log("cosim_clean.log")
        self.assertEqual(status, 0, errors)
        for name in classify_runs.RESIDUALS:
            self.assertIn(f"code_{name} = 1\n", output)

    def test_logic_that_never_started_fails(self):
        # The latched code still reads from the table, so only the log tells the run apart.
        for log_case in ("cosim_unable_to_open.log", "cosim_mismatched_outputs.log",
                         "cosim_mismatched_inputs.log", "cosim_error.log"):
            with self.subTest(log_case=log_case):
                status, output, errors = self.run_with_log(log_case)
                self.assertEqual(status, 1)
                self.assertIn("classify:", errors)
                self.assertNotIn("code_m65", output)


class PulseCode(unittest.TestCase):
    # The own-residual case table leaves +3 mV at the read; the others read -65 mV.
    def run_code(self, arguments, own_case="classify_own_3mv.txt"):
        decks = {}
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(classify_runs.subprocess, "run",
                                  side_effect=fake_ngspice("cosim_clean.log", own_case=own_case, decks=decks)):
            status, output, errors = run({"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": "header.spice",
                                          "SIGNOFF_NETLIST": "cells.spice"}, arguments)
        return status, output, errors, decks

    def test_presets_take_off_the_pulse_residual(self):
        status, output, errors, decks = self.run_code(["--code", "7"])
        self.assertEqual(status, 0, errors)
        self.assertEqual(deck_parameter(decks["classify_own"], "residual"), 0.0)
        expected = {"m65": -0.068, "m10": -0.013, "p35": 0.032, "p85": 0.082}
        for name, preset in expected.items():
            with self.subTest(name=name):
                self.assertAlmostEqual(deck_parameter(decks[f"classify_{name}"], "residual"), preset, places=9)
                self.assertEqual(deck_parameter(decks[f"classify_{name}"], "code"), 7)
                self.assertIn(f"read_{name}_mv = -65\n", output)
        self.assertIn("own_mv = 3\n", output)

    def test_code_zero_keeps_the_presets(self):
        status, output, errors, decks = self.run_code([])
        self.assertEqual(status, 0, errors)
        self.assertNotIn("classify_own", decks)
        for name, preset in classify_runs.RESIDUALS.items():
            with self.subTest(name=name):
                self.assertEqual(deck_parameter(decks[f"classify_{name}"], "residual"), preset)
                self.assertEqual(deck_parameter(decks[f"classify_{name}"], "code"), 0)
        self.assertNotIn("own_mv", output)
        self.assertNotIn("read_", output)

    def test_low_range_at_code_seven(self):
        status, _, errors, decks = self.run_code(["--code", "7", "--range", "low"])
        self.assertEqual(status, 0, errors)
        self.assertEqual(deck_parameter(decks["classify_p85"], "high_range"), 0)

    def test_garbled_own_table_fails(self):
        status, output, errors, decks = self.run_code(["--code", "7"], own_case="garbled.txt")
        self.assertEqual(status, 1)
        self.assertIn("classify:", errors)
        self.assertEqual(list(decks), ["classify_own"])
        self.assertNotIn("code_", output)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            classify_runs.main(["--code", "8"])


if __name__ == "__main__":
    unittest.main()
