import importlib.machinery
import importlib.util
import json
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

root = pathlib.Path(__file__).resolve().parents[2]


def load(name, file):
    loader = importlib.machinery.SourceFileLoader(name, str(root / "tools" / file))
    spec = importlib.util.spec_from_loader(name, loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


study = load("ceff_study", "ceff-study")
report = load("ceff_study_report", "ceff-study-report")
ladders = load("ladder_nets", "ladder-nets")

CASES = root / "tests" / "cases" / "nets"
INPUTS = {
    "BUFx4f_ASAP7_75t_R": ["A"], "INVx1_ASAP7_75t_R": ["A"], "MAJx2_ASAP7_75t_R": ["A", "B", "C"],
    "NAND2xp5_ASAP7_75t_R": ["A", "B"], "OAI211xp5_ASAP7_75t_R": ["A1", "A2", "B", "C"],
}

LIBERTY = """\
/* a test library */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.32");
    index_2 ("0.0005, 0.001, 0.002");
  }
  cell (GATE_ASAP7_75t_R) {
    pin (B) { direction : input; }
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "B";
        when : "(!A)";
        cell_rise (grid) { values ("1, 2, 3", \\
          "1, 2, 3"); }
        rise_transition (grid) { index_2 ("0.0004, 0.001, 0.003"); values ("1, 2, 3"); }
        cell_fall (grid) { values ("1, 2, 3"); }
        fall_transition (grid) { index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16"); values ("1, 2, 3"); }
      }
      timing () {
        related_pin : "B";
        cell_rise (grid) { values ("1, 2, 3"); }
        rise_transition (grid) { index_2 ("0.0004, 0.001, 0.003"); values ("1, 2, 3"); }
        cell_fall (grid) { values ("1, 2, 3"); }
        fall_transition (grid) { index_1 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16"); values ("1, 2, 3"); }
      }
      timing () {
        related_pin : "A";
        cell_rise (grid) { values ("1, 2, 3"); }
        rise_transition (grid) { values ("1, 2, 3"); }
        cell_fall (grid) { values ("1, 2, 3"); }
        fall_transition (grid) { values ("1, 2, 3"); }
      }
    }
  }
}
"""

# A to Y has a default group, B to Y two `when` groups alone, and A to Y starts lower and ends lower
WHEN_ONLY_TABLES = """\
        cell_rise (grid) { %s values ("1, 2, 3"); }
        rise_transition (grid) { %s values ("1, 2, 3"); }
        cell_fall (grid) { %s values ("1, 2, 3"); }
        fall_transition (grid) { %s values ("1, 2, 3"); }
"""
WHEN_ONLY_GROUPS = {
    "A": """\
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
""" + WHEN_ONLY_TABLES % (('index_2 ("0.4, 1, 1.5");',) * 4) + """\
      }
""",
    "B": """\
      timing () {
        related_pin : "B";
        when : "A";
        timing_sense : positive_unate;
""" + WHEN_ONLY_TABLES % (("",) * 4) + """\
      }
      timing () {
        related_pin : "B";
        when : "!A";
        timing_sense : negative_unate;
""" + WHEN_ONLY_TABLES % (("",) * 4) + """\
      }
""",
}


def when_only_liberty(order="AB"):
    return """\
library (when_only) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.5, 1, 2");
  }
  cell (XNOR_ASAP7_75t_R) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "(A B) + (!A !B)";
""" + "".join(WHEN_ONLY_GROUPS[pin] for pin in order) + """\
    }
  }
}
"""


class Swap(unittest.TestCase):
    def swap(self, case, flavour, net, instance, cell, inputs):
        return study.swap_verilog((CASES / f"{case}.v").read_text(), flavour, net, instance, cell, inputs, "Y",
                                  INPUTS)

    def test_driver_swapped_receivers_kept_and_side_added(self):
        text = self.swap("lumped_bufx4f", "L", "n1", "u1", "XNOR2xp5_ASAP7_75t_L", ["A", "B"])
        self.assertEqual(text, "module lumped_bufx4f (in, out, side);\n"
                               "  input in;\n"
                               "  input side;\n"
                               "  output out;\n"
                               "  wire n1;\n"
                               "\n"
                               "  XNOR2xp5_ASAP7_75t_L u1 (.A(in), .B(side), .Y(n1));\n"
                               "  INVx1_ASAP7_75t_L u2 (.A(n1), .Y(out));\n"
                               "endmodule\n")

    def test_side_is_not_added_twice_nor_for_a_single_input(self):
        text = self.swap("moderate_majx2_name_map", "SL", "n1", "u1", "AOI22xp5_ASAP7_75t_SL",
                         ["A1", "A2", "B1", "B2"])
        self.assertEqual(text.count("side;"), 1)
        self.assertIn("module moderate_majx2_name_map (in, side, out1, out2);", text)
        self.assertIn("  AOI22xp5_ASAP7_75t_SL u1 (.A1(in), .A2(side), .B1(side), .B2(side), .Y(n1));", text)
        self.assertIn("  OAI211xp5_ASAP7_75t_SL u3 (.A1(n1), .A2(side), .B(side), .C(side), .Y(out2));", text)
        text = self.swap("worked_example", "R", "n1", "u1", "INVx1_ASAP7_75t_R", ["A"])
        self.assertNotIn("side", text)
        self.assertIn("  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));", text)

    def test_second_net_of_a_two_net_case_keeps_the_first_driver(self):
        text = self.swap("moderate_bufx4f_coupling", "R", "n2", "u3", "MAJx2_ASAP7_75t_R", ["A", "B", "C"])
        self.assertIn("  BUFx4f_ASAP7_75t_R u1 (.A(in), .Y(n1));", text)
        self.assertIn("  MAJx2_ASAP7_75t_R u3 (.A(in2), .B(side), .C(side), .Y(n2));", text)
        self.assertIn("  INVx1_ASAP7_75t_R u4 (.A(n2), .Y(out2));", text)
        self.assertIn("module moderate_bufx4f_coupling (in, in2, out, out2, side);", text)

    def test_first_input_is_the_first_in_the_netlist(self):
        netlist = ("module m (x, in, side, out);\n  input x;\n  input in;\n  input side;\n  output out;\n"
                   "  wire n1;\n\n  NAND2xp5_ASAP7_75t_R u1 (.B(in), .A(x), .Y(n1));\n"
                   "  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(out));\nendmodule\n")
        text = study.swap_verilog(netlist, "R", "n1", "u1", "MAJx2_ASAP7_75t_R", ["A", "B", "C"], "Y", INPUTS)
        self.assertIn("  MAJx2_ASAP7_75t_R u1 (.A(in), .B(side), .C(side), .Y(n1));", text)

    def test_netlists_that_cannot_be_swapped_fail(self):
        text = (CASES / "worked_example.v").read_text()
        with self.assertRaisesRegex(study.StudyError, "no instance u9"):
            study.swap_verilog(text, "R", "n1", "u9", "INVx1_ASAP7_75t_R", ["A"], "Y", INPUTS)
        with self.assertRaisesRegex(study.StudyError, "does not drive n2 from pin Y"):
            study.swap_verilog(text, "R", "n2", "u1", "INVx1_ASAP7_75t_R", ["A"], "Y", INPUTS)
        with self.assertRaisesRegex(study.StudyError, "instance u2 is of INVx1_ASAP7_75t_L, not of a R cell"):
            study.swap_verilog(text.replace("INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_L"), "R", "n1", "u1",
                               "INVx1_ASAP7_75t_R", ["A"], "Y", INPUTS)
        with self.assertRaisesRegex(study.StudyError, "declares side as wire"):
            study.swap_verilog(text.replace("wire n1;", "wire n1, side;"), "R", "n1", "u1",
                               "MAJx2_ASAP7_75t_R", ["A", "B", "C"], "Y", INPUTS)
        with self.assertRaisesRegex(study.StudyError, "cannot read the connection"):
            study.swap_verilog(text.replace(".A(in)", "in"), "R", "n1", "u1", "INVx1_ASAP7_75t_R", ["A"], "Y",
                               INPUTS)


class CaseList(unittest.TestCase):
    def test_every_committed_case_is_studied_with_the_distributed_lines(self):
        names = study.case_names(CASES, [])
        self.assertEqual(names, sorted(path.stem for path in CASES.glob("*.spef")))
        for net in ladders.NETS:
            self.assertIn(net["name"], names)
        self.assertIn("worked_example", names)

    def test_named_cases_alone_in_the_order_of_the_folder(self):
        self.assertEqual(study.case_names(CASES, ["worked_example", "strong_invx1_ladder32"]),
                         ["strong_invx1_ladder32", "worked_example"])

    def test_a_case_without_its_netlist_or_an_unknown_name_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "line.spef").write_text("*SPEF\n")
            with self.assertRaisesRegex(study.StudyError, "line.spef has no netlist line.v beside it"):
                study.case_names(folder, [])
            (folder / "line.v").write_text("module line ();\nendmodule\n")
            self.assertEqual(study.case_names(folder, []), ["line"])
            with self.assertRaisesRegex(study.StudyError, "nokit_case is not a case in"):
                study.case_names(folder, ["nokit_case"])


