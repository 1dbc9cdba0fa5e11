import argparse
import importlib.machinery
import importlib.util
import json
import pathlib
import subprocess
import sys
import tempfile
import unittest

root = pathlib.Path(__file__).resolve().parents[2]
tool = root / "tools" / "held-out-gate"
loader = importlib.machinery.SourceFileLoader("held_out_gate", str(tool))
spec = importlib.util.spec_from_loader("held_out_gate", loader)
gate = importlib.util.module_from_spec(spec)
loader.exec_module(gate)

SLEWS = [6.67, 13.33]
LIMITS = {"cell_delay_pct": 5.0, "cell_delay_ps": 2.0, "sink_slew_pct": 10.0, "slews_ps": SLEWS,
          "index_clearance": 0.1}

ACCURACY = """[held_out]
cell_delay_pct = 5.0
cell_delay_ps = 2.0
slews_ps = [6.67, 13.33]
index_clearance = 0.10
sink_slew_pct = 10.0
"""

CASES = """# Held-out RC nets

## Cases

| Case | Driver | Class |
|---|---|---|
| `moderate_inv` | INVx1 R | moderate |
| `strong_inv` | INVx1 R | strong |
| `moderate_nand` | NAND2xp5 L | moderate |
| `strong_pair`, net `n1` | NAND2xp5 L | strong |
| `strong_pair`, net `n2` | INVx1 R | lumped |

## Estimated t50
"""


def table(kind, index):
    return (f"        {kind} (delay_template) {{\n"
            f"          index_1 (\"{index}\");\n"
            "          index_2 (\"1, 2\");\n"
            "          values (\"1, 2\", \"3, 4\", \"5, 6\");\n"
            "        }\n")


