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


def run(environment):
    errors = io.StringIO()
    output = io.StringIO()
    with mock.patch.dict(os.environ, environment, clear=False), contextlib.redirect_stderr(errors), \
            contextlib.redirect_stdout(output):
        return classify_runs.main([]), output.getvalue(), errors.getvalue()


def fake_ngspice(log_case, table_case="classify_001.txt"):
    # Stands in for ngspice: writes the given log and the deck's table, and exits 0.
    def fake(command, cwd, stdout, stderr):
        deck = command[-1]
        with open(case(log_case)) as source:
            stdout.write(source.read())
        name = os.path.basename(deck)[:-len(".sp")]
        shutil.copy(case(table_case), os.path.join(cwd, f"{name}.txt"))
        return subprocess.CompletedProcess(command, 0)
    return fake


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


if __name__ == "__main__":
    unittest.main()