class Liberty(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = pathlib.Path(folder.name) / "small.lib"
        self.path.write_text(LIBERTY)

    def test_pins_arcs_and_units(self):
        library = study.Library(self.path)
        self.assertEqual(library.pins("GATE_ASAP7_75t_R", "input"), ["B", "A"])
        self.assertEqual(library.arcs("GATE_ASAP7_75t_R"), ["B to Y", "A to Y"])
        self.assertEqual(library.side_states("GATE_ASAP7_75t_R"), 1)
        self.assertAlmostEqual(library.slew_span["rise"], 0.6)
        self.assertAlmostEqual(library.slew_span["fall"], 0.8)
        limits = study.load_limits(library, "GATE_ASAP7_75t_R")
        self.assertAlmostEqual(limits["rise"][0], 0.5)
        self.assertAlmostEqual(limits["rise"][1], 2.0)
        self.assertAlmostEqual(limits["fall"][1], 2.0)

    def test_a_slew_off_the_index_fails(self):
        library = study.Library(self.path)
        study.check_slews(library, "GATE_ASAP7_75t_R", [5, 10, 20, 40, 80, 160])
        with self.assertRaisesRegex(study.StudyError, "320 ps is not an index_1 point of the default "
                                                      "fall_transition table of GATE_ASAP7_75t_R"):
            study.check_slews(library, "GATE_ASAP7_75t_R", [5, 10, 320])
        with self.assertRaisesRegex(study.StudyError, "7 ps is not an index_1 point"):
            study.check_slews(library, "GATE_ASAP7_75t_R", [7])

    def test_missing_or_garbled_liberty_fails(self):
        with self.assertRaisesRegex(study.StudyError, "nowhere.lib is missing"):
            study.Library(self.path.parent / "nowhere.lib")
        self.path.write_text(LIBERTY[:LIBERTY.index("cell (GATE")])
        with self.assertRaisesRegex(study.StudyError, "ends early"):
            study.Library(self.path)
        self.path.write_text(LIBERTY.replace('"1ns"', '"1fs"'))
        with self.assertRaisesRegex(study.StudyError, "time_unit '1fs'"):
            study.Library(self.path)
        self.path.write_text(LIBERTY)
        with self.assertRaisesRegex(study.StudyError, "cell NOPE is not in"):
            study.Library(self.path).cell("NOPE")


class WhenOnly(unittest.TestCase):
    CELL = "XNOR_ASAP7_75t_R"

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = pathlib.Path(folder.name) / "when.lib"

    def library(self, text):
        self.path.write_text(text)
        return study.Library(self.path)

    def test_when_only_arc_gives_its_states_and_grid(self):
        library = self.library(when_only_liberty())
        arcs = library.input_arcs(self.CELL)
        self.assertEqual([arc.name for arc in arcs], ["A to Y", "B to Y"])
        self.assertEqual(library.arcs(self.CELL), ["A to Y", "B to Y"])
        single, paired = arcs
        self.assertEqual(paired.states, ["A", "!A"])
        self.assertIsNone(paired.default)
        self.assertEqual(single.states, [""])
        self.assertEqual(library.side_states(self.CELL), 2)
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            self.assertEqual(paired.grids[kind], [[5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], [0.5, 1.0, 2.0]])
            self.assertEqual(single.grids[kind][1], [0.4, 1.0, 1.5])
        study.check_slews(library, self.CELL, study.SLEWS_PS)
        library = self.library(when_only_liberty("BA"))
        with self.assertRaisesRegex(study.StudyError, "7 ps is not an index_1 point of the `when` cell_rise table "
                                                      "of XNOR_ASAP7_75t_R arc B to Y in .*when.lib"):
            study.check_slews(library, self.CELL, [7])

    def test_load_limits_over_every_arc_in_both_orders(self):
        for order in ("AB", "BA"):
            library = self.library(when_only_liberty(order))
            self.assertEqual(library.arcs(self.CELL), [f"{pin} to Y" for pin in order])
            limits = study.load_limits(library, self.CELL)
            self.assertEqual(limits, {"rise": (0.5, 1.5), "fall": (0.5, 1.5)})

    def test_groups_of_one_arc_on_different_grids_fail(self):
        text = when_only_liberty()
        second = text.index('when : "!A"')
        fall = text.index("cell_fall (grid) { ", second) + len("cell_fall (grid) { ")
        for index_2 in ('index_2 ("0.5, 1, 2.00001");', 'index_2 ("0.5, 1");', 'index_2 ("0.5, 1, 2, 4");'):
            library = self.library(text[:fall] + index_2 + text[fall:])
            with self.assertRaisesRegex(study.StudyError, "cell XNOR_ASAP7_75t_R arc B to Y: the cell_fall tables "
                                                          "of its timing groups lie on different grids in "
                                                          ".*when.lib"):
                library.input_arcs(self.CELL)
        # within the index tolerance the grids are one
        library = self.library(text[:fall] + 'index_2 ("0.5, 1, 2.0000000001");' + text[fall:])
        self.assertEqual(library.input_arcs(self.CELL)[1].grids["cell_fall"][1], [0.5, 1.0, 2.0])

    def test_arc_with_neither_group_fails(self):
        library = self.library(when_only_liberty("B"))
        with self.assertRaisesRegex(study.StudyError, "cell XNOR_ASAP7_75t_R arc A to Y has neither a default nor a "
                                                      "`when` timing group in .*when.lib"):
            library.input_arcs(self.CELL)
        library = self.library(when_only_liberty("").replace('function : "(A B) + (!A !B)";', ""))
        with self.assertRaisesRegex(study.StudyError, "cell XNOR_ASAP7_75t_R has no timing group from an input pin"):
            library.arcs(self.CELL)

    def test_group_without_a_table_or_a_second_default_fails(self):
        text = when_only_liberty()
        second = text.index('when : "!A"')
        start = text.index("        fall_transition", second)
        library = self.library(text[:start] + text[text.index("\n", start) + 1:])
        with self.assertRaisesRegex(study.StudyError, "arc B to Y has 0 fall_transition tables in its `when` group "
                                                      "!A in"):
            library.input_arcs(self.CELL)
        library = self.library(when_only_liberty("AAB"))
        with self.assertRaisesRegex(study.StudyError, "arc A to Y has two default timing groups in"):
            library.input_arcs(self.CELL)


class Fit(unittest.TestCase):
    LIMITS = {"rise": (0.36, 23.04), "fall": (0.72, 46.08)}

    def models(self, rise, fall=(1.0, 5.0)):
        return {"rise": {"c1_ff": rise[0], "c2_ff": rise[1]}, "fall": {"c1_ff": fall[0], "c2_ff": fall[1]}}

    def test_just_inside_each_limit_fits(self):
        self.assertIsNone(study.fit_reason("X", self.models((0.36, 22.68)), self.LIMITS))
        self.assertIsNone(study.fit_reason("X", self.models((1.0, 5.0), (0.72, 45.36)), self.LIMITS))
        # C1 below the first index is left to dcalc, which lists a stage whose Ceff lies there
        self.assertIsNone(study.fit_reason("X", self.models((0.3599, 5.0), (0.7199, 5.0)), self.LIMITS))

    def test_just_past_each_limit_does_not_fit(self):
        self.assertEqual(study.fit_reason("X", self.models((0.36, 22.6801)), self.LIMITS),
                         "rise C1 + C2 23.0401 fF lies above the last load index 23.04 fF of X")
        self.assertEqual(study.fit_reason("X", self.models((1.0, 5.0), (1.0, 45.0801)), self.LIMITS),
                         "fall C1 + C2 46.0801 fF lies above the last load index 46.08 fF of X")


def stage(spef, net, cell, arc, edge, slew, **changes):
    record = {"spef": spef, "net": net, "driver": "u1:Y", "driver_cell": cell, "arc": arc, "state": "(B)",
              "edge": edge, "input_slew_ps": slew, "c1_ff": 2.0, "rpi_kohm": 1.5, "c2_ff": 10.0, "ctotal_ff": 12.0,
              "ramp": {"ceff_ff": 6.0, "ceff_share": 0.5, "delay_ps": 30.0, "lumped_delay_ps": 40.0,
                       "driver_slew_ps": 20.0, "steps": 5, "extrapolated": False},
              "current": {"state": "", "index_slews_ps": [slew], "ceff_ff": 7.0, "ceff_share": 0.58,
                          "delay_ps": 31.0, "matched_ceff_ff": 7.1, "matched_delay_ps": 31.2,
                          "lumped_delay_ps": 40.0, "pin_delay_ps": 31.5, "driver_slew_ps": 24.0, "steps": 900,
                          "extrapolated": False, "driver_node_ff": 1.2, "tree_total_ff": 12.0, "nodes": 4,
                          "sinks": [{"sink": "u2:A", "cell": "INVx1_ASAP7_75t_R", "delay_ps": 3.0,
                                     "slew_ps": 30.0}]}}
    record.update(changes)
    return record


def validate_row(spef, net, cell, arc, edge, slew, state, slowest, delay=32.0):
    return {"spef": spef, "net": net, "driver": "u1:Y", "driver_cell": cell, "arc": arc, "state": state,
            "edge": edge, "input_slew_ps": slew, "cell_delay_ps": delay, "driver_slew_ps": 25.0,
            "slowest": slowest, "sinks": [{"pin": "u2:A", "delay_ps": 3.0, "slew_ps": 30.0}]}


class Join(unittest.TestCase):
    CELL = "GATE_ASAP7_75t_R"
    ARCS = {CELL: {"A to Y": ["(!B)", "(B)"]}}
    SLEWS = [5, 10]

    def setUp(self):
        pair = study.Pair("two_nets", "n1", "R", self.CELL, "u1", "two_nets-n1-GATE")
        pair.slew_span = {"rise": 0.8, "fall": 0.8}
        other = study.Pair("two_nets", "n2", "R", self.CELL, "u3", "two_nets-n2-GATE")
        other.slew_span = pair.slew_span
        self.pairs = {"two_nets-n1-GATE.spef": pair, "two_nets-n2-GATE.spef": other}
        self.dcalc = {"stages": []}
        self.validate = {"stages": []}
        for name, net in (("two_nets-n1-GATE", "n1"), ("two_nets-n2-GATE", "n2")):
            spef = f"/build/study/R/{name}.spef"
            # the net that is not the target keeps its own driver in each copy
            for each, cell in ((net, self.CELL), ("n2" if net == "n1" else "n1", "INVx1_ASAP7_75t_R")):
                for edge in ("rise", "fall"):
                    for slew in self.SLEWS:
                        self.dcalc["stages"].append(stage(spef, each, cell, "A to Y", edge, slew))
                        self.validate["stages"].append(validate_row(spef, each, cell, "A to Y", edge, slew,
                                                                    "(!B)", False, 20.0))
                        self.validate["stages"].append(validate_row(spef, each, cell, "A to Y", edge, slew,
                                                                    "(B)", True))

    def join(self):
        return study.join(self.pairs, self.dcalc, self.validate, self.ARCS, self.SLEWS)[0]

    def test_rows_of_the_target_nets_with_the_slowest_state(self):
        rows = self.join()
        self.assertEqual(len(rows), 8)
        self.assertEqual({(row["case"], row["net"], row["driver_cell"]) for row in rows},
                         {("two_nets", "n1", self.CELL), ("two_nets", "n2", self.CELL)})
        first = rows[0]
        self.assertEqual(first["ngspice"], {"cell_delay_ps": 32.0, "driver_slew_ps": 25.0, "state": "(B)"})
        self.assertAlmostEqual(first["tau_ps"], 15.0)
        self.assertEqual(first["lumped_delay_ps"], 40.0)
        self.assertEqual(first["slew_span"], 0.8)

    def test_missing_validate_row_fails(self):
        del self.validate["stages"][3]
        with self.assertRaisesRegex(study.StudyError, "validate gives no row of the slowest state for "
                                                      "two_nets-n1-GATE net n1 GATE_ASAP7_75t_R A to Y rise at 10 ps"):
            self.join()

    def test_validate_row_without_a_stage_fails(self):
        del self.dcalc["stages"][0]
        with self.assertRaisesRegex(study.StudyError, "dcalc gives no stage for two_nets-n1-GATE net n1"):
            self.join()
        self.dcalc["stages"].insert(0, stage("/build/study/R/two_nets-n1-GATE.spef", "n1", self.CELL, "A to Y",
                                             "rise", 5))
        self.validate["stages"].append(validate_row("/x/two_nets-n1-GATE.spef", "n1", self.CELL, "A to Y",
                                                    "rise", 20, "(B)", True))
        with self.assertRaisesRegex(study.StudyError, "validate gives two_nets-n1-GATE net n1 GATE_ASAP7_75t_R "
                                                      "A to Y rise at 20 ps, for which dcalc gives no stage"):
            self.join()

    def test_two_slowest_states_or_a_row_without_its_case_fail(self):
        self.validate["stages"][2]["slowest"] = True
        with self.assertRaisesRegex(study.StudyError, "marks two states"):
            self.join()
        self.validate["stages"][2]["slowest"] = False
        del self.validate["stages"][5]["spef"]
        with self.assertRaisesRegex(study.StudyError, "validate row 5 names no spef"):
            self.join()

    def test_stage_that_dcalc_skips_leaves_the_join(self):
        spef = "/build/study/R/two_nets-n1-GATE.spef"
        self.dcalc["stages"] = [each for each in self.dcalc["stages"]
                                if not (each["spef"] == spef and each["net"] == "n1" and each["edge"] == "rise"
                                        and each["input_slew_ps"] == 5)]
        self.dcalc["skipped"] = [{"spef": spef, "net": "n1", "driver": "u1:Y", "arc": "A to Y", "edge": "rise",
                                  "input_slew_ps": 5.0, "reason": "Ceff 2 fF is outside index_2"}]
        rows, unfit = study.join(self.pairs, self.dcalc, self.validate, self.ARCS, self.SLEWS)
        self.assertEqual(len(rows), 7)
        self.assertEqual(unfit, [{"case": "two_nets", "net": "n1", "flavour": "R", "driver_cell": self.CELL,
                                  "reason": "A to Y rise at 5 ps: Ceff 2 fF is outside index_2"}])
        self.dcalc["stages"].append(stage(spef, "n1", self.CELL, "A to Y", "rise", 5))
        with self.assertRaisesRegex(study.StudyError, "dcalc both gives and skips"):
            self.join()

    def test_stage_in_a_state_the_arc_lacks_fails(self):
        self.assertEqual({row["state"] for row in self.join()}, {"(B)"})
        self.dcalc["stages"][2]["state"] = "(C)"
        with self.assertRaisesRegex(study.StudyError, "dcalc takes the side state \\(C\\) for two_nets-n1-GATE net n1 "
                                                      "GATE_ASAP7_75t_R A to Y fall at 5 ps, which is not a side "
                                                      "state of the arc"):
            self.join()
        self.dcalc["stages"][2]["state"] = ""
        with self.assertRaisesRegex(study.StudyError, "dcalc takes the default group for"):
            self.join()
        del self.dcalc["stages"][2]["state"]
        with self.assertRaisesRegex(study.StudyError, "dcalc names no side state for two_nets-n1-GATE net n1"):
            self.join()

    def test_stage_of_another_driver_on_the_target_fails(self):
        self.dcalc["stages"][0]["driver_cell"] = "BUFx4f_ASAP7_75t_R"
        with self.assertRaisesRegex(study.StudyError, "gives BUFx4f_ASAP7_75t_R as the driver of n1"):
            self.join()


def study_row(cell="BUFx4f_ASAP7_75t_R", case="worked_example", net="n1", edge="rise", slew=20.0, ngspice=100.0,
              ramp=100.0, charge=100.0, matched=100.0, lumped=100.0, tau=10.0, driver_slew=80.0, **changes):
    row = {"case": case, "net": net, "flavour": cell.rsplit("_", 1)[-1], "driver_cell": cell, "arc": "A to Y",
           "edge": edge, "slew_ps": slew, "c1_ff": 4.0, "rpi_kohm": 2.0, "c2_ff": tau / 2, "ctotal_ff": 4.0 + tau / 2,
           "tau_ps": tau, "slew_span": 0.8,
           "ngspice": {"cell_delay_ps": ngspice, "driver_slew_ps": driver_slew, "state": ""},
           "lumped_delay_ps": lumped,
           "ramp": {"ceff_ff": 6.0, "delay_ps": ramp, "driver_slew_ps": driver_slew, "lumped_delay_ps": lumped,
                    "extrapolated": False},
           "current": {"state": "", "ceff_ff": 6.5, "delay_ps": charge, "matched_delay_ps": matched,
                       "driver_slew_ps": driver_slew, "lumped_delay_ps": lumped, "extrapolated": False}}
    row.update(changes)
    return row


def study_document(rows):
    return {
        "facts": {"commit": "abc1234", "command": "tools/ceff-study --jobs 2", "tool": "build/cmake/workingload",
                  "jobs": 2, "validate": "run", "wall_seconds": 3600.4, "slews_ps": [5, 20], "cases": ["worked_example"],
                  "drivers": {"R": ["BUFx4f_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]},
                  "liberty": {"R": ["lib/tt/workingload_R_tt.lib"]}},
        "drivers": {"BUFx4f_ASAP7_75t_R": {"flavour": "R", "liberty": "lib/tt/workingload_R_tt.lib",
                                           "merged_library": True, "arcs": ["A to Y"], "side_states": 0},
                    "INVx1_ASAP7_75t_R": {"flavour": "R", "liberty": "lib/tt/workingload_R_tt.lib",
                                          "merged_library": True, "arcs": ["A to Y"], "side_states": 0}},
        "rows": rows,
        "not_fitting": [{"case": "lumped_bufx4f", "net": "n1", "flavour": "R", "driver_cell": "BUFx4f_ASAP7_75t_R",
                         "reason": "rise C1 0.4276 fF lies below the first load index 2.88 fF of BUFx4f_ASAP7_75t_R"}],
        "cost": {"current_data": {"BUFx4f_ASAP7_75t_R": {"decks": 2, "transients": 44, "cached_transients": 0,
                                                         "cpu_seconds": 60.0}},
                 "flavours": {"R": {"pairs": 1, "dcalc_wall_seconds": 31.0, "current_data": {},
                                    "validate": {"transients": 12, "cached_transients": 0, "cpu_seconds": 9.5},
                                    "validate_wall_seconds": 6.0}}},
    }


def section(lines, title):
    start = lines.index(f"## {title}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("## ")), len(lines))
    return lines[start:end]


def table_row(lines, *first):
    for line in lines:
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:len(first)] == list(first):
            return cells
    raise AssertionError(f"no row starting {first}")


class Figures(unittest.TestCase):
    def test_worst_is_the_largest_magnitude_in_both_orders(self):
        low = (-0.08, "low")
        high = (0.05, "high")
        self.assertEqual(report.worst([low, high]), low)
        self.assertEqual(report.worst([high, low]), low)
        self.assertEqual(report.worst([(0.02, "a"), (0.03, "b")])[1], "b")
        self.assertEqual(report.worst([(0.03, "b"), (0.02, "a")])[1], "b")

    def test_median_of_odd_and_even_counts(self):
        self.assertEqual(report.median([3.0, 1.0, 2.0]), 2.0)
        self.assertEqual(report.median([4.0, 1.0, 3.0, 2.0]), 2.5)
        with self.assertRaises(report.ReportError):
            report.median([])

    def test_miss_bound_just_past_five_percent_both_sides(self):
        self.assertFalse(report.misses(104.99, 100.0))
        self.assertTrue(report.misses(105.01, 100.0))
        self.assertFalse(report.misses(95.01, 100.0))
        self.assertTrue(report.misses(94.99, 100.0))

    def test_miss_bound_just_past_two_ps_both_sides(self):
        self.assertFalse(report.misses(21.99, 20.0))
        self.assertTrue(report.misses(22.01, 20.0))
        self.assertFalse(report.misses(18.01, 20.0))
        self.assertTrue(report.misses(17.99, 20.0))

    def test_class_limits_go_to_the_middle(self):
        self.assertEqual(report.shielding_class(0.2999), "below 0.3")
        self.assertEqual(report.shielding_class(0.3), "0.3 to 1.5")
        self.assertEqual(report.shielding_class(0.3001), "0.3 to 1.5")
        self.assertEqual(report.shielding_class(1.4999), "0.3 to 1.5")
        self.assertEqual(report.shielding_class(1.5), "0.3 to 1.5")
        self.assertEqual(report.shielding_class(1.5001), "above 1.5")

    def test_t50_is_half_the_ramp_of_the_ngspice_slew(self):
        row = study_row(tau=15.0, driver_slew=80.0)
        self.assertAlmostEqual(report.t50(row), 50.0)
        self.assertAlmostEqual(report.shielding(row), 0.3)


class Report(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = pathlib.Path(folder.name)
        self.path = self.root / "study.json"

    def write(self, document):
        self.path.write_text(json.dumps(document))

    def run_report(self, *options):
        return subprocess.run([sys.executable, str(root / "tools" / "ceff-study-report"), str(self.path)]
                              + list(options), capture_output=True, text=True)

    def lines(self, rows, *options):
        self.write(study_document(rows))
        result = self.run_report(*options)
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout.splitlines()

    def test_worst_stage_is_named_in_both_orders(self):
        small = study_row(case="strong_invx1_ohm", ramp=90.0, slew=5.0)
        large = study_row(case="moderate_bufx4f_line", edge="fall", ramp=120.0, slew=20.0)
        for rows in ([small, large], [large, small]):
            row = table_row(section(self.lines(rows), "Cell delay by model"), "ramp")
            self.assertEqual(row[1:], ["2", "15.00 %", "+20.00 %",
                                       "BUFx4f_ASAP7_75t_R, moderate_bufx4f_line n1 A to Y fall at 20 ps", "2"])

    def test_median_of_even_and_odd_counts(self):
        rows = [study_row(charge=value) for value in (101.0, 104.0, 98.0, 110.0)]
        self.assertEqual(table_row(section(self.lines(rows), "Cell delay by model"), "current by charge")[2],
                         "3.00 %")
        self.assertEqual(table_row(section(self.lines(rows[:3]), "Cell delay by model"), "current by charge")[2],
                         "2.00 %")

    def test_misses_counted_at_both_bounds(self):
        rows = [study_row(ramp=105.01), study_row(ramp=104.99), study_row(ramp=94.99), study_row(ramp=95.01),
                study_row(ngspice=20.0, ramp=22.01, lumped=20.0, charge=20.0, matched=20.0),
                study_row(ngspice=20.0, ramp=21.99, lumped=20.0, charge=20.0, matched=20.0),
                study_row(ngspice=20.0, ramp=17.99, lumped=20.0, charge=20.0, matched=20.0),
                study_row(ngspice=20.0, ramp=18.01, lumped=20.0, charge=20.0, matched=20.0)]
        lines = self.lines(rows)
        models = section(lines, "Cell delay by model")
        self.assertEqual(table_row(models, "ramp")[5], "4")
        self.assertEqual(table_row(models, "lumped at C1 + C2")[5], "0")
        self.assertIn("- ramp misses 4 of 8 stages: BUFx4f_ASAP7_75t_R 4 (4 at tau/t50 below 0.3, 0 at tau/t50 "
                      "0.3 to 1.5, 0 at tau/t50 above 1.5).", lines)
        self.assertIn("- current by charge misses no stage.", lines)

    def test_class_limits_with_values_either_side(self):
        # t50 is 50 ps at a driver slew of 80 ps, so tau sets tau/t50
        rows = [study_row(tau=value, ramp=101.0) for value in (14.9995, 15.0, 15.0005, 74.9995, 75.0, 75.0005)]
        lines = self.lines(rows)
        self.assertEqual(table_row(lines, "below 0.3", "ramp")[2], "1")
        self.assertEqual(table_row(lines, "0.3 to 1.5", "ramp")[2], "4")
        self.assertEqual(table_row(lines, "above 1.5", "ramp")[2], "1")
        self.assertIn("A tau/t50 of exactly 0.3 or 1.5 goes to the middle class.", " ".join(lines))

    def test_run_and_cost_are_named(self):
        char = self.root / "char.md"
        char.write_text("| Cell | Decks | CPU s | Wall s |\n|---|---|---|---|\n"
                        "| BUFx4f_ASAP7_75t_R | 4 | 66.7 | 1206.8 |\n| written R | 4 | 66.7 | |\n")
        summary = self.root / "INVx1_ASAP7_75t_R.json"
        summary.write_text(json.dumps({"cell": "INVx1_ASAP7_75t_R", "cpu_seconds": 14.3, "cached_transients": 0}))
        lines = self.lines([study_row()], "--char-report", str(char), "--char-json", str(summary))
        self.assertIn(f"Generated by tools/ceff-study-report from {self.path}. The study ran as "
                      "`tools/ceff-study --jobs 2` at commit abc1234, with the tool build/cmake/workingload and -j 2, and "
                      "took 3600 s wall.",
                      lines)
        cost = section(lines, "Cost")
        self.assertEqual(table_row(cost, "BUFx4f_ASAP7_75t_R"),
                         ["BUFx4f_ASAP7_75t_R", "2", "44", "0", "60.0", "1", "0", "1", "66.7", "1", "0", str(char)])
        self.assertEqual(table_row(cost, "INVx1_ASAP7_75t_R"),
                         ["INVx1_ASAP7_75t_R", "no pair fitted", "", "", "", "", "", "", "14.3", "1", "0",
                          str(summary)])
        self.assertEqual(table_row(cost, "R", "1"), ["R", "1", "31.0", "12", "0", "9.5", "6.0"])
        self.assertIn("| lumped_bufx4f | n1 | R | BUFx4f_ASAP7_75t_R | rise C1 0.4276 fF lies below the first load "
                      "index 2.88 fF of BUFx4f_ASAP7_75t_R |", lines)
        self.assertIn("- No stage has a tau/t50 above 1.5.", lines)

    def test_worst_stages_give_the_pi_model_and_both_ceff(self):
        below = study_row(case="strong_invx1_ohm", ramp=130.0)
        below["current"].update(ceff_ff=0.41, extrapolated=True)
        other = study_row(case="moderate_bufx4f_line", ramp=110.0)
        other["ramp"].update(ceff_ff=2.5, extrapolated=True)
        for rows in ([below, other], [other, below]):
            lines = self.lines(rows)
            start = lines.index("### The 10 worst stages of ramp")
            worst = section(lines, "Where each model misses")
            self.assertIn("Each table of worst stages gives the pi model of the stage before the delay threshold, the "
                          "ramp's Ceff and the tree Ceff of the current model. A Ceff marked \\* lay below the first "
                          "load index, and its delay was read by linear extrapolation from the first two index "
                          "points.", worst)
            self.assertEqual(table_row(lines[start:], "BUFx4f_ASAP7_75t_R"),
                             ["BUFx4f_ASAP7_75t_R", "strong_invx1_ohm", "n1", "A to Y", "rise", "20", "0.200",
                              "4.000", "2.000", "5.000", "6.000", "0.410\\*", "100.000", "130.000", "+30.00 %"])
            self.assertEqual(table_row(lines[start:], "BUFx4f_ASAP7_75t_R", "moderate_bufx4f_line")[10:12],
                             ["2.500\\*", "6.500"])

    def test_left_out_liberty_is_named(self):
        document = study_document([study_row(cell="XNOR2xp5_ASAP7_75t_R")])
        document["facts"]["drivers"]["R"].append("XNOR2xp5_ASAP7_75t_R")
        document["drivers"]["XNOR2xp5_ASAP7_75t_R"] = {"flavour": "R", "liberty": "/runs/XNOR2xp5_ASAP7_75t_R.lib",
                                                       "merged_library": False, "arcs": ["A to Y", "B to Y"],
                                                       "side_states": 4}
        self.write(document)
        text = self.run_report().stdout
        self.assertIn("XNOR2xp5_ASAP7_75t_R is in no merged library, and its tables come from the per-cell file "
                      "/runs/XNOR2xp5_ASAP7_75t_R.lib", text)
        self.assertIn("default slew tables jump where the slowest side state changes", text)
        self.assertNotIn("BUFx4f_ASAP7_75t_R is in no merged library", text)

    def fails(self, pattern, *options):
        result = self.run_report(*options)
        self.assertNotEqual(result.returncode, 0)
        self.assertRegex(result.stderr, pattern)

    def test_missing_or_garbled_study_fails(self):
        self.fails(re.escape(f"study {self.path} is missing"))
        self.path.write_text('{"facts": {"commit": ')
        self.fails(re.escape(f"study {self.path} is not JSON"))

    def test_row_missing_a_key_fails(self):
        for keys in (("tau_ps",), ("ngspice", "cell_delay_ps"), ("current", "matched_delay_ps"),
                     ("current", "ceff_ff"), ("ramp", "ceff_ff"), ("current", "extrapolated"),
                     ("ramp", "extrapolated")):
            row = study_row()
            record = row
            for key in keys[:-1]:
                record = record[key]
            del record[keys[-1]]
            self.write(study_document([study_row(), row]))
            self.fails(re.escape(f"row 1 lacks {'.'.join(keys)}"))

    def test_unusable_rows_or_study_fail(self):
        self.write(study_document([study_row(ngspice=0.0)]))
        self.fails("ngspice cell delay of 0 ps")
        self.write(study_document([study_row(slew_ps="fast")]))
        self.fails("holds slew_ps = \"fast\"")
        row = study_row()
        row["current"]["extrapolated"] = "yes"
        self.write(study_document([row]))
        self.fails("holds current.extrapolated = \"yes\", which is not valid")
        self.write(study_document([]))
        self.fails("holds no stage")
        document = study_document([study_row()])
        document["facts"]["validate"] = "skipped"
        self.write(document)
        self.fails("--skip-validate")

    def test_committed_char_report_gives_every_study_driver(self):
        cpu = report.char_report_cpu(root / "reports" / "char_tt.md")
        for base in ("BUFx4f", "INVx1", "XNOR2xp5", "MAJx2", "AOI22xp5"):
            for flavour in ("R", "L", "SL"):
                self.assertGreater(cpu[f"{base}_ASAP7_75t_{flavour}"][0], 0)

    def test_two_rows_of_one_cell_must_agree(self):
        char = self.root / "char.md"
        char.write_text("| Cell | CPU s |\n|---|---|\n| INVx1_ASAP7_75t_R | 14.3 |\n\n"
                        "| Cell | Earlier CPU s | CPU s |\n|---|---|---|\n| INVx1_ASAP7_75t_R | 9.0 | 14.3 |\n")
        self.assertEqual(report.char_report_cpu(char)["INVx1_ASAP7_75t_R"][0], 14.3)
        char.write_text(char.read_text().replace("| 9.0 | 14.3 |", "| 9.0 | 15.3 |"))
        with self.assertRaisesRegex(report.ReportError, "second row with another CPU time"):
            report.char_report_cpu(char)

    def test_missing_or_garbled_char_files_fail(self):
        self.write(study_document([study_row()]))
        self.fails("char report .* is missing", "--char-report", str(self.root / "nowhere.md"))
        char = self.root / "char.md"
        char.write_text("| Cell | CPU s |\n|---|---|\n| BUFx4f_ASAP7_75t_R | fast |\n")
        self.fails("no CPU time in the row of BUFx4f_ASAP7_75t_R", "--char-report", str(char))
        summary = self.root / "summary.json"
        summary.write_text("{")
        self.fails("is not JSON", "--char-json", str(summary))
        summary.write_text(json.dumps({"cell": "BUFx4f_ASAP7_75t_R", "cpu_seconds": 5.0, "cached_transients": 3}))
        self.fails("took 3 transients from the cache", "--char-json", str(summary))


# a stand-in for workingload: reduce reads the D_NET, driver and sink lines of the SPEF, dcalc gives one
# stage per net, arc A to Y in its default group, edge and slew, and validate two states per stage
FAKE_TOOL = r'''#!/usr/bin/env python3
import json, pathlib, re, sys
arguments = sys.argv[1:]
command = arguments[0]
def option(name):
    return arguments[arguments.index(name) + 1]
def nets(spef):
    found = []
    for block in pathlib.Path(spef).read_text().split("*D_NET")[1:]:
        name = block.split()[0]
        driver = re.search(r"\*I (\S+) O", block).group(1)
        found.append((name, driver))
    return found
def cells(verilog):
    return {match.group(2): match.group(1) for match in
            re.finditer(r"^\s*(\w+_ASAP7_75t_\w+) (\w+) \(", pathlib.Path(verilog).read_text(), re.M)}
model = {"c1_ff": 4.0, "rpi_kohm": 2.0, "c2_ff": 17.0, "ctotal_ff": 21.0}
if command == "reduce":
    document = {"spef": option("--spef"), "nets": [{"net": net, "driver": driver,
                "models": {"rise": model, "fall": model}} for net, driver in nets(option("--spef"))]}
    pathlib.Path(option("--json")).write_text(json.dumps(document))
    sys.exit(0)
folder = pathlib.Path(option("--stages")).parent
stages = []
for line in pathlib.Path(option("--stages")).read_text().splitlines():
    spef, verilog, *slews = line.split()
    instances = cells(folder / verilog)
    for net, driver in nets(folder / spef):
        for edge in ("rise", "fall"):
            for slew in slews:
                stages.append({"spef": str(folder / spef), "net": net, "driver": driver,
                               "driver_cell": instances[driver.split(":")[0]], "arc": "A to Y", "state": "",
                               "edge": edge, "input_slew_ps": float(slew), **model})
if command == "dcalc":
    for record in stages:
        below = record["input_slew_ps"] == 5.0
        record["ramp"] = {"ceff_ff": 6.0, "ceff_share": 0.3, "delay_ps": 25.0, "lumped_delay_ps": 40.0,
                          "driver_slew_ps": 18.0, "steps": 9, "extrapolated": False}
        record["current"] = {"state": "", "index_slews_ps": [record["input_slew_ps"]],
                             "ceff_ff": 0.4 if below else 6.4, "ceff_share": 0.3, "delay_ps": 25.5,
                             "matched_ceff_ff": 6.7, "matched_delay_ps": 25.8, "lumped_delay_ps": 40.0,
                             "pin_delay_ps": 25.8, "driver_slew_ps": 60.0, "steps": 1300, "extrapolated": below,
                             "driver_node_ff": 0.3, "tree_total_ff": 21.0, "nodes": 3,
                             "sinks": [{"sink": "u2:A", "cell": "INVx1_ASAP7_75t_R", "delay_ps": 3.0,
                                        "slew_ps": 61.0}]}
    cell_names = sorted({record["driver_cell"] for record in stages})
    figures = {"decks": 7, "transients": 154, "cached_transients": 0, "cpu_seconds": 200.0}
    document = {"liberty": "", "models": ["current", "ramp"], "current_data": dict(figures, cells={
                cell: figures for cell in cell_names}), "tree_integration": {"cpu_seconds": 1.5,
                "integrations": len(stages), "steps": 400 * len(stages)}, "stages": stages, "skipped": []}
else:
    rows = []
    for record in stages:
        for state, slowest, delay in (("", True, 26.0), ("other", False, 20.0)):
            rows.append({"spef": record["spef"], "net": record["net"], "driver": record["driver"],
                         "driver_cell": record["driver_cell"], "arc": record["arc"], "state": state,
                         "edge": record["edge"], "input_slew_ps": record["input_slew_ps"],
                         "cell_delay_ps": delay, "driver_slew_ps": 58.0, "slowest": slowest, "sinks": []})
    document = {"corner": "tt", "transients": 2 * len(stages), "cached_transients": 0, "cpu_seconds": 12.0,
                "stages": rows, "skipped": []}
pathlib.Path(option("--json")).write_text(json.dumps(document))
'''


class EndToEnd(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = pathlib.Path(folder.name)
        self.tool = self.root / "workingload"
        self.tool.write_text(FAKE_TOOL)
        self.tool.chmod(0o755)

    def run_study(self, *options):
        return subprocess.run([sys.executable, str(root / "tools" / "ceff-study"), "--tool", str(self.tool),
                               "--out", str(self.root / "study"), "--jobs", "1", "--case", "worked_example",
                               "--case", "moderate_bufx4f_coupling", "--driver", "INVx1_ASAP7_75t_R"]
                              + list(options), capture_output=True, text=True)

    def test_study_joins_the_target_nets_and_lists_the_others(self):
        result = self.run_study()
        self.assertEqual(result.returncode, 0, result.stderr)
        document = json.loads((self.root / "study" / "study.json").read_text())
        self.assertEqual(document["facts"]["validate"], "run")
        self.assertEqual(len(document["facts"]["commit"]), 40)
        pairs = {(row["case"], row["net"]) for row in document["rows"]}
        self.assertEqual(pairs, {("worked_example", "n1"), ("moderate_bufx4f_coupling", "n1"),
                                 ("moderate_bufx4f_coupling", "n2")})
        self.assertEqual(len(document["rows"]), 3 * 2 * 7)
        self.assertTrue(all(row["ngspice"]["cell_delay_ps"] == 26.0 for row in document["rows"]))
        # the stand-in's current model lies below the first load index at 5 ps alone
        for row in document["rows"]:
            self.assertEqual(row["current"]["extrapolated"], row["slew_ps"] == 5.0)
            self.assertEqual(row["current"]["ceff_ff"], 0.4 if row["slew_ps"] == 5.0 else 6.4)
            self.assertFalse(row["ramp"]["extrapolated"])
        text = subprocess.run([sys.executable, str(root / "tools" / "ceff-study-report"),
                               str(self.root / "study" / "study.json")], capture_output=True, text=True, check=True).stdout
        self.assertIn("| 4.000 | 2.000 | 17.000 | 6.000 | 0.400\\* |", text)
        # five nets in the three copies, two states each
        self.assertEqual(document["cost"]["flavours"]["R"]["validate"]["transients"], 2 * 5 * 2 * 7)
        stages = (self.root / "study" / "R" / "stages.txt").read_text().splitlines()
        self.assertIn("moderate_bufx4f_coupling-n2-INVx1.spef moderate_bufx4f_coupling-n2-INVx1.v "
                      "5 10 20 40 80 160 320", stages)
        swapped = (self.root / "study" / "R" / "moderate_bufx4f_coupling-n2-INVx1.v").read_text()
        self.assertIn("  BUFx4f_ASAP7_75t_R u1 (.A(in), .Y(n1));", swapped)
        self.assertIn("  INVx1_ASAP7_75t_R u3 (.A(in2), .Y(n2));", swapped)

    def test_skip_validate_keeps_the_dcalc_stages_and_the_report_refuses_them(self):
        result = self.run_study("--skip-validate")
        self.assertEqual(result.returncode, 0, result.stderr)
        path = self.root / "study" / "study.json"
        document = json.loads(path.read_text())
        self.assertEqual(document["facts"]["validate"], "skipped")
        self.assertEqual(len(document["rows"]), 3 * 2 * 7)
        refused = subprocess.run([sys.executable, str(root / "tools" / "ceff-study-report"), str(path)],
                                 capture_output=True, text=True)
        self.assertNotEqual(refused.returncode, 0)
        self.assertIn("--skip-validate", refused.stderr)

    def test_missing_tool_or_case_fails(self):
        self.tool.unlink()
        result = self.run_study()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("is missing; run make tool", result.stderr)
        self.tool.write_text(FAKE_TOOL)
        self.tool.chmod(0o755)
        result = self.run_study("--case", "nokit_case")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("nokit_case is not a case", result.stderr)


if __name__ == "__main__":
    unittest.main()
