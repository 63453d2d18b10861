import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


class ValuesTest(unittest.TestCase):
    def test_known_rows(self):
        rows = datasheet.read_values(case("datasheet_values.csv"))
        self.assertEqual(datasheet.values_of(rows, "fs_low", "ss_cold"), [354.114])
        self.assertEqual(len(datasheet.values_of(rows, "fs_low")), 2)

    def test_three_sigma_from_bounds(self):
        rows = datasheet.read_values(case("datasheet_values.csv"))
        mean, sigma = datasheet.three_sigma(rows, "thr_m75", "tt")
        self.assertAlmostEqual(mean, -2.0)
        self.assertAlmostEqual(sigma, 1.5)

    def test_bounds_in_either_order(self):
        rows = datasheet.read_values(case("datasheet_values.csv"))
        mean, sigma = datasheet.three_sigma(rows, "thr_m75_corners", "ss_cold")
        self.assertAlmostEqual(mean, 2.5)
        self.assertAlmostEqual(sigma, 1.5)

    def test_one_bound_fails(self):
        rows = datasheet.read_values(case("datasheet_values.csv"))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.three_sigma(rows, "thr_m75_corners", "ff_hot")

    def test_absent_row_fails(self):
        rows = datasheet.read_values(case("datasheet_values.csv"))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.values_of(rows, "fs_high")

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(case("no_such_values.csv"))

    def test_garbled_value_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(case("datasheet_garbled.csv"))

    def test_wrong_header_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(case("datasheet_table.md"))


class TableTest(unittest.TestCase):
    def test_known_row(self):
        table = datasheet.read_table(case("datasheet_table.md"))
        self.assertEqual(len(table), 1)
        self.assertEqual(table[0]["Worst"], "363.22")
        self.assertEqual(table[0]["Where"], "ff_hot")

    def test_not_a_table_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_table(case("datasheet_values.csv"))


class ExtractedTest(unittest.TestCase):
    def test_blocks_with_a_layout_in_order(self):
        self.assertEqual(datasheet.extracted_blocks(case("datasheet_cells.toml")), ["bunstim_array", "bunstim_hbridge"])

    def test_no_layout_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.extracted_blocks(case("datasheet_no_layout.toml"))

    def test_garbled_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.extracted_blocks(case("datasheet_garbled.toml"))

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.extracted_blocks(case("no_such.toml"))

    def test_missing_block_run_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.drawn_block(CASES, "bunstim_hbridge")


class ModeTest(unittest.TestCase):
    def sweep_rows(self):
        rows = []
        for corner in datasheet.CORNERS:
            for load, off, on, code in ((0.2, 200, 200, "111"), (2.6, 3, 197, "011")):
                rows.append({"corner": corner, "load": load, "mode": "off", "converged": off, "code": "111"})
                rows.append({"corner": corner, "load": load, "mode": "on", "converged": on, "code": code})
        return rows

    def test_sweep_table_keeps_mode_order(self):
        lines = datasheet.mode_sweep_table(self.sweep_rows()).splitlines()
        self.assertEqual(lines[2], "| 0.2 | 200 / 200 | 200 / 200 | 200 / 200 | 111 |")
        self.assertEqual(lines[3], "| 2.6 | 3 / 197 | 3 / 197 | 3 / 197 | 011 |")

    def test_sweep_table_without_a_mode_fails(self):
        rows = [row for row in self.sweep_rows() if not (row["corner"] == "ff_hot" and row["mode"] == "on")]
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.mode_sweep_table(rows)

    def test_mode_rows_are_those_on_the_probe(self):
        table = [{"Row": "Low-range full scale at code 111", "Limit": "", "Worst": "363.22", "Unit": "uA",
                  "Where": "ff_hot", "Status": "met"},
                 {"Row": "Band latched by the impedance probe at 0.2 times", "Limit": "at least 4, at most 4",
                  "Worst": "4", "Unit": "", "Where": "tt", "Status": "met"}]
        lines = datasheet.mode_rows(table).splitlines()
        self.assertEqual(len(lines), 3)
        self.assertIn("Band latched", lines[2])

    def test_no_mode_rows_fails(self):
        table = [{"Row": "Low-range full scale at code 111", "Limit": "", "Worst": "363.22", "Unit": "uA",
                  "Where": "ff_hot", "Status": "met"}]
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.mode_rows(table)


if __name__ == "__main__":
    unittest.main()
