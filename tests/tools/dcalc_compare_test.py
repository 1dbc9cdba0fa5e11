import importlib.machinery
import importlib.util
import json
import math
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


RAMP_LIBERTY = root / "tests" / "cases" / "liberty" / "ramp_made_up.lib"
RAMP_CELL = "RAMP_MADE_UP_X1"
EDGES = ("rise", "fall")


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


def ramp_stage(edge, ceff, net="n1", state="(B)", slew=16.0):
    return {"net": net, "driver": "u1:Y", "driver_cell": RAMP_CELL, "arc": "A to Y", "state": state,
            "edge": edge, "input_slew_ps": slew, "ramp": {"ceff_ff": ceff}}


class RampIteration(unittest.TestCase):
    def setUp(self):
        self.library = dcalc.read_library(RAMP_LIBERTY)
        self.rise = dcalc.read_slew_table(self.library, RAMP_CELL, "A to Y", "(B)", "rise")

    def test_two_steps_by_hand_off_the_grid_in_slew(self):
        # C1 1 fF, Rpi 2 kohm and C2 4 fF give tau = 8 ps, and 16 ps lies 0.3 of the way from 10 to 30 ps.
        # step 1 at 5 fF: slew 0.7 x 28 + 0.3 x 44 = 32.8 ps, t50 = 32.8 / 0.8 / 2 = 20.5 ps,
        # Ceff = 1 + 4 (1 - (8 / 20.5) (1 - exp(-20.5 / 8))) = 3.559394 fF
        # step 2 at 3.559394 fF, 0.639848 of the way from 1 to 5 fF: slew 0.7 x 0.360152 x 12
        # + 0.7 x 0.639848 x 28 + 0.3 x 0.360152 x 20 + 0.3 x 0.639848 x 44 = 26.17321 ps,
        # t50 = 16.35826 ps, Ceff = 1 + 4 (1 - (8 / 16.35826) (1 - exp(-16.35826 / 8))) = 3.296950 fF
        trace = []
        dcalc.ramp_ceff(1.0, 2.0, 4.0, self.rise, 16.0, self.library.slew_span["rise"], trace)
        self.assertEqual(trace[0], 5.0)
        self.assertAlmostEqual(trace[1], 3.559394, places=6)
        self.assertAlmostEqual(trace[2], 3.296950, places=6)

    def test_settles_on_the_first_step_that_moves_less_than_the_tolerance(self):
        trace = []
        ceff = dcalc.ramp_ceff(1.0, 2.0, 4.0, self.rise, 16.0, self.library.slew_span["rise"], trace)
        self.assertEqual(ceff, trace[-1])
        moves = [abs(after - before) / after for before, after in zip(trace, trace[1:])]
        self.assertLess(moves[-1], dcalc.SETTLE_TOLERANCE)
        self.assertTrue(all(move >= dcalc.SETTLE_TOLERANCE for move in moves[:-1]))
        self.assertGreater(len(moves), 2)

    def test_fall_takes_its_own_slew_span(self):
        # thresholds of 20 and 80 % span 0.6: step 1 slew 0.7 x 24 + 0.3 x 40 = 28.8 ps,
        # t50 = 28.8 / 0.6 / 2 = 24 ps, Ceff = 1 + 4 (1 - (8 / 24) (1 - exp(-3))) = 3.733049 fF
        fall = dcalc.read_slew_table(self.library, RAMP_CELL, "A to Y", "(B)", "fall")
        trace = []
        dcalc.ramp_ceff(1.0, 2.0, 4.0, fall, 16.0, self.library.slew_span["fall"], trace)
        self.assertAlmostEqual(self.library.slew_span["fall"], 0.6, places=12)
        self.assertAlmostEqual(trace[1], 3.733049, places=6)

    def test_lumped_net_takes_the_total_without_a_step(self):
        for near, far in ((0.0, 2.5), (2.5, 0.0)):
            with self.subTest(near=near, far=far):
                trace = []
                self.assertEqual(dcalc.ramp_ceff(near, 0.0, far, self.rise, 16.0, 0.8, trace), 2.5)
                self.assertEqual(trace, [2.5])

    def test_unreadable_pi_model_fails(self):
        for model in ((-0.1, 2.0, 4.0), (1.0, math.nan, 4.0), (1.0, 2.0, math.inf), (0.0, 2.0, 0.0)):
            with self.subTest(model=model):
                with self.assertRaises(dcalc.CheckError):
                    dcalc.ramp_ceff(*model, self.rise, 16.0, 0.8)

    def test_lookup_extrapolates_below_the_first_load_and_refuses_outside(self):
        # at 16 ps the table reads 0.7 x 12 + 0.3 x 20 = 14.4 ps at 1 fF and 32.8 ps at 5 fF,
        # so 0.5 fF reads 14.4 - 0.5 x (32.8 - 14.4) / 4 = 12.1 ps
        self.assertAlmostEqual(self.rise.at(16.0, 0.5), 12.1, places=9)
        self.assertAlmostEqual(self.rise.at(16.0, 5.0), 32.8, places=9)
        self.assertAlmostEqual(self.rise.at(30.0, 1.0), 20.0, places=9)
        for slew, load in ((16.0, 5.001), (9.99, 3.0), (30.01, 3.0), (16.0, math.nan)):
            with self.subTest(slew=slew, load=load):
                with self.assertRaises(dcalc.CheckError):
                    self.rise.at(slew, load)

    def test_state_picks_its_own_timing_group(self):
        default = dcalc.read_slew_table(self.library, RAMP_CELL, "A to Y", "", "rise")
        self.assertEqual(default.at(10.0, 1.0), 14.0)
        self.assertEqual(self.rise.at(10.0, 1.0), 12.0)
        for cell, arc, state, edge in ((RAMP_CELL, "A to Y", "(!B)", "rise"), (RAMP_CELL, "B to Y", "", "rise"),
                                       (RAMP_CELL, "A to Z", "", "rise"), (RAMP_CELL, "A", "", "rise"),
                                       (RAMP_CELL, "A to Y", "(B)", "up"), ("NOKIT_X1", "A to Y", "", "rise")):
            with self.subTest(cell=cell, arc=arc, state=state, edge=edge):
                with self.assertRaises(dcalc.CheckError):
                    dcalc.read_slew_table(self.library, cell, arc, state, edge)

    def test_garbled_or_missing_liberty_fails(self):
        for edge in EDGES:
            with self.subTest(edge=edge):
                with self.assertRaises(dcalc.CheckError):
                    dcalc.read_slew_table(self.library, "RAMP_GARBLED_X1", "A to Y", "", edge)
        with tempfile.TemporaryDirectory() as directory:
            with self.assertRaises(dcalc.CheckError):
                dcalc.read_library(pathlib.Path(directory) / "absent.lib")
            cut = pathlib.Path(directory) / "cut.lib"
            cut.write_text(RAMP_LIBERTY.read_text()[:600])
            with self.assertRaises(dcalc.CheckError):
                dcalc.read_library(cut)