def timing(index, related, when=None):
    condition = f'        when : "{when}";\n' if when else ""
    tables = "".join(table(kind, index) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
    return f'      timing () {{\n        related_pin : "{related}";\n{condition}{tables}      }}\n'


def liberty(name, cells, index="5, 10, 20"):
    text = f'library ({name}) {{\n  time_unit : "1ps";\n'
    for cell, inputs, groups in cells:
        text += f"  cell ({cell}) {{\n"
        for pin in inputs:
            text += f"    pin ({pin}) {{\n      direction : input;\n    }}\n"
        text += "    pin (Y) {\n      direction : output;\n"
        text += "".join(timing(index, *group) for group in groups) + "    }\n  }\n"
    return text + "}\n"


INVERTER = ("INVx1_ASAP7_75t_R", ["A"], [("A",)])
NAND = ("NAND2xp5_ASAP7_75t_L", ["A", "B"], [("A", "(B)"), ("B", "(A)")])


class Run:
    """dcalc and validate JSON of one run, with each validate row's slowest flag set as validate sets it"""

    def __init__(self):
        self.stages = []
        self.skipped = []
        self.rows = []

    def stage(self, case, net, cell, arc, edge, slew, model, references, driver="u1:Y", sinks=None,
              extrapolated=False):
        """references: (state label, ngspice delay) in validate's row order; sinks: (pin, model slew,
        ngspice slew in the slowest state), either slew None where that side lacks the sink. The other
        states' rows give each sink half the slowest state's slew."""
        sinks = [("u2:A", 20.0, 20.0)] if sinks is None else sinks
        common = {"spef": f"tests/cases/held_out/{case}.spef", "net": net, "driver": driver, "arc": arc,
                  "edge": edge, "input_slew_ps": slew}
        current = {"delay_ps": model, "extrapolated": extrapolated,
                   "sinks": [{"sink": pin, "cell": "INVx1_ASAP7_75t_R", "delay_ps": 4.0, "slew_ps": ours}
                             for pin, ours, _ in sinks if ours is not None]}
        self.stages.append(dict(common, driver_cell=cell, state="", current=current))
        largest = max(range(len(references)), key=lambda k: (references[k][1], -k))
        for k, (label, delay) in enumerate(references):
            share = 1.0 if k == largest else 0.5
            measured = [{"pin": pin, "delay_ps": 4.0, "slew_ps": theirs * share}
                        for pin, _, theirs in sinks if theirs is not None]
            self.rows.append(dict(common, driver_cell=cell, state=label, cell_delay_ps=delay,
                                  slowest=k == largest, sinks=measured))

    def arc(self, case, net, cell, arc, errors, states=("",)):
        """both edges at every slew, with the model off ngspice's 100 ps by each slew's share"""
        for edge in gate.EDGES:
            for slew, error in zip(SLEWS, errors):
                self.stage(case, net, cell, arc, edge, slew, 100.0 * (1 + error),
                           [(state, 100.0 - k) for k, state in enumerate(states)])

    def passing_fall(self):
        """a fall stage equal to ngspice for each rise stage"""
        for stage in [stage for stage in self.stages if stage["edge"] == "rise"]:
            case = pathlib.PurePath(stage["spef"]).stem
            self.stage(case, stage["net"], stage["driver_cell"], stage["arc"], "fall", stage["input_slew_ps"], 100.0,
                       [("", 100.0)], driver=stage["driver"])
        return self

    def sinks(self, model="current"):
        joined, _ = gate.join([("d.json", self.dcalc())], [("v.json", self.validate())], SLEWS, model)
        sinks, failures = gate.join_sinks(joined)
        return gate.judge_sinks(sinks, LIMITS), failures

    def dcalc(self):
        return {"models": ["current"], "stages": self.stages, "skipped": self.skipped}

    def validate(self):
        return {"corner": "tt", "stages": self.rows, "skipped": []}

    def verdicts(self, model="current"):
        joined, _ = gate.join([("d.json", self.dcalc())], [("v.json", self.validate())], SLEWS, model)
        return gate.judge(joined, LIMITS)


KEY = "stage:moderate_inv/n1/INVx1_ASAP7_75t_R/A_to_Y/rise"


def single(model, ngspice, other=50.0):
    run = Run()
    run.stage("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", "rise", SLEWS[0], model, [("", ngspice)])
    run.stage("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", "rise", SLEWS[1], other, [("", other)])
    return run.passing_fall().verdicts()[KEY]


class Limit(unittest.TestCase):
    def test_hand_figure_at_the_limit_passes_and_above_misses(self):
        verdict = single(52.5, 50.0)
        self.assertAlmostEqual(verdict["worst_error"], 0.05, places=12)
        self.assertEqual(verdict["worst_slew"], SLEWS[0])
        self.assertFalse(verdict["miss"])
        self.assertTrue(single(52.51, 50.0)["miss"])

    def test_percent_side(self):
        for model, miss in ((105.0, False), (105.01, True), (95.0, False), (94.99, True)):
            with self.subTest(model=model):
                self.assertEqual(single(model, 100.0, other=100.0)["miss"], miss)

    def test_picosecond_side(self):
        for model, miss in ((22.0, False), (22.01, True), (18.0, False), (17.99, True)):
            with self.subTest(model=model):
                self.assertEqual(single(model, 20.0, other=20.0)["miss"], miss)

    def test_worst_slew_in_both_orders(self):
        for errors, slew, error in (((0.03, -0.04), SLEWS[1], -0.04), ((-0.04, 0.03), SLEWS[0], -0.04)):
            run = Run()
            run.arc("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", errors)
            verdict = run.verdicts()[KEY]
            self.assertEqual(verdict["worst_slew"], slew)
            self.assertAlmostEqual(verdict["worst_error"], error, places=12)
            self.assertFalse(verdict["miss"])

    def test_worst_slew_on_a_tie_is_the_first(self):
        run = Run()
        run.arc("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", (0.03, 0.03))
        self.assertEqual(run.verdicts()[KEY]["worst_slew"], SLEWS[0])

    def test_worst_slew_by_share_of_the_limit(self):
        # 3 ps at 20 ps is 15 % within 2 ps, and 6 % at 100 ps is past 5 %
        run = Run()
        run.stage("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", "rise", SLEWS[0], 21.5, [("", 20.0)])
        run.stage("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", "rise", SLEWS[1], 106.0, [("", 100.0)])
        verdict = run.passing_fall().verdicts()[KEY]
        self.assertEqual(verdict["worst_slew"], SLEWS[1])
        self.assertTrue(verdict["miss"])


class Slowest(unittest.TestCase):
    def reference(self, rows):
        run = Run()
        run.stage("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", "rise", SLEWS[0], 60.0, rows)
        run.stage("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", "rise", SLEWS[1], 60.0, [("", 60.0)])
        return run.passing_fall()

    def test_slowest_state_in_both_orders(self):
        for rows in ([("B=0", 50.0), ("B=1", 60.0)], [("B=1", 60.0), ("B=0", 50.0)]):
            verdict = self.reference(rows).verdicts()[KEY]
            self.assertAlmostEqual(verdict["worst_error"], 0.0, places=12)
            self.assertFalse(verdict["miss"])

    def test_two_rows_marked_slowest_fail(self):
        run = self.reference([("B=0", 60.0), ("B=1", 60.0)])
        run.rows[0]["slowest"] = True
        run.rows[1]["slowest"] = True
        with self.assertRaisesRegex(gate.GateError, "marks two states of moderate_inv net n1 A to Y rise at 6.67"):
            run.verdicts()

    def test_flag_on_a_faster_state_fails(self):
        run = self.reference([("B=0", 50.0), ("B=1", 60.0)])
        run.rows[0]["slowest"], run.rows[1]["slowest"] = True, False
        with self.assertRaisesRegex(gate.GateError, "state B=0 .* as the slowest at 50 ps, but state B=1 gives 60"):
            run.verdicts()


class Join(unittest.TestCase):
    def complete(self):
        run = Run()
        run.arc("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", (0.01, 0.02))
        return run

    def test_missing_stage_fails(self):
        run = self.complete()
        del run.stages[1]
        with self.assertRaisesRegex(gate.GateError, "validate gives moderate_inv net n1 A to Y rise at 13.33 ps, "
                                                    "for which dcalc gives no stage"):
            run.verdicts()

    def test_missing_validate_result_fails(self):
        run = self.complete()
        del run.rows[1]
        with self.assertRaisesRegex(gate.GateError, "validate gives no row of the slowest state for moderate_inv "
                                                    "net n1 A to Y rise at 13.33 ps"):
            run.verdicts()

    def test_missing_slew_fails(self):
        run = self.complete()
        del run.stages[1]
        del run.rows[1]
        with self.assertRaisesRegex(gate.GateError, "give no stage for moderate_inv net n1 A to Y rise at 13.33 ps"):
            run.verdicts()

    def test_missing_edge_fails(self):
        run = self.complete()
        run.stages = [stage for stage in run.stages if stage["edge"] == "rise"]
        run.rows = [row for row in run.rows if row["edge"] == "rise"]
        with self.assertRaisesRegex(gate.GateError, "give no stage for moderate_inv net n1 A to Y fall at 6.67 ps"):
            run.verdicts()

    def test_slew_outside_the_held_out_slews_fails(self):
        run = self.complete()
        run.stage("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", "rise", 20.0, 60.0, [("", 60.0)])
        with self.assertRaisesRegex(gate.GateError, "dcalc d.json stage 4 is at 20 ps, which is not a held-out slew"):
            run.verdicts()

    def test_missing_or_garbled_field_fails(self):
        run = self.complete()
        del run.rows[0]["cell_delay_ps"]
        with self.assertRaisesRegex(gate.GateError, "validate v.json row 0 lacks cell_delay_ps"):
            run.verdicts()
        run = self.complete()
        run.stages[0]["current"]["delay_ps"] = "fast"
        with self.assertRaisesRegex(gate.GateError, "dcalc d.json stage 0 current gives delay_ps 'fast'"):
            run.verdicts()
        with self.assertRaisesRegex(gate.GateError, "holds no result of the ramp model"):
            self.complete().verdicts(model="ramp")
        run = self.complete()
        run.skipped = None
        with self.assertRaisesRegex(gate.GateError, "dcalc d.json gives skipped None, which is not a list"):
            run.verdicts()

    def test_skipped_stage_is_a_miss(self):
        run = self.complete()
        run.stages = [stage for stage in run.stages if not (stage["edge"] == "rise" and stage["input_slew_ps"] == SLEWS[1])]
        run.skipped.append({"spef": "tests/cases/held_out/moderate_inv.spef", "net": "n1", "driver": "u1:Y",
                            "arc": "A to Y", "edge": "rise", "input_slew_ps": SLEWS[1], "reason": "above"})
        verdict = run.verdicts()[KEY]
        self.assertTrue(verdict["miss"])
        self.assertEqual(verdict["skipped"], [SLEWS[1]])
        lines, failures = gate.gate({KEY: verdict}, {})
        self.assertIn("skipped at 13.33 ps  unlisted miss", lines[0])
        self.assertEqual(len(failures), 1)

    def test_port_driven_net_is_passed_over_and_a_whole_cell_net_fails(self):
        run = self.complete()
        run.skipped.append({"spef": "lumped_input_port.spef", "net": "n1", "driver": "in", "reason": "driven from port in"})
        run.verdicts()
        run.skipped.append({"spef": "moderate_inv.spef", "net": "n2", "driver": "u2:Y", "reason": "no reason"})
        with self.assertRaisesRegex(gate.GateError, "skips the cell-driven net n2 as a whole"):
            run.verdicts()


class Pending(unittest.TestCase):
    def verdicts(self):
        run = Run()
        run.arc("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", (0.01, 0.08))
        return run.verdicts()

    def test_unlisted_miss_fails_and_listed_miss_stands(self):
        lines, failures = gate.gate(self.verdicts(), {})
        self.assertIn(f"{KEY}  +8.00 % at 13.33 ps  unlisted miss", lines)
        self.assertTrue(any(KEY in failure and "no row of the pending list" in failure for failure in failures))
        fall = KEY.replace("/rise", "/fall")
        lines, failures = gate.gate(self.verdicts(), {KEY: "r", fall: "r"})
        self.assertIn(f"{KEY}  +8.00 % at 13.33 ps  listed miss", lines)
        self.assertEqual(failures, [])

    def test_listed_stage_that_passes_fails(self):
        run = Run()
        run.arc("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", (0.01, 0.02))
        lines, failures = gate.gate(run.verdicts(), {KEY: "r"})
        self.assertIn(f"{KEY}  +2.00 % at 13.33 ps  pass", lines)
        self.assertEqual(failures, [f"{KEY} passes at every slew, so its row in the pending list must go"])

    def test_listed_key_without_a_stage_fails(self):
        other = "stage:strong_inv/n1/INVx1_ASAP7_75t_R/A_to_Y/rise"
        listed = {KEY: "r", KEY.replace("/rise", "/fall"): "r", other: "r"}
        _, failures = gate.gate(self.verdicts(), listed)
        self.assertEqual(failures, [f"{other} stands in the pending list but matches no held-out stage of this run"])

    def test_sample_looks_only_for_keys_of_its_cases(self):
        other = "stage:strong_inv/n1/INVx1_ASAP7_75t_R/A_to_Y/rise"
        listed = {KEY: "r", KEY.replace("/rise", "/fall"): "r", other: "r"}
        _, failures = gate.gate(self.verdicts(), listed, sample=True)
        self.assertEqual(failures, [])
        run = Run()
        run.arc("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", (0.01, 0.02))
        _, failures = gate.gate(run.verdicts(), {KEY: "r", other: "r"}, sample=True)
        self.assertEqual(failures, [f"{KEY} passes at every slew, so its row in the pending list must go"])

    def test_pending_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "pending"
            path.write_text(f"# comment\nplan:cell:FAx1   not built yet\n{KEY}   +8.0 % (make validate at abc1234)\n")
            self.assertEqual(gate.read_pending(path), {KEY: "+8.0 % (make validate at abc1234)"})
            path.write_text("stage:moderate_inv/n1/A_to_Y/rise   +8.0 %\n")
            with self.assertRaisesRegex(gate.GateError, "is not stage:CASE/NET/CELL/ARC/EDGE"):
                gate.read_pending(path)
            with self.assertRaisesRegex(gate.GateError, "is missing"):
                gate.read_pending(pathlib.Path(folder) / "absent")


def covered():
    """a run with a moderate and a strong result of every arc and state of INVERTER and NAND"""
    run = Run()
    for case, net in (("moderate_inv", "n1"), ("strong_inv", "n1")):
        run.arc(case, net, "INVx1_ASAP7_75t_R", "A to Y", (0.01, 0.02))
    for case, net in (("moderate_nand", "n1"), ("strong_pair", "n1")):
        run.arc(case, net, "NAND2xp5_ASAP7_75t_L", "A to Y", (0.01, 0.02), states=("B=1", "B=0"))
        run.arc(case, net, "NAND2xp5_ASAP7_75t_L", "B to Y", (0.01, 0.02), states=("A=1",))
    run.arc("strong_pair", "n2", "INVx1_ASAP7_75t_R", "A to Y", (0.01, 0.02))
    for stage in run.stages + run.rows:
        if stage["net"] == "n2":
            stage["driver"] = "u2:Y"
    return run


class Files:
    def __init__(self, folder, run, pending="", libraries=None):
        self.folder = pathlib.Path(folder)
        self.dcalc = self.write("dcalc.json", json.dumps(run.dcalc()))
        self.validate = self.write("validate.json", json.dumps(run.validate()))
        self.accuracy = self.write("accuracy.toml", ACCURACY)
        self.pending = self.write("pending", pending)
        self.cases = self.write("README.md", CASES)
        libraries = libraries or {"R": [INVERTER], "L": [NAND]}
        self.liberty = [self.write(f"{flavour}.lib", liberty(flavour, cells)) for flavour, cells in libraries.items()]

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def arguments(self):
        return argparse.Namespace(dcalc=[self.dcalc], validate=[self.validate], liberty=self.liberty,
                                  accuracy=self.accuracy, pending=self.pending, cases=self.cases, model="current")

    def command(self):
        return [sys.executable, str(tool), "--dcalc", str(self.dcalc), "--validate", str(self.validate),
                "--liberty", *map(str, self.liberty), "--accuracy", str(self.accuracy), "--pending", str(self.pending),
                "--cases", str(self.cases)]


class Coverage(unittest.TestCase):
    def failures(self, run, **options):
        with tempfile.TemporaryDirectory() as folder:
            _, failures, _ = gate.run(Files(folder, run, **options).arguments())
        return failures

    def test_sample_covers_only_its_drivers(self):
        run = covered()
        run.stages = [stage for stage in run.stages if stage["driver_cell"] != "NAND2xp5_ASAP7_75t_L"]
        run.rows = [row for row in run.rows if row["driver_cell"] != "NAND2xp5_ASAP7_75t_L"]
        with tempfile.TemporaryDirectory() as folder:
            arguments = Files(folder, run).arguments()
            _, failures, _ = gate.run(arguments)
            self.assertTrue(any("NAND2xp5" in failure for failure in failures))
            arguments.sample = True
            _, failures, _ = gate.run(arguments)
            self.assertEqual(failures, [])
            def strong_inverter(record):
                return record["driver_cell"] == "INVx1_ASAP7_75t_R" and "/strong_" in record["spef"]
            run.stages = [stage for stage in run.stages if not strong_inverter(stage)]
            run.rows = [row for row in run.rows if not strong_inverter(row)]
            arguments = Files(folder, run).arguments()
            arguments.sample = True
            _, failures, _ = gate.run(arguments)
            self.assertTrue(any("INVx1" in failure and "strong" in failure for failure in failures), failures)

    def test_full_coverage_passes(self):
        self.assertEqual(self.failures(covered()), [])

    def without(self, run, case, net, arc=None):
        def kept(record):
            return (record["spef"], record["net"]) != (f"tests/cases/held_out/{case}.spef", net) or (
                arc is not None and record["arc"] != arc)
        run.stages = [stage for stage in run.stages if kept(stage)]
        run.rows = [row for row in run.rows if kept(row)]
        return run

    def test_missing_strong_result_names_cell_flavour_and_arc(self):
        # strong_pair net n2 keeps INVx1_R on a lumped net, which does not count
        failures = self.failures(self.without(covered(), "strong_inv", "n1"))
        self.assertEqual(len(failures), 1)
        self.assertRegex(failures[0], r"^cell INVx1 flavour R arc A to Y \(.*R.lib\) has no result on a strong net$")

    def test_missing_moderate_result_names_cell_flavour_and_arc(self):
        failures = self.failures(self.without(covered(), "moderate_nand", "n1", arc="B to Y"))
        self.assertEqual(len(failures), 1)
        self.assertRegex(failures[0], r"^cell NAND2xp5 flavour L arc B to Y \(.*L.lib\) has no result on a moderate net$")

    def test_missing_side_state_fails(self):
        def at(row, state):
            return (row["spef"].endswith("strong_pair.spef") and row["arc"] == "A to Y" and row["state"] == state
                    and row["edge"] == "fall" and row["input_slew_ps"] == SLEWS[1])
        run = covered()
        run.rows = [row for row in run.rows if not at(row, "B=1")]
        for row in run.rows:
            if at(row, "B=0"):
                row["slowest"] = True
                row["sinks"] = [dict(sink, slew_ps=20.0) for sink in row["sinks"]]
        failures = self.failures(run)
        self.assertEqual(len(failures), 1)
        self.assertIn("cell NAND2xp5 flavour L arc A to Y", failures[0])
        self.assertIn("strong_pair net n1 has no validate row of state B=1 fall at 13.33 ps", failures[0])

    def test_case_without_class_fails(self):
        run = covered()
        run.arc("other_case", "n1", "INVx1_ASAP7_75t_R", "A to Y", (0.01, 0.02))
        with self.assertRaisesRegex(gate.GateError, "case other_case net n1 has no class in the Cases table"):
            self.failures(run)

    def test_slew_near_an_index_point_fails(self):
        # 5.5 lies 10 % of the interval 5 to 10 from 5, and 5.49 within it
        table = gate.Group("cell_rise", [])
        table.complex["index_1"] = ["5, 10, 20"]
        gate.check_clearance(table, {}, 1.0, [5.5], 0.1, "t")
        for slews, message in (([5.49], "within 10% of its interval 5 to 10 ps"), ([10.0], "is an index point"),
                               ([25.0], "outside index_1 5 to 20 ps")):
            with self.assertRaisesRegex(gate.GateError, message):
                gate.check_clearance(table, {}, 1.0, slews, 0.1, "t")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "near.lib"
            path.write_text(liberty("near", [INVERTER], index="5, 6.5, 20"))
            with self.assertRaisesRegex(gate.GateError, "INVx1_ASAP7_75t_R arc A to Y cell_rise: held-out slew 6.67"):
                gate.read_library(path, SLEWS, 0.1)


class DefaultModel(unittest.TestCase):
    def test_first_model_of_the_dcalc_files(self):
        self.assertEqual(gate.default_model([("a.json", {"models": ["ramp", "current"]})]), "ramp")
        with self.assertRaisesRegex(gate.GateError, "lead with different models"):
            gate.default_model([("a.json", {"models": ["ramp"]}), ("b.json", {"models": ["current"]})])
        for document in ({}, {"models": []}, {"models": "current"}, []):
            with self.assertRaisesRegex(gate.GateError, "names no models"):
                gate.default_model([("a.json", document)])


class Command(unittest.TestCase):
    def run_tool(self, run, pending="", garble=None):
        with tempfile.TemporaryDirectory() as folder:
            files = Files(folder, run, pending=pending)
            if garble:
                getattr(files, garble).write_text('{"stages": [')
            return subprocess.run(files.command(), capture_output=True, text=True)

    def test_clean_run_prints_a_line_per_stage(self):
        result = self.run_tool(covered())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(f"{KEY}  +2.00 % at 13.33 ps  pass", result.stdout)
        self.assertIn("14 stages, 14 pass, 0 miss\n0 stages with a Ceff below the first load index at 0 slews, of "
                      "which 0 miss\n14 sinks, 14 pass, 0 miss\n", result.stdout)

    def test_unlisted_miss_fails_and_listed_miss_passes(self):
        run = covered()
        run.stages[0]["current"]["delay_ps"] = 110.0
        result = self.run_tool(run)
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"{KEY}  +10.00 % at 6.67 ps  unlisted miss", result.stdout)
        self.assertIn(f"held-out-gate: {KEY} misses", result.stderr)
        result = self.run_tool(run, pending=f"{KEY}   +10.0 % (make validate at abc1234)\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(f"{KEY}  +10.00 % at 6.67 ps  listed miss", result.stdout)

    def test_garbled_or_missing_json_fails(self):
        for name in ("dcalc", "validate"):
            result = self.run_tool(covered(), garble=name)
            self.assertEqual(result.returncode, 1)
            self.assertRegex(result.stderr, rf"held-out-gate: {name} JSON .*{name}.json is not JSON")
        with tempfile.TemporaryDirectory() as folder:
            files = Files(folder, covered())
            files.validate.unlink()
            result = subprocess.run(files.command(), capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            self.assertRegex(result.stderr, r"validate JSON .*validate.json is missing")

    def test_missing_limit_or_case_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            files = Files(folder, covered())
            files.accuracy.write_text(ACCURACY.replace("cell_delay_ps = 2.0\n", ""))
            result = subprocess.run(files.command(), capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            self.assertIn("gives no held_out 'cell_delay_ps'", result.stderr)
            files.accuracy.write_text(ACCURACY)
            files.cases.write_text("# Held-out RC nets\n")
            result = subprocess.run(files.command(), capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            self.assertIn("has no section Cases", result.stderr)


SINK = "sink:moderate_inv/n1/INVx1_ASAP7_75t_R/A_to_Y/rise/u2:A"


def sink_run(first, second=(("u2:A", 20.0, 20.0),), fall=(("u2:A", 20.0, 20.0),)):
    """the rise stage with first at 6.67 ps and second at 13.33 ps as its sinks, and a passing fall"""
    run = Run()
    run.stage("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", "rise", SLEWS[0], 100.0, [("", 100.0)],
              sinks=list(first))
    run.stage("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", "rise", SLEWS[1], 100.0, [("", 100.0)],
              sinks=list(second))
    for slew in SLEWS:
        run.stage("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", "fall", slew, 100.0, [("", 100.0)],
                  sinks=list(fall))
    return run


class SinkLimit(unittest.TestCase):
    def verdict(self, model, ngspice):
        verdicts, failures = sink_run([("u2:A", model, ngspice)]).sinks()
        self.assertEqual(failures, [])
        return verdicts[SINK]

    def test_just_inside_and_just_past_the_limit_on_both_sides(self):
        # 10 % of ngspice's 50 ps is 5 ps
        for model, miss in ((55.0, False), (55.01, True), (45.0, False), (44.99, True)):
            with self.subTest(model=model):
                verdict = self.verdict(model, 50.0)
                self.assertEqual(verdict["miss"], miss)
                self.assertEqual(verdict["worst_slew"], SLEWS[0])
                self.assertAlmostEqual(verdict["worst_error"], (model - 50.0) / 50.0, places=12)

    def test_worst_slew_in_both_orders(self):
        for first, second, slew, error in ((21.6, 16.0, SLEWS[1], -0.2), (16.0, 21.6, SLEWS[0], -0.2)):
            with self.subTest(first=first):
                verdicts, _ = sink_run([("u2:A", first, 20.0)], [("u2:A", second, 20.0)]).sinks()
                self.assertEqual(verdicts[SINK]["worst_slew"], slew)
                self.assertAlmostEqual(verdicts[SINK]["worst_error"], error, places=12)
                self.assertTrue(verdicts[SINK]["miss"])

    def test_reference_is_the_slowest_state_in_both_orders(self):
        for references in ([("B=0", 90.0), ("B=1", 100.0)], [("B=1", 100.0), ("B=0", 90.0)]):
            run = Run()
            for edge in gate.EDGES:
                for slew in SLEWS:
                    run.stage("moderate_inv", "n1", "INVx1_ASAP7_75t_R", "A to Y", edge, slew, 100.0, references,
                              sinks=[("u2:A", 30.0, 30.0)])
            verdicts, failures = run.sinks()
            self.assertEqual(failures, [])
            self.assertFalse(verdicts[SINK]["miss"])
            self.assertAlmostEqual(verdicts[SINK]["worst_error"], 0.0, places=12)

    def test_every_sink_and_an_output_port_are_held_on_their_own(self):
        sinks = [("u2:A", 20.0, 20.0), ("u3:A", 26.0, 20.0), ("sum", 20.5, 20.0)]
        verdicts, failures = sink_run(sinks, sinks, sinks).sinks()
        self.assertEqual(failures, [])
        rise = {key.rsplit("/", 1)[1]: verdict["miss"] for key, verdict in verdicts.items() if "/rise/" in key}
        self.assertEqual(rise, {"u2:A": False, "u3:A": True, "sum": False})

    def test_limit_is_read_from_the_accuracy_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "accuracy.toml"
            path.write_text(ACCURACY)
            self.assertEqual(gate.read_limits(path)["sink_slew_pct"], 10.0)
            for text, message in ((ACCURACY.replace("sink_slew_pct = 10.0\n", ""), "no held_out 'sink_slew_pct'"),
                                  (ACCURACY.replace("sink_slew_pct = 10.0", "sink_slew_pct = 0"),
                                   "sink_slew_pct is not a positive number"),
                                  (ACCURACY.replace("sink_slew_pct = 10.0", 'sink_slew_pct = "10"'),
                                   "sink_slew_pct is not a positive number")):
                path.write_text(text)
                with self.assertRaisesRegex(gate.GateError, message):
                    gate.read_limits(path)


class SinkPairs(unittest.TestCase):
    def test_sink_that_only_dcalc_gives_fails_naming_it(self):
        _, failures = sink_run([("u2:A", 20.0, 20.0), ("u3:A", 20.0, None)]).sinks()
        self.assertEqual(failures, ["dcalc gives the sink u3:A of moderate_inv net n1 A to Y rise at 6.67 ps, "
                                    "which validate does not measure"])

    def test_sink_that_only_validate_measures_fails_naming_it(self):
        _, failures = sink_run([("u2:A", 20.0, 20.0), ("out", None, 20.0)]).sinks()
        self.assertEqual(failures, ["validate measures the sink out of moderate_inv net n1 A to Y rise at 6.67 ps, "
                                    "for which dcalc gives no slew"])

    def test_stage_without_any_sink_fails(self):
        _, failures = sink_run([]).sinks()
        self.assertEqual(failures, ["validate measures no sink of moderate_inv net n1 A to Y rise at 6.67 ps"])

    def test_skipped_slew_is_a_miss_of_each_sink(self):
        run = sink_run([("u2:A", 20.0, 20.0)])
        del run.stages[0]
        run.skipped.append({"spef": "tests/cases/held_out/moderate_inv.spef", "net": "n1", "driver": "u1:Y",
                            "arc": "A to Y", "edge": "rise", "input_slew_ps": SLEWS[0], "reason": "above"})
        verdicts, failures = run.sinks()
        self.assertEqual(failures, [])
        self.assertTrue(verdicts[SINK]["miss"])
        self.assertEqual(verdicts[SINK]["skipped"], [SLEWS[0]])
        self.assertEqual(verdicts[SINK]["worst_slew"], SLEWS[1])

    def test_garbled_sinks_fail(self):
        def garbled(change):
            run = sink_run([("u2:A", 20.0, 20.0)])
            change(run)
            return run

        for change, message in (
                (lambda run: run.stages[0]["current"].pop("sinks"), "dcalc stage of .* current lacks sinks"),
                (lambda run: run.rows[0].pop("sinks"), "validate row of .* lacks sinks"),
                (lambda run: run.stages[0]["current"]["sinks"][0].update(slew_ps="fast"),
                 "current sink 0 gives slew_ps 'fast', which is not a number"),
                (lambda run: run.rows[0]["sinks"][0].update(slew_ps=0.0), "sink 0 gives a slew of 0 ps"),
                (lambda run: run.rows[0]["sinks"][0].pop("pin"), "sink 0 lacks pin"),
                (lambda run: run.stages[0]["current"].update(sinks="u2:A"), "gives sinks 'u2:A', which is not a list"),
                (lambda run: run.rows[0]["sinks"].append(dict(run.rows[0]["sinks"][0])), "gives the sink u2:A twice"),
                (lambda run: (run.rows[0]["sinks"][0].update(pin="u2 A"),
                              run.stages[0]["current"]["sinks"][0].update(sink="u2 A")), "holds a / or a space")):
            with self.subTest(message=message):
                with self.assertRaisesRegex(gate.GateError, message):
                    garbled(change).sinks()

    def test_dcalc_without_the_current_model_fails_once(self):
        run = sink_run([("u2:A", 20.0, 20.0)])
        for stage in run.stages:
            current = stage.pop("current")
            stage["ramp"] = {"delay_ps": current["delay_ps"] * 1.2, "extrapolated": False}
        run.dcalc = lambda: {"models": ["ramp"], "stages": run.stages, "skipped": run.skipped}
        verdicts, failures = run.sinks(model="ramp")
        self.assertEqual(verdicts, {})
        self.assertEqual(failures, ["dcalc gives no result of the current model for 4 stages, the first "
                                    "moderate_inv net n1 A to Y fall at 6.67 ps, so no sink slew of them is held"])


class SinkPending(unittest.TestCase):
    def verdicts(self, first=(("u2:A", 24.0, 20.0),)):
        run = sink_run(first)
        joined, _ = gate.join([("d.json", run.dcalc())], [("v.json", run.validate())], SLEWS, "current")
        sinks, _ = gate.join_sinks(joined)
        return {**gate.judge(joined, LIMITS), **gate.judge_sinks(sinks, LIMITS)}

    def test_unlisted_sink_miss_fails_and_a_listed_one_stands(self):
        lines, failures = gate.gate(self.verdicts(), {})
        self.assertIn(f"{SINK}  +20.00 % at 6.67 ps  unlisted miss", lines)
        self.assertEqual(failures, [f"{SINK} misses (+20.00 % at 6.67 ps) and no row of the pending list names it"])
        lines, failures = gate.gate(self.verdicts(), {SINK: "r"})
        self.assertIn(f"{SINK}  +20.00 % at 6.67 ps  listed miss", lines)
        self.assertEqual(failures, [])

    def test_listed_sink_that_passes_fails(self):
        _, failures = gate.gate(self.verdicts([("u2:A", 21.0, 20.0)]), {SINK: "r"})
        self.assertEqual(failures, [f"{SINK} passes at every slew, so its row in the pending list must go"])

    def test_listed_sink_that_matches_nothing_fails_and_a_sample_looks_only_in_its_cases(self):
        other_pin = SINK.replace("u2:A", "u9:A")
        other_case = SINK.replace("moderate_inv", "strong_inv")
        listed = {SINK: "r", other_pin: "r", other_case: "r"}
        _, failures = gate.gate(self.verdicts(), listed)
        self.assertEqual(failures, [f"{other_pin} stands in the pending list but matches no held-out sink of this run",
                                    f"{other_case} stands in the pending list but matches no held-out sink of this "
                                    "run"])
        _, failures = gate.gate(self.verdicts(), listed, sample=True)
        self.assertEqual(failures, [f"{other_pin} stands in the pending list but matches no held-out sink of this "
                                    "run"])

    def test_sink_rows_of_the_pending_list(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "pending"
            path.write_text(f"{KEY}   +8.0 % (make validate at abc1234)\n{SINK}   +20.0 % (make validate at abc1234)\n"
                            "plan:view:sdf   not built yet\n")
            self.assertEqual(set(gate.read_pending(path)), {KEY, SINK})
            for key in (SINK.rsplit("/", 1)[0], SINK + "/B", SINK.replace("/rise/", "/up/"), SINK[:-4] + "/"):
                path.write_text(f"{key}   +20.0 % (make validate at abc1234)\n")
                with self.assertRaisesRegex(gate.GateError, "is not sink:CASE/NET/CELL/ARC/EDGE/SINK"):
                    gate.read_pending(path)
            path.write_text(f"{SINK}   +20.0 %\n{SINK}   +21.0 %\n")
            with self.assertRaisesRegex(gate.GateError, "stands twice"):
                gate.read_pending(path)


class SinkCommand(unittest.TestCase):
    def run_tool(self, run, pending=""):
        with tempfile.TemporaryDirectory() as folder:
            return subprocess.run(Files(folder, run, pending=pending).command(), capture_output=True, text=True)

    def test_sink_miss_fails_the_gate_until_it_is_listed(self):
        run = covered()
        run.stages[0]["current"]["sinks"][0]["slew_ps"] = 23.0
        result = self.run_tool(run)
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"{SINK}  +15.00 % at 6.67 ps  unlisted miss", result.stdout)
        self.assertIn("14 stages, 14 pass, 0 miss\n", result.stdout)
        self.assertIn("14 sinks, 13 pass, 1 miss\n", result.stdout)
        self.assertIn(f"held-out-gate: {SINK} misses", result.stderr)
        result = self.run_tool(run, pending=f"{SINK}   +15.0 % (make validate at abc1234)\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(f"{SINK}  +15.00 % at 6.67 ps  listed miss", result.stdout)

    def test_missing_sink_fails_the_command_naming_it(self):
        run = covered()
        run.rows[0]["sinks"].append({"pin": "out", "delay_ps": 4.0, "slew_ps": 20.0})
        result = self.run_tool(run)
        self.assertEqual(result.returncode, 1)
        self.assertIn("held-out-gate: validate measures the sink out of moderate_inv net n1 A to Y rise at 6.67 ps, "
                      "for which dcalc gives no slew", result.stderr)

    def test_extrapolated_stages_are_held_and_counted(self):
        run = covered()
        run.stages[0]["current"]["extrapolated"] = True
        run.stages[1]["current"]["extrapolated"] = True
        run.stages[1]["current"]["delay_ps"] = 110.0
        result = self.run_tool(run, pending=f"{KEY}   +10.0 % (make validate at abc1234)\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(f"{KEY}  +10.00 % at 13.33 ps  listed miss", result.stdout)
        self.assertIn("1 stage with a Ceff below the first load index at 2 slews, of which 1 misses\n", result.stdout)
        run.stages[2]["current"]["extrapolated"] = "yes"
        result = self.run_tool(run, pending=f"{KEY}   +10.0 % (make validate at abc1234)\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("current gives extrapolated 'yes', which is not a bool", result.stderr)
        del run.stages[2]["current"]["extrapolated"]
        result = self.run_tool(run, pending=f"{KEY}   +10.0 % (make validate at abc1234)\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("current lacks extrapolated", result.stderr)

    def test_ramp_alone_still_names_the_unlisted_stage(self):
        # the planted fault ramp_default.patch leaves dcalc's JSON with the ramp alone
        run = covered()
        for stage in run.stages:
            current = stage.pop("current")
            stage["ramp"] = {"delay_ps": current["delay_ps"] * 0.9, "extrapolated": False}
        run.dcalc = lambda: {"models": ["ramp"], "stages": run.stages, "skipped": run.skipped}
        result = self.run_tool(run)
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"held-out-gate: {KEY} misses", result.stderr)
        self.assertIn("no row of the pending list names it", result.stderr)
        self.assertIn("dcalc gives no result of the current model for 28 stages", result.stderr)


RUN = "make validate at abc1234"
STAGE_ROW = (f"{KEY}   the current model against ngspice's slowest side state, worst +12.56 % at 6.67 ps, of which "
             "the driver model +10.10 % and the receivers +2.46 %, where the pi model would add +30.50 % "
             f"(make validate at abc1234)")
UNSPLIT_ROW = (f"{KEY}   the current model against ngspice's slowest side state, worst +12.56 % at 6.67 ps, which "
               "the run did not split (make validate at abc1234)")
SINK_ROW = (f"{SINK}   the current model's sink slew against ngspice, worst -12.30 % at 6.67 ps "
            "(make validate at abc1234)")


def with_split(run, points=None):
    """gives every validate row its fixed-capacitor tree and pi model runs, (tree, pi) delays from
    points by (case, arc, edge, slew) and elsewhere the row's own delay twice"""
    for row in run.rows:
        place = (pathlib.PurePath(row["spef"]).stem, row["arc"], row["edge"], row["input_slew_ps"])
        tree, pi = (points or {}).get(place, (row["cell_delay_ps"], row["cell_delay_ps"]))
        row["fixed_tree"] = {"cell_delay_ps": tree, "driver_slew_ps": 10.0, "ceff_ff": 2.5, "sinks": []}
        row["pi"] = {"cell_delay_ps": pi, "driver_slew_ps": 10.0}
    return run


def missing_stage_and_sink():
    """covered() with the rise stage of KEY at +12.56 % and its sink at -12.30 % at 6.67 ps"""
    run = covered()
    run.stages[0]["current"]["delay_ps"] = 112.56
    run.stages[0]["current"]["sinks"][0]["slew_ps"] = 17.54
    return run


# reference 100 ps, fixed-capacitor tree 102.46 ps, its pi model 132.96 ps and the model 112.56 ps
SPLIT = {("moderate_inv", "A to Y", "rise", SLEWS[0]): (102.46, 132.96)}


def rows_of(run, model="current", name=RUN):
    joined, _ = gate.join([("d.json", run.dcalc())], [("v.json", run.validate())], SLEWS, model)
    sinks, _ = gate.join_sinks(joined)
    fixed_runs = gate.has_fixed_runs([("v.json", run.validate())])
    return gate.pending_rows(gate.judge(joined, LIMITS), gate.judge_sinks(sinks, LIMITS), joined, fixed_runs, model,
                             name)


class Rows(unittest.TestCase):
    def test_stage_and_sink_rows_with_the_split(self):
        rows, failures = rows_of(with_split(missing_stage_and_sink(), SPLIT))
        self.assertEqual(failures, [])
        self.assertEqual(rows, [SINK_ROW, STAGE_ROW])

    def test_stage_row_without_the_split_says_so(self):
        rows, failures = rows_of(missing_stage_and_sink())
        self.assertEqual(failures, [])
        self.assertEqual(rows, [SINK_ROW, UNSPLIT_ROW])
        self.assertNotIn("+0.00 %", rows[1])

    def test_split_is_that_of_the_worst_slew(self):
        # at 13.33 ps the pi model would add +49 %, more than at the worst slew
        run = missing_stage_and_sink()
        run.stages[0]["current"]["sinks"][0]["slew_ps"] = 20.0
        points = {**SPLIT, ("moderate_inv", "A to Y", "rise", SLEWS[1]): (100.0, 149.0)}
        rows, _ = rows_of(with_split(run, points))
        self.assertEqual(rows, [STAGE_ROW])

    def test_skipped_slew_stands_as_in_the_gate_line(self):
        # a skipped slew is a miss of each sink of its stage as well
        run = with_split(missing_stage_and_sink(), SPLIT)
        run.stages[0]["current"]["sinks"][0]["slew_ps"] = 20.0
        del run.stages[1]
        run.skipped.append({"spef": "tests/cases/held_out/moderate_inv.spef", "net": "n1", "driver": "u1:Y",
                            "arc": "A to Y", "edge": "rise", "input_slew_ps": SLEWS[1], "reason": "above"})
        rows, _ = rows_of(run)
        self.assertEqual(rows, [f"{SINK}   the current model's sink slew against ngspice, worst +0.00 % at 6.67 ps, "
                                "skipped at 13.33 ps (make validate at abc1234)",
                                STAGE_ROW.replace(" (make", ", skipped at 13.33 ps (make")])

    def test_stage_skipped_at_every_slew_has_no_row_and_fails(self):
        run = covered()
        for slew in SLEWS:
            run.skipped.append({"spef": "tests/cases/held_out/moderate_inv.spef", "net": "n1", "driver": "u1:Y",
                                "arc": "A to Y", "edge": "rise", "input_slew_ps": slew, "reason": "above"})
        run.stages = run.stages[2:]
        rows, failures = rows_of(run)
        self.assertEqual(rows, [])
        self.assertEqual(failures, [f"{SINK} is skipped at every slew, so no pending row with a measured error can "
                                    "stand for it", f"{KEY} is skipped at every slew, so no pending row with a "
                                    "measured error can stand for it"])

    def test_rows_are_sorted_by_key_in_both_orders(self):
        # "A to Y" comes before "A1 to Y" in the join, and after it as A_to_Y in the key
        first = "stage:moderate_inv/n1/INVx1_ASAP7_75t_R/A1_to_Y/rise"
        second = "stage:moderate_inv/n1/INVx1_ASAP7_75t_R/A_to_Y/rise"
        for errors in (((0.12, 0.0), (0.08, 0.0)), ((0.08, 0.0), (0.12, 0.0))):
            for arcs in (("A to Y", "A1 to Y"), ("A1 to Y", "A to Y")):
                with self.subTest(errors=errors, arcs=arcs):
                    run = Run()
                    for arc, shares in zip(arcs, errors):
                        for slew, share in zip(SLEWS, shares):
                            run.stage("moderate_inv", "n1", "INVx1_ASAP7_75t_R", arc, "rise", slew,
                                      100.0 * (1 + share), [("", 100.0)])
                    rows, _ = rows_of(run.passing_fall())
                    self.assertEqual([row.split()[0] for row in rows], [first, second])
                    shares = dict(zip(arcs, errors))
                    self.assertIn(f"worst {shares['A1 to Y'][0] * 100:+.2f} %", rows[0])
                    self.assertIn(f"worst {shares['A to Y'][0] * 100:+.2f} %", rows[1])

    def test_row_names_the_model_that_the_gate_holds(self):
        run = with_split(missing_stage_and_sink(), SPLIT)
        for stage in run.stages:
            stage["ramp"] = dict(stage["current"], delay_ps=stage["current"]["delay_ps"] - 2.0)
        run.dcalc = lambda: {"models": ["current", "ramp"], "stages": run.stages, "skipped": run.skipped}
        rows, _ = rows_of(run, model="ramp")
        self.assertEqual(rows[1], STAGE_ROW.replace("the current model", "the ramp model")
                         .replace("+12.56 %", "+10.56 %").replace("+10.10 %", "+8.10 %"))
        self.assertEqual(rows[0], SINK_ROW)

    def test_garbled_or_partial_split_fails(self):
        run = with_split(missing_stage_and_sink(), SPLIT)
        run.rows[0]["pi"]["cell_delay_ps"] = "slow"
        with self.assertRaisesRegex(gate.GateError, "pi gives cell_delay_ps 'slow'"):
            rows_of(run)
        run = with_split(missing_stage_and_sink(), SPLIT)
        del run.rows[3]["pi"]
        with self.assertRaisesRegex(gate.GateError, "row 3 gives fixed_tree without pi"):
            rows_of(run)
        run = with_split(missing_stage_and_sink(), SPLIT)
        del run.rows[5]["fixed_tree"]
        del run.rows[5]["pi"]
        with self.assertRaisesRegex(gate.GateError, "row 0 gives the fixed-capacitor runs and .* row 5 does not"):
            rows_of(run)


class RowsCommand(unittest.TestCase):
    def run_tool(self, run, *options, pending=""):
        with tempfile.TemporaryDirectory() as folder:
            return subprocess.run(Files(folder, run, pending=pending).command() + list(options), capture_output=True,
                                  text=True)

    def test_rows_follow_the_usual_lines_and_pass_check_pending(self):
        result = self.run_tool(with_split(missing_stage_and_sink(), SPLIT), "--rows", RUN)
        self.assertEqual(result.returncode, 1)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[-3:], ["14 sinks, 13 pass, 1 miss", SINK_ROW, STAGE_ROW])
        self.assertIn(f"held-out-gate: {KEY} misses", result.stderr)
        with tempfile.TemporaryDirectory() as folder:
            pending = pathlib.Path(folder) / "pending"
            pending.write_text("plan:view:sdf   not built yet\n" + "\n".join(lines[-2:]) + "\n")
            check = subprocess.run(["bash", str(root / "tools" / "check-pending"), str(pending)],
                                   capture_output=True, text=True)
            self.assertEqual(check.returncode, 0, check.stderr)
            self.assertIn("pending: 3 rows", check.stdout)
        result = self.run_tool(with_split(missing_stage_and_sink(), SPLIT), "--rows", RUN,
                               pending="\n".join(lines[-2:]) + "\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(f"{KEY}  +12.56 % at 6.67 ps  listed miss", result.stdout)

    def test_rows_without_the_split_pass_check_pending(self):
        result = self.run_tool(missing_stage_and_sink(), "--rows", RUN)
        rows = result.stdout.splitlines()[-2:]
        self.assertEqual(rows, [SINK_ROW, UNSPLIT_ROW])
        with tempfile.TemporaryDirectory() as folder:
            pending = pathlib.Path(folder) / "pending"
            pending.write_text("\n".join(rows) + "\n")
            check = subprocess.run(["bash", str(root / "tools" / "check-pending"), str(pending)],
                                   capture_output=True, text=True)
            self.assertEqual(check.returncode, 0, check.stderr)

    def test_without_rows_no_row_is_printed(self):
        result = self.run_tool(with_split(missing_stage_and_sink(), SPLIT))
        self.assertEqual(result.stdout.splitlines()[-1], "14 sinks, 13 pass, 1 miss")

    def test_missing_or_garbled_run_is_refused(self):
        for options, message in ((["--rows"], "expected one argument"),
                                 (["--rows", "  "], "the run is empty"),
                                 (["--rows", "make validate"], "names no commit of 7 to 40 hex digits"),
                                 (["--rows", "make validate at abc123"], "names no commit"),
                                 (["--rows", "make validate at abc1234x"], "names no commit"),
                                 (["--rows", "make validate (sample) at abc1234"], "holds a parenthesis")):
            with self.subTest(options=options):
                result = self.run_tool(missing_stage_and_sink(), *options)
                self.assertEqual(result.returncode, 2)
                self.assertIn(message, result.stderr)
                self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
