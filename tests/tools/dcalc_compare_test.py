import importlib.machinery
import importlib.util
import pathlib
import tempfile
import unittest

root = pathlib.Path(__file__).resolve().parents[2]
loader = importlib.machinery.SourceFileLoader("dcalc", str(root / "tools" / "dcalc-compare"))
spec = importlib.util.spec_from_loader("dcalc", loader)
dcalc = importlib.util.module_from_spec(spec)
loader.exec_module(dcalc)

# sta/dcalc.tcl on tests/cases/nets/worked_example with OpenSTA 3.1.0, tables cut short
WORKED_EXAMPLE = """\
arc u1/A u1/Y
Library: workingload_R_tt
Cell: BUFx4f_ASAP7_75t_R
Arc sense: positive_unate
Arc type: combinational
A ^ -> Y ^
Pi model C2=3.9973 Rpi=2.0877 C1=17.0069, Ceff=8.1515
P = 1.0000 V = 0.7000 T = 25.0000
Table value = 27.3620
Delay = 27.3620

.............................................

A v -> Y v
Pi model C2=3.9972 Rpi=2.0877 C1=17.0062, Ceff=7.4236
P = 1.0000 V = 0.7000 T = 25.0000
Table value = 27.4306
Delay = 27.4306

.............................................
"""

# the same net by the plan's formulas, with INVx1's rise and fall capacitance at the sink
WORKED_EXAMPLE_JSON = {
    "spef": "tests/cases/nets/worked_example.spef",
    "nets": [{
        "net": "n1",
        "driver": "u1:Y",
        "models": {
            "rise": {"c1_ff": 3.99731, "rpi_kohm": 2.08775, "c2_ff": 17.00691, "ctotal_ff": 21.00422},
            "fall": {"c1_ff": 3.99722, "rpi_kohm": 2.08770, "c2_ff": 17.00622, "ctotal_ff": 21.00344},
        },
    }],
}


def one_arc(near, resistance, far, output_edges=("^", "v")):
    text = "arc u1/A u1/Y\n"
    for edge in output_edges:
        text += f"A {edge} -> Y {edge}\nPi model C2={near} Rpi={resistance} C1={far}, Ceff=1.0\n"
    return text


def models(near, resistance, far):
    document = {"nets": [{"net": "n1", "driver": "u1:Y", "models": {
        edge: {"c1_ff": near, "rpi_kohm": resistance, "c2_ff": far, "ctotal_ff": near + far}
        for edge in ("rise", "fall")}}]}
    return dcalc.project_models(document, "test.spef")


class ParseReport(unittest.TestCase):
    def test_values_are_taken_by_position(self):
        report = dcalc.parse_report(WORKED_EXAMPLE)
        self.assertEqual(report[("u1/A", "u1/Y")]["rise"], (3.9973, 2.0877, 17.0069))
        self.assertEqual(report[("u1/A", "u1/Y")]["fall"], (3.9972, 2.0877, 17.0062))

    def test_edge_is_the_output_edge(self):
        text = ("arc u1/A u1/Y\nA ^ -> Y v\nPi model C2=1.0 Rpi=2.0 C1=3.0, Ceff=1.0\n"
                "A v -> Y ^\nPi model C2=1.5 Rpi=2.0 C1=3.0, Ceff=1.0\n")
        report = dcalc.parse_report(text)
        self.assertEqual(report[("u1/A", "u1/Y")]["fall"][0], 1.0)
        self.assertEqual(report[("u1/A", "u1/Y")]["rise"][0], 1.5)

    def test_repeated_groups_must_agree(self):
        same = one_arc(1.0, 2.0, 3.0, ("^", "v", "^", "v"))
        self.assertEqual(dcalc.parse_report(same)[("u1/A", "u1/Y")]["rise"], (1.0, 2.0, 3.0))
        differing = same + "A ^ -> Y ^\nPi model C2=1.0 Rpi=2.0 C1=3.1, Ceff=1.0\n"
        with self.assertRaises(dcalc.CheckError):
            dcalc.parse_report(differing)

    def test_garbled_or_missing_report_fails(self):
        garbled = [
            "",
            "arc u1/A u1/Y\n",
            one_arc(1.0, 2.0, 3.0, ("^",)),
            one_arc("abc", 2.0, 3.0),
            one_arc(1.0, "nan", 3.0),
            WORKED_EXAMPLE.replace("Pi model C2=3.9972 Rpi=2.0877 C1=17.0062, Ceff=7.4236\n", ""),
            WORKED_EXAMPLE.replace("Rpi=2.0877 C1=17.0069", "C1=17.0069"),
            WORKED_EXAMPLE.replace("arc u1/A u1/Y\n", ""),
        ]
        for text in garbled:
            with self.subTest(text=text[:60]):
                with self.assertRaises(dcalc.CheckError):
                    dcalc.parse_report(text)

    def test_warning_or_error_line_fails(self):
        for line in ("Warning: worked_example.spef line 20, pin u9:A not found.",
                     "Error: cannot read file nosuch.spef."):
            with self.subTest(line=line):
                with self.assertRaises(dcalc.CheckError):
                    dcalc.parse_report(line + "\n" + WORKED_EXAMPLE)