class RampCompare(unittest.TestCase):
    def setUp(self):
        self.bound = dcalc.read_bound(root / "spec" / "accuracy.toml")
        self.library = dcalc.read_library(RAMP_LIBERTY)
        self.models = models(1.0, 2.0, 4.0)
        self.report = dcalc.parse_report(one_arc(1.0, 2.0, 4.0))
        self.reference = {edge: self.ramp(1.0, 2.0, 4.0, edge) for edge in EDGES}

    def ramp(self, near, resistance, far, edge):
        table = dcalc.read_slew_table(self.library, RAMP_CELL, "A to Y", "(B)", edge)
        return dcalc.ramp_ceff(near, resistance, far, table, 16.0, self.library.slew_span[edge])

    def compare(self, stages, models=None, report=None):
        document = {"stages": stages, "skipped": []}
        return dcalc.compare_ramp("made_up", models or self.models, report or self.report,
                                  dcalc.ramp_stages(document), self.library, 16.0, self.bound)

    def test_within_the_bound_and_just_past_it_in_both_directions(self):
        step = self.bound / 100
        for factor, agrees in ((1 + 0.99 * step, True), (1 + 1.01 * step, False),
                               (1 - 0.99 * step, True), (1 - 1.01 * step, False)):
            with self.subTest(factor=factor):
                rows, misses = self.compare([ramp_stage("rise", self.reference["rise"] * factor),
                                             ramp_stage("fall", self.reference["fall"])])
                self.assertEqual(len(rows), 2)
                self.assertEqual([miss.split(" ramp Ceff ")[0] for miss in misses], [] if agrees else ["made_up rise"])

    def test_swapped_pi_model_fails_by_name(self):
        swapped = [ramp_stage(edge, self.ramp(4.0, 2.0, 1.0, edge)) for edge in EDGES]
        _, misses = self.compare(swapped)
        self.assertEqual(len(misses), 2)
        self.assertTrue(misses[0].startswith("made_up rise ramp Ceff "))
        self.assertTrue(misses[1].startswith("made_up fall ramp Ceff "))
        self.assertIn(" fF against ", misses[0])

    def test_lumped_net_compares_the_totals(self):
        # OpenSTA puts a net without resistance far and dcalc near, and the ramp takes C1 + C2 of both
        report = dcalc.parse_report(one_arc("0.0000", "0.0000", "2.5000"))
        lumped = models(2.5, 0.0, 0.0)
        rows, misses = self.compare([ramp_stage(edge, 2.5) for edge in EDGES], lumped, report)
        self.assertEqual(misses, [])
        self.assertEqual([row[6] for row in rows], [2.5, 2.5])
        step = self.bound / 100
        for factor, agrees in ((1 + 0.99 * step, True), (1 + 1.01 * step, False),
                               (1 - 0.99 * step, True), (1 - 1.01 * step, False)):
            with self.subTest(factor=factor):
                _, misses = self.compare([ramp_stage(edge, 2.5 * factor) for edge in EDGES], lumped, report)
                self.assertEqual(len(misses), 0 if agrees else 2)

    def test_missing_or_stray_stage_fails(self):
        rise, fall = (ramp_stage(edge, self.reference[edge]) for edge in EDGES)
        for stages in ([rise], [fall], [rise, fall, ramp_stage("rise", 3.0, net="n2")],
                       [rise, ramp_stage("fall", self.reference["fall"], slew=20.0)],
                       [rise, ramp_stage("fall", self.reference["fall"], state="(!B)")],
                       [rise, fall, ramp_stage("rise", self.reference["rise"], state="")],
                       [rise, fall, dict(ramp_stage("rise", self.reference["rise"]), arc="B to Y")]):
            with self.subTest(stages=stages):
                with self.assertRaises(dcalc.CheckError):
                    self.compare(stages)
        with self.assertRaises(dcalc.CheckError):
            self.compare([rise, fall], report=dcalc.parse_report(one_arc(1.0, 2.0, 4.0).replace("u1/Y", "u3/Y")))

    def test_two_driver_cells_of_one_net_fail(self):
        stages = [ramp_stage("rise", self.reference["rise"]),
                  dict(ramp_stage("fall", self.reference["fall"]), driver_cell="RAMP_GARBLED_X1")]
        with self.assertRaisesRegex(dcalc.CheckError, "2 driver cells"):
            self.compare(stages)

    def test_missing_or_garbled_json_fails(self):
        good = ramp_stage("rise", 3.0)
        garbled = [[], {}, {"stages": []}, {"stages": good},
                   {"stages": [good], "skipped": [{"net": "n1", "reason": "unfit"}]}]
        for key, value in (("ramp", None), ("ramp", {}), ("ramp", {"ceff_ff": "3.0"}), ("ramp", {"ceff_ff": math.nan}),
                           ("ramp", {"ceff_ff": True}), ("edge", "up"), ("state", None), ("input_slew_ps", None)):
            garbled.append({"stages": [dict(good, **{key: value})]})
        garbled.append({"stages": [{k: v for k, v in good.items() if k != "net"}]})
        for document in garbled:
            with self.subTest(document=document):
                with self.assertRaises(dcalc.CheckError):
                    dcalc.ramp_stages(document)
        self.assertEqual(len(dcalc.ramp_stages({"stages": [good], "skipped": []})), 1)


