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


if __name__ == "__main__":
    unittest.main()