class Bound(unittest.TestCase):
    def setUp(self):
        self.bound = dcalc.read_bound(root / "spec" / "accuracy.toml")

    def test_just_inside_and_just_outside_in_both_directions(self):
        step = self.bound / 100
        self.assertTrue(dcalc.agree(17.0 * (1 + 0.99 * step), 17.0, self.bound))
        self.assertFalse(dcalc.agree(17.0 * (1 + 1.01 * step), 17.0, self.bound))
        self.assertTrue(dcalc.agree(17.0 * (1 - 0.99 * step), 17.0, self.bound))
        self.assertFalse(dcalc.agree(17.0 * (1 - 1.01 * step), 17.0, self.bound))

    def test_zeros_agree_and_nothing_else_is_loosened(self):
        self.assertTrue(dcalc.agree(0.0, 0.0, self.bound))
        self.assertTrue(dcalc.agree(5e-7, 0.0, self.bound))
        self.assertFalse(dcalc.agree(1e-5, 0.0, self.bound))
        self.assertFalse(dcalc.agree(0.0, 1e-4, self.bound))
        self.assertTrue(dcalc.agree(0.0428, 0.0428, self.bound))
        self.assertFalse(dcalc.agree(0.0433, 0.0428, self.bound))

    def test_missing_bound_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            path = pathlib.Path(directory) / "accuracy.toml"
            path.write_text("[opensta]\nceff_pct = 5.0\n")
            with self.assertRaises(dcalc.CheckError):
                dcalc.read_bound(path)
            with self.assertRaises(dcalc.CheckError):
                dcalc.read_bound(pathlib.Path(directory) / "absent.toml")


