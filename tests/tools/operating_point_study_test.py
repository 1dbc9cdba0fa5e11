import importlib.machinery
import importlib.util
import pathlib
import unittest

root = pathlib.Path(__file__).resolve().parents[2]
loader = importlib.machinery.SourceFileLoader("study", str(root / "tools" / "operating-point-study"))
spec = importlib.util.spec_from_loader("study", loader)
study = importlib.util.module_from_spec(spec)
loader.exec_module(study)

PLAIN = ("klu", False)
NODESET = ("klu", True)
SPARSE = ("sparse", False)


def liberty(*values):
    rows = ", ".join(f'"{value}"' for value in values)
    return f"cell (X) {{ pin (A) {{ capacitance : 0.5 ; }} cell_rise (t) {{ values ({rows}) ; }} }}"


class Choose(unittest.TestCase):
    def test_saving_just_past_the_limit(self):
        self.assertEqual(study.choose({PLAIN: 100.0, NODESET: 89.0}, {NODESET: 0}), NODESET)
        self.assertEqual(study.choose({PLAIN: 100.0, NODESET: 91.0}, {NODESET: 0}), PLAIN)

    def test_least_time_in_both_orders(self):
        self.assertEqual(study.choose({PLAIN: 100.0, NODESET: 50.0, SPARSE: 60.0}, {NODESET: 0, SPARSE: 0}), NODESET)
        self.assertEqual(study.choose({PLAIN: 100.0, NODESET: 60.0, SPARSE: 50.0}, {NODESET: 0, SPARSE: 0}), SPARSE)

    def test_variant_that_moves_an_entry_is_refused(self):
        self.assertEqual(study.choose({PLAIN: 100.0, NODESET: 50.0}, {NODESET: 0.0011}), PLAIN)
        self.assertEqual(study.choose({PLAIN: 100.0, NODESET: 50.0}, {NODESET: 0.0009}), NODESET)
        self.assertEqual(study.choose({PLAIN: 100.0, NODESET: 50.0}, {}), PLAIN)

    def test_missing_or_garbled_times_fail(self):
        with self.assertRaises(ValueError):
            study.choose({NODESET: 50.0}, {NODESET: 0})
        with self.assertRaises(ValueError):
            study.choose({PLAIN: 100.0, NODESET: 0.0}, {NODESET: 0})
        with self.assertRaises(ValueError):
            study.choose({PLAIN: float("nan"), NODESET: 50.0}, {NODESET: 0})


class LargestChange(unittest.TestCase):
    def test_one_entry_in_both_orders(self):
        self.assertEqual(study.largest_change(liberty(10, 20), liberty(10, 20)), 0)
        self.assertAlmostEqual(study.largest_change(liberty(10, 20), liberty(10, 20.2)), 0.01)
        self.assertAlmostEqual(study.largest_change(liberty(10, 20), liberty(10.1, 20)), 0.01)
        self.assertAlmostEqual(study.largest_change(liberty(10, 20.2), liberty(10, 20)), 0.2 / 20.2)

    def test_pin_capacitance_counts(self):
        other = liberty(10, 20).replace("0.5", "0.6")
        self.assertAlmostEqual(study.largest_change(liberty(10, 20), other), 0.2)

    def test_garbled_or_unlike_files_fail(self):
        with self.assertRaises(ValueError):
            study.largest_change(liberty(10, 20), liberty(10))
        with self.assertRaises(ValueError):
            study.largest_change("cell (X) { }", "cell (X) { }")


class Configured(unittest.TestCase):
    def test_reads_the_cell_entry(self):
        text = '[cell.INVx1]\ngroup = "INVBUF"\nsolver = "sparse"\nnodeset = true\n'
        self.assertEqual(study.configured(text, "INVx1_ASAP7_75t_SL"), ("sparse", True))

    def test_missing_choice_is_none(self):
        # the run then disagrees with cells.toml and fails after it has printed the report
        self.assertIsNone(study.configured('[cell.INVx1]\ngroup = "INVBUF"\n', "INVx1_ASAP7_75t_R"))
        flavoured = ('[cell.FAx1]\ngroup = "SIMPLE"\nsolver = "klu"\nnodeset = true\n'
                     '[cell.FAx1.flavour.R]\nsolver = "sparse"\nnodeset = false\n[cell.FAx1.flavour.L]\nnodeset = false\n')
        self.assertEqual(study.configured(flavoured, "FAx1_ASAP7_75t_R"), ("sparse", False))
        self.assertEqual(study.configured(flavoured, "FAx1_ASAP7_75t_L"), ("klu", False))
        self.assertEqual(study.configured(flavoured, "FAx1_ASAP7_75t_SL"), ("klu", True))
        self.assertIsNone(study.configured('[cell.INVx1]\ngroup = "INVBUF"\nsolver = "klu"\n', "INVx1_ASAP7_75t_R"))
        self.assertIsNone(study.configured('[cell.BUFx4f]\ngroup = "INVBUF"\n', "INVx1_ASAP7_75t_R"))
        with self.assertRaises(ValueError):
            study.configured('[cell.INVx1]\ngroup = "INVBUF"\n', "INVx1")


if __name__ == "__main__":
    unittest.main()