class RampRun(unittest.TestCase):
    """run_ramp with a stand-in for workingload that writes the given JSON text"""

    def run_with(self, text, status=0):
        with tempfile.TemporaryDirectory() as directory:
            folder = pathlib.Path(directory)
            tool = folder / "workingload"
            arguments = folder / "arguments"
            script = f'#!/bin/sh\necho "$@" > {arguments}\n'
            if text is not None:
                (folder / "document").write_text(text)
                script += (f'while [ $# -gt 0 ]; do [ "$1" = --json ] && cp {folder / "document"} "$2"; shift; done\n')
            tool.write_text(script + f"exit {status}\n")
            tool.chmod(0o755)
            saved = dcalc.TOOL, dcalc.WORK
            dcalc.TOOL, dcalc.WORK = tool, folder / "work"
            try:
                (folder / "work").mkdir()
                return dcalc.run_ramp("made_up", pathlib.Path("made_up.spef"), pathlib.Path("made_up.v"),
                                      RAMP_LIBERTY, 16.0), arguments.read_text().split()
            finally:
                dcalc.TOOL, dcalc.WORK = saved

    def test_stages_come_from_dcalc_with_whole_swing_receivers(self):
        stages, arguments = self.run_with(json.dumps({"stages": [ramp_stage("rise", 3.0)], "skipped": []}))
        self.assertEqual([(stage.edge, stage.ceff) for stage in stages], [("rise", 3.0)])
        self.assertEqual(arguments[:1], ["dcalc"])
        self.assertIn("--whole-swing-receivers", arguments)
        self.assertEqual(arguments[arguments.index("--model") + 1], "ramp")
        self.assertEqual(float(arguments[arguments.index("--slew") + 1]), 16.0)

    def test_failed_ramp_keeps_the_pi_model_rows(self):
        with tempfile.TemporaryDirectory() as directory:
            folder = pathlib.Path(directory)
            (folder / "reduce.json").write_text(json.dumps(WORKED_EXAMPLE_JSON))
            (folder / "report").write_text(WORKED_EXAMPLE)
            tool = folder / "workingload"
            tool.write_text('#!/bin/sh\n[ "$1" = dcalc ] && { echo "net n1: made up" >&2; exit 1; }\n'
                            f'while [ $# -gt 0 ]; do [ "$1" = --json ] && cp {folder / "reduce.json"} "$2"; shift; done\n')
            sta = folder / "sta"
            sta.write_text(f"#!/bin/sh\ncat {folder / 'report'}\n")
            for script in (tool, sta):
                script.chmod(0o755)
            saved = dcalc.TOOL, dcalc.WORK
            dcalc.TOOL, dcalc.WORK = tool, folder / "work"
            try:
                rows, ramp_rows, misses = dcalc.run_case(
                    "worked_example", root / "tests" / "cases" / "nets" / "worked_example.spef", RAMP_LIBERTY,
                    dcalc.read_library(RAMP_LIBERTY), 20.0, 1.0, str(sta))
            finally:
                dcalc.TOOL, dcalc.WORK = saved
        self.assertEqual(len(rows), 6)
        self.assertEqual(ramp_rows, [])
        self.assertEqual(misses, ["worked_example: workingload dcalc exited 1: net n1: made up"])

    def test_missing_garbled_or_failed_run_fails(self):
        good = json.dumps({"stages": [ramp_stage("rise", 3.0)], "skipped": []})
        for text, status in ((None, 0), ('{"stages": [', 0), ("", 0), (good, 1)):
            with self.subTest(text=text, status=status):
                with self.assertRaises(dcalc.CheckError):
                    self.run_with(text, status)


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
