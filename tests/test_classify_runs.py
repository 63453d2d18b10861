import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import classify_runs  # noqa: E402


def run(environment):
    errors = io.StringIO()
    with mock.patch.dict(os.environ, environment, clear=False), contextlib.redirect_stderr(errors):
        return classify_runs.main([]), errors.getvalue()


class ClassifyRuns(unittest.TestCase):
    def test_outside_signoff_fails(self):
        status, errors = run({"SIGNOFF_DIR": "", "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
        self.assertEqual(status, 1)
        self.assertIn("SIGNOFF_DIR", errors)

    def test_failed_simulation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, errors = run({"SIGNOFF_DIR": folder,
                                  "SIGNOFF_HEADER": os.path.join(folder, "absent_header.spice"),
                                  "SIGNOFF_NETLIST": os.path.join(folder, "absent_cells.spice")})
        self.assertEqual(status, 1)
        self.assertIn("classify:", errors)

    def test_hang_in_every_attempt_fails(self):
        hang = subprocess.TimeoutExpired(["ngspice"], classify_runs.RUN_LIMIT_SECONDS)
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(classify_runs.subprocess, "run", side_effect=hang) as runner:
            status, errors = run({"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": "header.spice",
                                  "SIGNOFF_NETLIST": "cells.spice"})
        self.assertEqual(status, 1)
        self.assertEqual(runner.call_count, classify_runs.ATTEMPTS)
        self.assertIn("hung in every attempt", errors)


if __name__ == "__main__":
    unittest.main()
