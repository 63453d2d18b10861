import contextlib
import io
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import flow_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(case):
    output = io.StringIO()
    errors = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = flow_figures.main([os.path.join(CASES, case)])
    figures = {}
    for line in output.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, errors.getvalue()


class Known(unittest.TestCase):
    # Setup 147.863 ns, hold 0.20772 ns, three violations left after routing.
    def test_known_figures(self):
        status, figures, _ = run("flow_known")
        self.assertEqual(status, 0)
        self.assertEqual(figures, {"setup_slack_ns": 147.863, "hold_slack_ns": 0.20772, "route_violations": 3})

    def test_violations_print_as_a_count(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            flow_figures.main([os.path.join(CASES, "flow_known")])
        self.assertIn("route_violations = 3\n", output.getvalue())

    def test_negative_slack_keeps_its_sign(self):
        status, figures, _ = run("flow_negative")
        self.assertEqual(status, 0)
        self.assertEqual(figures["setup_slack_ns"], -1.25)
        self.assertEqual(figures["hold_slack_ns"], -0.031)
        self.assertEqual(figures["route_violations"], 0)


class Broken(unittest.TestCase):
    def assertFails(self, case, message):
        status, figures, errors = run(case)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn(message, errors)

    def test_missing_key_fails(self):
        self.assertFails("flow_missing_key", "no finish__timing__hold__ws")

    def test_garbled_number_fails(self):
        self.assertFails("flow_garbled", "not JSON")

    def test_text_in_place_of_slack_fails(self):
        self.assertFails("flow_text_slack", "finish__timing__setup__ws is not a number")

    def test_missing_route_report_fails(self):
        self.assertFails("flow_no_route", "5_2_route.json: no such report")

    def test_fractional_violations_fail(self):
        self.assertFails("flow_fraction", "not a count")

    def test_missing_folder_fails(self):
        self.assertFails("flow_absent", "6_report.json: no such report")


if __name__ == "__main__":
    unittest.main()