class Compare(unittest.TestCase):
    def setUp(self):
        self.bound = dcalc.read_bound(root / "spec" / "accuracy.toml")
        self.report = dcalc.parse_report(WORKED_EXAMPLE)

    def test_worked_example_passes(self):
        ours = dcalc.project_models(WORKED_EXAMPLE_JSON, "worked_example.spef")
        rows, misses = dcalc.compare("worked_example", ours, self.report, self.bound)
        self.assertEqual(len(rows), 6)
        self.assertEqual(misses, [])

    def test_swapped_capacitances_fail_by_name(self):
        ours = models(17.00691, 2.08775, 3.99731)
        _, misses = dcalc.compare("worked_example", ours, self.report, self.bound)
        self.assertEqual(len(misses), 4)
        self.assertTrue(misses[0].startswith("worked_example rise near:"))
        self.assertTrue(misses[1].startswith("worked_example rise far:"))

    def test_resistance_in_ohms_fails(self):
        _, misses = dcalc.compare("worked_example", models(3.99731, 2087.75, 17.00691), self.report, self.bound)
        self.assertEqual([miss.split(":")[0] for miss in misses],
                         ["worked_example rise resistance", "worked_example fall resistance"])

    def test_zero_resistance_net_is_a_miss(self):
        # OpenSTA puts all of a net without resistance at the far position, while the plan
        # puts it at the driver, so the comparison by position fails such a net.
        report = dcalc.parse_report(one_arc("0.0000", "0.0000", "1.6139"))
        _, misses = dcalc.compare("zero", models(1.6139, 0.0, 0.0), report, self.bound)
        self.assertEqual([miss.split(":")[0] for miss in misses],
                         ["zero rise near", "zero rise far", "zero fall near", "zero fall far"])

    def test_net_without_resistance_compares_the_totals(self):
        report = dcalc.parse_report(one_arc("0.0000", "0.0000", "1.6139"))
        rows, misses = dcalc.compare_nets("zero", models(1.6139, 0.0, 0.0), report, self.bound)
        self.assertEqual(misses, [])
        self.assertEqual([row[3] for row in rows], ["total", "total"])
        step = self.bound / 100
        for factor, agrees in ((1 + 0.99 * step, True), (1 + 1.01 * step, False),
                               (1 - 0.99 * step, True), (1 - 1.01 * step, False)):
            with self.subTest(factor=factor):
                _, misses = dcalc.compare_nets("zero", models(1.6139 * factor, 0.0, 0.0), report, self.bound)
                self.assertEqual(misses == [], agrees)

    def test_net_without_resistance_split_in_two_fails(self):
        report = dcalc.parse_report(one_arc("0.0000", "0.0000", "1.6139"))
        _, misses = dcalc.compare_nets("zero", models(0.8, 0.0, 0.8139), report, self.bound)
        self.assertEqual([miss.split(":")[0] for miss in misses], ["zero rise", "zero fall"])
        self.assertIn("workingload splits", misses[0])
        report = dcalc.parse_report(one_arc("0.5000", "0.0000", "1.1139"))
        _, misses = dcalc.compare_nets("zero", models(1.6139, 0.0, 0.0), report, self.bound)
        self.assertIn("OpenSTA splits", misses[0])

    def test_resistance_on_one_side_compares_by_position(self):
        report = dcalc.parse_report(one_arc("0.0000", "0.0000", "1.6139"))
        rows, misses = dcalc.compare_nets("zero", models(1.6139, 0.01, 0.0), report, self.bound)
        self.assertEqual([row[3] for row in rows], ["near", "resistance", "far"] * 2)
        self.assertEqual(len(misses), 6)

    def test_driver_missing_from_report_fails(self):
        report = dcalc.parse_report(WORKED_EXAMPLE.replace("u1/Y", "u3/Y"))
        with self.assertRaises(dcalc.CheckError):
            dcalc.compare("worked_example", models(3.99731, 2.08775, 17.00691), report, self.bound)

    def test_malformed_json_fails(self):
        for document in ({}, {"nets": []}, {"nets": [{"net": "n1", "driver": "u1:Y", "models": {"rise": {}}}]},
                         {"nets": [{"net": "n1", "driver": "u1Y", "models": {}}]}):
            with self.subTest(document=document):
                with self.assertRaises(dcalc.CheckError):
                    dcalc.project_models(document, "test.spef")


class Netlist(unittest.TestCase):
    NETLIST = ("module case_name (in, side, out);\n  input in;\n  input side;\n  output out;\n  wire n1;\n\n"
               "  NAND2xp5_ASAP7_75t_R u1 (.A(in), .B(side), .Y(n1));\n"
               "  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(out));\nendmodule\n")

    def test_arc_starts_at_the_first_input(self):
        self.assertEqual(dcalc.arc_input(self.NETLIST, "u1", "Y"), "A")
        self.assertEqual(dcalc.top_module(self.NETLIST), "case_name")

    def test_unknown_instance_fails(self):
        with self.assertRaises(dcalc.CheckError):
            dcalc.arc_input(self.NETLIST, "u9", "Y")


if __name__ == "__main__":
    unittest.main()
