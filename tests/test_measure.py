import contextlib
import io
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def run(*arguments):
    output = io.StringIO()
    errors = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = measure.main(list(arguments))
    figures = {}
    for line in output.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures


class Cycles(unittest.TestCase):
    # Three cycles: codes 011, 100 and 111, residuals +2, -5 and +3 mV at the cycle ends.
    def test_known_charge(self):
        status, figures = run("cycles", case("cycles_three.txt"), "--cycles", "3")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["q_left_1_pc"], 20.0, places=3)
        self.assertAlmostEqual(figures["q_left_2_pc"], -50.0, places=3)
        self.assertAlmostEqual(figures["q_left_3_pc"], 30.0, places=3)
        self.assertAlmostEqual(figures["q_left_max_pc"], 50.0, places=3)
        self.assertAlmostEqual(figures["res_max_mv"], 5.0, places=4)
        self.assertAlmostEqual(figures["res_mv"], 3.0, places=4)

    def test_sign_is_stim_side_minus_return(self):
        _, figures = run("cycles", case("cycles_three.txt"), "--cycles", "3")
        self.assertAlmostEqual(figures["res_2_mv"], -5.0, places=4)

    def test_bit_order(self):
        _, figures = run("cycles", case("cycles_three.txt"), "--cycles", "3")
        self.assertEqual([figures[f"code_{n}"] for n in (1, 2, 3)], [3, 4, 7])

    def test_fewer_cycles_reads_the_earlier_end(self):
        _, figures = run("cycles", case("cycles_three.txt"), "--cycles", "2")
        self.assertAlmostEqual(figures["res_mv"], -5.0, places=4)

    def test_table_too_short_fails(self):
        status, figures = run("cycles", case("short.txt"), "--cycles", "3")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_garbled_table_fails(self):
        status, figures = run("cycles", case("garbled.txt"), "--cycles", "1")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_missing_table_fails(self):
        status, _ = run("cycles", case("absent.txt"), "--cycles", "1")
        self.assertEqual(status, 1)


class CyclesAfterProbe(unittest.TestCase):
    # Codes 101 and 40 mV before 60 us; from a train start at 144.25 us codes 111, 011 and 100,
    # residuals -12, +4 and -2 mV.
    def figures(self, *extra):
        status, figures = run("cycles", case("cycles_after_probe.txt"), "--cycles", "3", *extra)
        self.assertEqual(status, 0)
        return figures

    def test_counted_from_the_train_start(self):
        figures = self.figures("--first", "144.25e-6", "--farad", "3.846e-9")
        self.assertEqual([figures[f"code_{n}"] for n in (1, 2, 3)], [7, 3, 4])
        self.assertAlmostEqual(figures["res_1_mv"], -12.0, places=4)
        self.assertAlmostEqual(figures["res_mv"], -2.0, places=4)
        self.assertAlmostEqual(figures["q_left_1_pc"], -46.152, places=3)
        self.assertAlmostEqual(figures["res_max_mv"], 12.0, places=4)

    def test_default_start_reads_the_first_cycle_of_the_table(self):
        figures = self.figures()
        self.assertEqual(figures["code_1"], 5)
        self.assertAlmostEqual(figures["res_1_mv"], 40.0, places=4)

    def test_charge_follows_the_capacitance(self):
        figures = self.figures("--first", "144.25e-6")
        self.assertAlmostEqual(figures["q_left_1_pc"], -120.0, places=3)
        self.assertAlmostEqual(figures["res_max_mv"], 12.0, places=4)

    def test_start_too_late_for_the_table_fails(self):
        status, figures = run("cycles", case("cycles_after_probe.txt"), "--cycles", "3",
                              "--first", "200e-6")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_zero_capacitance_fails(self):
        status, _ = run("cycles", case("cycles_after_probe.txt"), "--cycles", "3",
                        "--first", "144.25e-6", "--farad", "0")
        self.assertEqual(status, 1)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(measure.worst([-5.0, 3.0]), -5.0)
        self.assertEqual(measure.worst([3.0, -5.0]), -5.0)
        self.assertEqual(measure.worst([2.0, -1.0]), 2.0)
        self.assertEqual(measure.worst([-1.0, 2.0]), 2.0)

    def test_empty_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst([])


class Classify(unittest.TestCase):
    def latched(self, name):
        table = measure.load(case(name))
        return measure.latched_code(table, measure.FIRST_CATHODIC + measure.LATCH_READ)

    def test_codes_at_either_rail(self):
        self.assertEqual(self.latched("classify_001.txt"), 1)
        self.assertEqual(self.latched("classify_110.txt"), 6)

    def test_read_before_the_table_starts_fails(self):
        table = measure.load(case("classify_001.txt"))
        with self.assertRaises(measure.MeasureError):
            measure.latched_code(table, -1e-6)


class Idle(unittest.TestCase):
    # 2 uA for 5 us, then a ramp from 2 to 4 uA over 10 us; 100 uA through the window.
    def test_known_averages(self):
        status, figures = run("idle", case("idle_known.txt"), "--idle", "55e-6", "70e-6",
                              "--window", "27.75e-6", "47.25e-6")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["i_idle_ua"], 40.0 / 15.0, places=4)
        self.assertAlmostEqual(figures["i_window_ua"], 100.0, places=4)

    def test_span_outside_fails(self):
        status, _ = run("idle", case("idle_known.txt"), "--idle", "55e-6", "80e-6",
                        "--window", "27.75e-6", "47.25e-6")
        self.assertEqual(status, 1)


class After(unittest.TestCase):
    # STIM dips to -0.6 V at 20 us; 2 mV left with the return side positive at 50 us.
    def test_known_charge_and_dip(self):
        status, figures = run("after", case("after_known.txt"), "--at", "50e-6")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["q_after_pc"], -20.0, places=3)
        self.assertAlmostEqual(figures["stim_min_v"], -0.6, places=6)

    def test_dip_before_the_start_is_left_out(self):
        _, figures = run("after", case("after_known.txt"), "--at", "50e-6", "--since", "25e-6")
        self.assertAlmostEqual(figures["stim_min_v"], -0.35, places=6)

    def test_time_outside_fails(self):
        status, _ = run("after", case("after_known.txt"), "--at", "60e-6")
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
