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
tool = root / "tools" / "held-out-report"
loader = importlib.machinery.SourceFileLoader("held_out_report", str(tool))
spec = importlib.util.spec_from_loader("held_out_report", loader)
report = importlib.util.module_from_spec(spec)
loader.exec_module(report)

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
| `lumped_nand` | NAND2xp5 L | lumped |

## Estimated t50
"""

INVERTER = "INVx1_ASAP7_75t_R"
NAND = "NAND2xp5_ASAP7_75t_L"
KEY = "stage:moderate_inv/n1/INVx1_ASAP7_75t_R/A_to_Y/rise"


class Run:
    """dcalc and validate JSON of one run, one side state a stage, with validate's fixed-capacitor runs
    where fixed holds"""

    def __init__(self, fixed=True):
        self.stages = []
        self.skipped = []
        self.rows = []
        self.fixed = fixed

    def stage(self, case, cell, arc, edge, slew, current, ngspice, ramp=None, lumped=None, fixed=None,
              sinks=(("u2:A", 20.0, 20.0),), tree_ceff=2.0, extrapolated=False):
        """fixed: ngspice into the fixed-capacitor tree, into its pi model and ngspice's Ceff there, by
        default ngspice's delay twice and 2.5 fF; sinks: (pin, model slew, ngspice slew)"""
        common = {"spef": f"tests/cases/held_out/{case}.spef", "net": "n1", "driver": "u1:Y", "arc": arc,
                  "edge": edge, "input_slew_ps": slew}
        model = {"delay_ps": current, "lumped_delay_ps": ngspice if lumped is None else lumped,
                 "ceff_ff": tree_ceff, "extrapolated": extrapolated,
                 "sinks": [{"sink": pin, "cell": "INVx1_ASAP7_75t_R", "delay_ps": 3.0, "slew_ps": ours}
                           for pin, ours, _ in sinks]}
        self.stages.append(dict(common, driver_cell=cell, state="", c1_ff=1.5, rpi_kohm=2.0, c2_ff=4.0,
                                current=model,
                                ramp={"delay_ps": ngspice if ramp is None else ramp, "ceff_ff": 3.0,
                                      "extrapolated": False}))
        row = dict(common, driver_cell=cell, state="", cell_delay_ps=ngspice, slowest=True,
                   sinks=[{"pin": pin, "delay_ps": 3.0, "slew_ps": theirs} for pin, _, theirs in sinks])
        if self.fixed:
            tree, pi, ceff = fixed or (ngspice, ngspice, 2.5)
            row["fixed_tree"] = {"cell_delay_ps": tree, "driver_slew_ps": 10.0, "ceff_ff": ceff,
                                 "sinks": [{"pin": pin, "delay_ps": 3.0, "slew_ps": theirs}
                                           for pin, _, theirs in sinks]}
            row["pi"] = {"cell_delay_ps": pi, "driver_slew_ps": 10.0}
        self.rows.append(row)

    def arc(self, case, cell, errors, fall=(0.0, 0.0), arc="A to Y"):
        """both edges at every slew, with the current model off ngspice's 100 ps by each slew's share"""
        for edge, shares in (("rise", errors), ("fall", fall)):
            for slew, share in zip(SLEWS, shares):
                self.stage(case, cell, arc, edge, slew, 100.0 * (1 + share), 100.0)
        return self

    def dcalc(self, models=("current", "ramp")):
        return {"liberty": [], "models": list(models),
                "current_data": {"decks": 4, "transients": 88, "cached_transients": 2, "cpu_seconds": 12.34,
                                 "cells": {}},
                "tree_integration": {"cpu_seconds": 3.25, "integrations": 8, "steps": 12000},
                "stages": self.stages, "pin_slews": [], "skipped": self.skipped}

    def validate(self):
        return {"corner": "tt", "transients": 40, "cached_transients": 0, "cpu_seconds": 56.78,
                "operating_point_fallbacks": 0, "stages": self.rows, "skipped": []}

    def joined(self, model="current"):
        joined, _ = report.gate.join([("d.json", self.dcalc())], [("v.json", self.validate())], SLEWS, model)
        return joined


def fax1(verilog="tests/cases/held_out/moderate_fax1_unequal.v", cell="FAx1_ASAP7_75t_R", slower=0.0):
    rows = []
    for net, output, base in (("n1", "CON", 40.0), ("n2", "SN", 20.0)):
        for edge, offset in (("rise", 0.0), ("fall", 5.0)):
            for slew in SLEWS:
                common = {"spef": "tests/cases/held_out/moderate_fax1_unequal.spef", "verilog": verilog, "net": net,
                          "driver": "u1:" + output,
                          "driver_cell": cell, "arc": f"A to {output}", "edge": edge,
                          "input_slew_ps": slew}
                delay = base + offset + slew + slower
                rows.append(dict(common, state="B=0,CI=0", cell_delay_ps=delay - 1.0, slowest=False))
                rows.append(dict(common, state="B=1,CI=1", cell_delay_ps=delay, slowest=True))
    return {"corner": "tt", "transients": 16, "cached_transients": 0, "cpu_seconds": 90.5,
            "operating_point_fallbacks": 0, "stages": rows, "skipped": []}


class Files:
    def __init__(self, folder, run, pending="", fax1_document=None):
        self.folder = pathlib.Path(folder)
        self.dcalc = self.write("dcalc.json", json.dumps(run.dcalc()))
        self.validate = self.write("validate.json", json.dumps(run.validate()))
        self.accuracy = self.write("accuracy.toml", ACCURACY)
        self.pending = self.write("pending", pending)
        self.cases = self.write("README.md", CASES)
        self.fax1 = [self.write("fax1.json", json.dumps(fax1_document))] if fax1_document else []

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def arguments(self):
        return argparse.Namespace(dcalc=[self.dcalc], validate=[self.validate], run="make validate JOBS=2",
                                  fax1=self.fax1, accuracy=self.accuracy, cases=self.cases, pending=self.pending)

    def command(self):
        command = [sys.executable, str(tool), "--dcalc", str(self.dcalc), "--validate", str(self.validate),
                   "--run", "make validate JOBS=2", "--accuracy", str(self.accuracy), "--pending", str(self.pending),
                   "--cases", str(self.cases)]
        return command + (["--fax1", str(self.fax1[0])] if self.fax1 else [])


def write_report(run, pending="", fax1_document=None):
    with tempfile.TemporaryDirectory() as folder:
        return report.report(Files(folder, run, pending, fax1_document).arguments(), "abc1234")


def table(text, heading):
    lines = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0].splitlines()
    return [[cell.strip() for cell in line.strip("|").split(" | ")] for line in lines if line.startswith("| ")][1:]


def everything(key, stage, slew):
    return True


class Figures(unittest.TestCase):
    def test_median_of_an_even_and_an_odd_count(self):
        joined = Run().arc("moderate_inv", INVERTER, (0.01, -0.03), fall=(0.04, 0.02)).joined()
        self.assertAlmostEqual(report.figures(joined, LIMITS, everything)["median"], 0.025, places=12)
        odd = report.figures(joined, LIMITS, lambda key, stage, slew: not (key[4] == "fall" and slew == SLEWS[0]))
        self.assertEqual(odd["slews"], 3)
        self.assertAlmostEqual(odd["median"], 0.02, places=12)

    def test_worst_in_both_orders_with_opposite_signs(self):
        for errors, error, slew in (((0.03, -0.04), -0.04, SLEWS[1]), ((-0.04, 0.03), -0.04, SLEWS[0]),
                                    ((0.04, -0.03), 0.04, SLEWS[0]), ((-0.03, 0.04), 0.04, SLEWS[1])):
            with self.subTest(errors=errors):
                joined = Run().arc("moderate_inv", INVERTER, errors).joined()
                worst = report.figures(joined, LIMITS, everything)["worst"]
                self.assertAlmostEqual(worst[0], error, places=12)
                self.assertEqual(worst[3], slew)
                self.assertEqual(worst[1][4], "rise")

    def test_limit_on_both_sides(self):
        for model, misses in ((105.0, 0), (105.01, 1), (95.0, 0), (94.99, 1), (22.0, 0), (22.01, 1)):
            with self.subTest(model=model):
                run = Run()
                ngspice = 20.0 if model < 50 else 100.0
                run.stage("moderate_inv", INVERTER, "A to Y", "rise", SLEWS[0], model, ngspice)
                run.stage("moderate_inv", INVERTER, "A to Y", "rise", SLEWS[1], 50.0, 50.0)
                for slew in SLEWS:
                    run.stage("moderate_inv", INVERTER, "A to Y", "fall", slew, 50.0, 50.0)
                self.assertEqual(report.figures(run.joined(), LIMITS, everything)["misses"], misses)

    def test_skipped_slew_is_a_miss_without_an_error(self):
        run = Run().arc("moderate_inv", INVERTER, (0.01, 0.02))
        del run.stages[1]
        run.skipped.append({"spef": "tests/cases/held_out/moderate_inv.spef", "net": "n1", "driver": "u1:Y",
                            "arc": "A to Y", "edge": "rise", "input_slew_ps": SLEWS[1], "reason": "above"})
        run.rows.append(run.rows.pop(1))
        result = report.figures(run.joined(), LIMITS, everything)
        self.assertEqual((result["stages"], result["slews"], result["skipped"], result["misses"]), (2, 3, 1, 1))
        text = write_report(run)
        self.assertIn("dcalc skipped 1 slew of 1 stage, where no model gives a delay.", text)
        self.assertEqual(table(text, "Stages that miss"),
                         [[KEY, "+1.00 %", "6.67 ps", "13.33 ps", "not listed", "1.500", "2.000", "4.000", "3.000",
                           "2.000", "+0.00 %", "+0.00 %", "+1.00 %"]])
        self.assertEqual([row[8] for row in table(text, "Cell delay by driver")], ["1", "1", "1"])


class Report(unittest.TestCase):
    def test_first_lines_name_the_run_and_commit(self):
        lines = write_report(Run().arc("moderate_inv", INVERTER, (0.01, 0.02))).splitlines()
        self.assertEqual(lines[0], "# Held-out cell delay and sink slew at TT")
        self.assertRegex(lines[2], r"^Generated by tools/held-out-report at commit abc1234 from .*dcalc.json and "
                                   r".*validate.json\.$")
        self.assertEqual(lines[3], "The run: make validate JOBS=2.")

    def test_hand_figure(self):
        # (52.5 - 50) / 50 is +5 %, which lies on the limit and passes
        run = Run()
        for edge, slew, model, ngspice in (("rise", SLEWS[0], 52.5, 50.0), ("rise", SLEWS[1], 50.0, 50.0),
                                           ("fall", SLEWS[0], 50.0, 50.0), ("fall", SLEWS[1], 50.0, 50.0)):
            run.stage("moderate_inv", INVERTER, "A to Y", edge, slew, model, ngspice)
        rows = table(write_report(run), "Cell delay by driver")
        self.assertEqual(rows[0], ["INVx1", "R", "current", "2", "4", "0.00 %", "+5.00 %",
                                   "INVx1_ASAP7_75t_R, moderate_inv n1 A to Y rise at 6.67 ps", "0"])

    def test_driver_table_gives_every_model(self):
        run = Run()
        for edge in ("rise", "fall"):
            for slew in SLEWS:
                run.stage("moderate_inv", INVERTER, "A to Y", edge, slew, 101.0, 100.0, ramp=90.0, lumped=130.0)
        rows = table(write_report(run), "Cell delay by driver")
        self.assertEqual([row[2] for row in rows], ["current", "ramp", "lumped at C1 + C2"])
        self.assertEqual([row[6] for row in rows], ["+1.00 %", "-10.00 %", "+30.00 %"])
        self.assertEqual([row[8] for row in rows], ["0", "2", "2"])

    def test_class_table(self):
        run = Run()
        run.arc("moderate_inv", INVERTER, (0.01, 0.02))
        run.arc("strong_inv", INVERTER, (0.08, -0.10))
        run.arc("lumped_nand", NAND, (0.0, 0.0), arc="A to Y")
        rows = table(write_report(run), "Cell delay by shielding class")
        current = {row[0]: row[1:] for row in rows if row[1] == "current"}
        self.assertEqual(list(current), ["lumped", "moderate", "strong"])
        self.assertEqual(current["lumped"], ["current", "2", "4", "0.00 %", "+0.00 %",
                                             "NAND2xp5_ASAP7_75t_L, lumped_nand n1 A to Y fall at 6.67 ps", "0"])
        self.assertEqual(current["moderate"][4:], ["+2.00 %", "INVx1_ASAP7_75t_R, moderate_inv n1 A to Y rise at "
                                                   "13.33 ps", "0"])
        self.assertEqual(current["strong"][3:], ["4.00 %", "-10.00 %", "INVx1_ASAP7_75t_R, strong_inv n1 A to Y rise "
                                                 "at 13.33 ps", "1"])

    def test_slew_table_counts_misses_per_slew(self):
        run = Run().arc("moderate_inv", INVERTER, (0.08, 0.01), fall=(0.06, -0.07))
        rows = [row for row in table(write_report(run), "Cell delay by input slew") if row[1] == "current"]
        self.assertEqual([(row[0], row[2], row[7]) for row in rows], [("6.67 ps", "2", "2"), ("13.33 ps", "2", "1")])

    def test_miss_table_with_the_pending_list(self):
        run = Run().arc("moderate_inv", INVERTER, (0.01, 0.08), fall=(-0.09, 0.0))
        fall = KEY.replace("/rise", "/fall")
        rows = table(write_report(run, pending=f"{KEY}   +8.0 % (make validate at abc1234)\n"), "Stages that miss")
        self.assertEqual([row[:5] for row in rows], [[fall, "-9.00 %", "6.67 ps", "", "not listed"],
                                                     [KEY, "+8.00 %", "13.33 ps", "", "listed"]])
        text = write_report(Run().arc("moderate_inv", INVERTER, (0.01, 0.02)))
        self.assertIn("No stage of the current model misses, and the pending list names no stage.", text)

    def test_cost_table(self):
        rows = table(write_report(Run().arc("moderate_inv", INVERTER, (0.01, 0.02)), fax1_document=fax1()), "Cost")
        self.assertEqual([row[0] for row in rows], ["dcalc, current data", "validate, held-out set",
                                                    "validate, FAx1's case"])
        self.assertEqual([row[2:] for row in rows], [["4", "88", "2", "12.3"], ["", "40", "0", "56.8"],
                                                     ["", "16", "0", "90.5"]])

    def test_fax1_section(self):
        text = write_report(Run().arc("moderate_inv", INVERTER, (0.01, 0.02)), fax1_document=fax1())
        self.assertIn("moderate_fax1_unequal", text.split("## FAx1\n", 1)[1])
        self.assertEqual(table(text, "FAx1"), [["CON", "n1", "A to CON", "rise", "46.67", "53.33"],
                                               ["CON", "n1", "A to CON", "fall", "51.67", "58.33"],
                                               ["SN", "n2", "A to SN", "rise", "26.67", "33.33"],
                                               ["SN", "n2", "A to SN", "fall", "31.67", "38.33"]])
        self.assertNotIn("## FAx1", write_report(Run().arc("moderate_inv", INVERTER, (0.01, 0.02))))

    def test_fax1_without_a_slew_or_with_two_slowest_fails(self):
        document = fax1()
        document["stages"] = [row for row in document["stages"] if not (
            row["net"] == "n2" and row["edge"] == "rise" and row["input_slew_ps"] == SLEWS[1])]
        with self.assertRaisesRegex(report.GateError, "gives no row of moderate_fax1_unequal net n2 A to SN rise at "
                                                      "13.33 ps"):
            write_report(Run().arc("moderate_inv", INVERTER, (0.01, 0.02)), fax1_document=document)
        document = fax1()
        document["stages"][0]["slowest"] = True
        with self.assertRaisesRegex(report.GateError, "marks 2 states of moderate_fax1_unequal net n1 A to CON rise"):
            write_report(Run().arc("moderate_inv", INVERTER, (0.01, 0.02)), fax1_document=document)
        document = fax1()
        document["stages"][0]["slowest"], document["stages"][1]["slowest"] = True, False
        with self.assertRaisesRegex(report.GateError, "as the slowest at 45.67 ps, below another state's delay"):
            write_report(Run().arc("moderate_inv", INVERTER, (0.01, 0.02)), fax1_document=document)
        document = fax1()
        document["stages"][0], document["stages"][1] = document["stages"][1], document["stages"][0]
        self.assertIn("| CON | n1 | A to CON | rise | 46.67 | 53.33 |",
                      write_report(Run().arc("moderate_inv", INVERTER, (0.01, 0.02)), fax1_document=document))


    def test_fax1_case_under_two_netlists_fails(self):
        # one SPEF under FAx1 in R and in L, the L case slower, with the rows of either case first
        run = Run().arc("moderate_inv", INVERTER, (0.01, 0.02))
        netlist = "tests/cases/held_out/moderate_fax1_unequal_l.v"
        r_case = fax1()
        l_case = fax1(verilog=netlist, cell="FAx1_ASAP7_75t_L", slower=3.0)
        for first, second in ((r_case, l_case), (l_case, r_case)):
            document = dict(first, stages=first["stages"] + second["stages"])
            with self.assertRaisesRegex(report.GateError, "gives moderate_fax1_unequal with the netlists "
                                                          f"tests/cases/held_out/moderate_fax1_unequal.v and {netlist}"):
                write_report(run, fax1_document=document)

            # a key of the SPEF alone marked only the slower case's state, which must not pass either
            document = json.loads(json.dumps(document))
            for row in document["stages"]:
                row["slowest"] = row["slowest"] and row["driver_cell"] == "FAx1_ASAP7_75t_L"
            with self.assertRaisesRegex(report.GateError, "with the netlists"):
                write_report(run, fax1_document=document)

        # each case in a file of its own
        with tempfile.TemporaryDirectory() as folder:
            files = Files(folder, run, fax1_document=r_case)
            files.fax1.append(files.write("fax1_l.json", json.dumps(l_case)))
            with self.assertRaisesRegex(report.GateError, f"fax1_l.json gives moderate_fax1_unequal with the netlist "
                                                          f"{netlist} and .*fax1.json with "
                                                          "tests/cases/held_out/moderate_fax1_unequal.v"):
                report.report(files.arguments(), "abc1234")

    def test_fax1_row_without_its_netlist_fails(self):
        document = fax1()
        del document["stages"][3]["verilog"]
        with self.assertRaisesRegex(report.GateError, "fax1.json row 3 lacks verilog"):
            write_report(Run().arc("moderate_inv", INVERTER, (0.01, 0.02)), fax1_document=document)


class Inputs(unittest.TestCase):
    def fails(self, run, message, change=None, fax1_document=None):
        with tempfile.TemporaryDirectory() as folder:
            files = Files(folder, run, fax1_document=fax1_document)
            if change:
                change(files)
            with self.assertRaisesRegex(report.GateError, message):
                report.report(files.arguments(), "abc1234")

    def run_(self):
        return Run().arc("moderate_inv", INVERTER, (0.01, 0.02))

    def test_missing_or_garbled_json_fails(self):
        self.fails(self.run_(), r"dcalc JSON .*dcalc.json is missing", lambda files: files.dcalc.unlink())
        self.fails(self.run_(), r"validate JSON .*validate.json is not JSON",
                   lambda files: files.validate.write_text('{"stages": ['))
        self.fails(self.run_(), r"FAx1 validate JSON .*fax1.json is not JSON",
                   lambda files: files.fax1[0].write_text("{"), fax1_document=fax1())

    def test_dcalc_without_the_ramp_model_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            files = Files(folder, self.run_())
            files.dcalc.write_text(json.dumps(self.run_().dcalc(models=["current"])))
            with self.assertRaisesRegex(report.GateError, "holds no result of the ramp model"):
                report.report(files.arguments(), "abc1234")
        run = self.run_()
        del run.stages[2]["ramp"]
        self.fails(run, "dcalc .* stage 2 holds no result of the ramp model")

    def test_missing_or_garbled_field_fails(self):
        run = self.run_()
        del run.stages[0]["current"]["lumped_delay_ps"]
        self.fails(run, "stage 0 current lacks lumped_delay_ps")
        run = self.run_()
        run.stages[1]["ramp"]["delay_ps"] = "slow"
        self.fails(run, "stage 1 ramp gives delay_ps 'slow'")

        def cost(files):
            document = json.loads(files.dcalc.read_text())
            del document["current_data"]["cpu_seconds"]
            files.dcalc.write_text(json.dumps(document))
        self.fails(self.run_(), "current_data of .*dcalc.json lacks cpu_seconds", cost)

        def corner(files):
            document = json.loads(files.validate.read_text())
            document["corner"] = "ss"
            files.validate.write_text(json.dumps(document))
        self.fails(self.run_(), "is of the corner ss, not tt", corner)

        def transients(files):
            document = json.loads(files.validate.read_text())
            document["transients"] = 4.5
            files.validate.write_text(json.dumps(document))
        self.fails(self.run_(), "gives transients 4.5, which is not a int", transients)

    def test_missing_class_or_limit_fails(self):
        run = self.run_()
        run.arc("other_case", INVERTER, (0.01, 0.02))
        self.fails(run, "case other_case net n1 has no class")
        self.fails(self.run_(), "gives no held_out 'cell_delay_pct'",
                   lambda files: files.accuracy.write_text(ACCURACY.replace("cell_delay_pct = 5.0\n", "")))


class Command(unittest.TestCase):
    def test_command_writes_the_report_and_fails_on_a_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            files = Files(folder, Run().arc("moderate_inv", INVERTER, (0.01, 0.02)), fax1_document=fax1())
            result = subprocess.run(files.command(), capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertTrue(result.stdout.startswith(
                "# Held-out cell delay and sink slew at TT\n\nGenerated by tools/held-out-report at commit "))
            self.assertIn("## FAx1", result.stdout)
            files.dcalc.write_text('{"stages": [')
            result = subprocess.run(files.command(), capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            self.assertRegex(result.stderr, r"held-out-report: dcalc JSON .*dcalc.json is not JSON")
            self.assertEqual(result.stdout, "")


SINK = "sink:moderate_inv/n1/INVx1_ASAP7_75t_R/A_to_Y/rise/u2:A"


def split_run(fixed=True, reference=100.0, tree=104.0, pi=110.0, model=107.0):
    """a rise stage that misses at 6.67 ps, with the other slews equal to ngspice"""
    run = Run(fixed=fixed)
    run.stage("moderate_inv", INVERTER, "A to Y", "rise", SLEWS[0], model, reference, fixed=(tree, pi, 2.5))
    run.stage("moderate_inv", INVERTER, "A to Y", "rise", SLEWS[1], 100.0, 100.0)
    for slew in SLEWS:
        run.stage("moderate_inv", INVERTER, "A to Y", "fall", slew, 100.0, 100.0)
    return run


class Split(unittest.TestCase):
    def test_split_of_one_stage_against_a_hand_calculation(self):
        # reduction (110 - 104) / 100, receivers (104 - 100) / 100, driver model (107 - 104) / 100,
        # and the error (107 - 100) / 100 is the sum of the last two
        rows = table(write_report(split_run()), "Stages that miss")
        self.assertEqual(rows, [[KEY, "+7.00 %", "6.67 ps", "", "not listed", "1.500", "2.000", "4.000", "3.000",
                                 "2.000", "+6.00 %", "+4.00 %", "+3.00 %"]])
        shares = report.gate.split_of(107.0, 100.0, {"tree_delay": 104.0, "pi_delay": 110.0})
        self.assertAlmostEqual(shares["driver"] + shares["receiver"], 0.07, places=12)

    def test_shares_change_sign_with_the_order_of_the_runs(self):
        rows = table(write_report(split_run(tree=97.0, pi=95.0, model=108.0)), "Stages that miss")
        self.assertEqual(rows[0][10:], ["-2.00 %", "-3.00 %", "+11.00 %"])

    def test_report_without_the_fixed_capacitor_runs_says_so(self):
        text = write_report(split_run(fixed=False))
        self.assertEqual(table(text, "Stages that miss")[0][10:], ["not in this run"] * 3)
        self.assertEqual(table(text, "Ceff by stage")[0][7:], ["not in this run"] * 2)
        self.assertIn("did not run the stages into the tree or the pi model with fixed capacitors at the sinks", text)
        self.assertIn("ngspice's Ceff reads not in this run, because validate ran without the fixed-capacitor tree.",
                      text)
        self.assertNotIn("+0.00 %", "".join(" ".join(row[10:]) for row in table(text, "Stages that miss")))

    def test_every_row_or_none_carries_the_fixed_capacitor_runs(self):
        run = split_run()
        del run.rows[2]["fixed_tree"]
        del run.rows[2]["pi"]
        with self.assertRaisesRegex(report.GateError, "row 0 gives the fixed-capacitor runs and .* row 2 does not"):
            write_report(run)
        run = split_run()
        del run.rows[1]["pi"]
        with self.assertRaisesRegex(report.GateError, "row 1 gives fixed_tree without pi"):
            write_report(run)
        run = split_run()
        run.rows[0]["fixed_tree"]["cell_delay_ps"] = "slow"
        with self.assertRaisesRegex(report.GateError, "fixed_tree gives cell_delay_ps 'slow'"):
            write_report(run)
        run = split_run()
        run.rows[0]["fixed_tree"]["ceff_ff"] = 0.0
        with self.assertRaisesRegex(report.GateError, "gives a fixed-capacitor ceff of 0"):
            write_report(run)

    def test_listed_stages_that_pass_or_match_nothing_stand_in_the_table(self):
        other = "stage:strong_inv/n1/INVx1_ASAP7_75t_R/A_to_Y/rise"
        fall = KEY.replace("/rise", "/fall")
        rows = table(write_report(split_run(), pending=f"{fall}   +6.0 % (make validate at abc1234)\n"
                                                       f"{other}   +9.0 % (make validate at abc1234)\n"),
                     "Stages that miss")
        self.assertEqual([(row[0], row[4]) for row in rows],
                         [(fall, "listed, passes"), (KEY, "not listed"), (other, "listed, no stage of this run")])
        self.assertEqual(rows[0][10:], ["+0.00 %", "+0.00 %", "+0.00 %"])
        self.assertEqual(rows[2][1:4] + rows[2][5:], [""] * 11)


class Ceff(unittest.TestCase):
    def test_every_stage_with_the_pi_model_both_ceff_and_ngspice_ceff(self):
        run = split_run()
        run.stages[0]["current"].update(ceff_ff=0.5, extrapolated=True)
        run.stages[0]["ramp"].update(ceff_ff=0.6, extrapolated=True)
        text = write_report(run)
        self.assertEqual(table(text, "Ceff by stage"),
                         [[KEY.replace("/rise", "/fall"), "6.67 ps", "1.500", "2.000", "4.000", "3.000", "2.000",
                           "2.500", "-20.00 %"],
                          [KEY, "6.67 ps", "1.500", "2.000", "4.000", "0.600\\*", "0.500\\*", "2.500", "-80.00 %"]])
        self.assertIn("The tree Ceff lay below the first load index at 1 of the 4 measured slews, of 1 stage, and the "
                      "ramp's Ceff at 1.", text)
        self.assertIn("its worst difference is -80.00 %, on moderate_inv n1 A to Y rise at 6.67 ps.", text)
        self.assertEqual(table(text, "Stages that miss")[0][8:10], ["0.600\\*", "0.500\\*"])
        self.assertIn("1 of them has a tree Ceff below the first load index at their worst slew.", text)

    def test_worst_ceff_difference_in_both_orders(self):
        for first, second, worst in ((2.0, 3.5, "+40.00 %"), (3.5, 2.0, "+40.00 %"), (1.5, 3.0, "-40.00 %")):
            run = split_run()
            run.stages[0]["current"]["ceff_ff"] = first
            run.stages[1]["current"]["ceff_ff"] = second
            self.assertIn(f"its worst difference is {worst}", write_report(run))

    def test_garbled_ceff_fails(self):
        for change, message in ((lambda stage: stage["current"].pop("extrapolated"), "current lacks extrapolated"),
                                (lambda stage: stage["ramp"].update(ceff_ff="low"), "ramp gives ceff_ff 'low'"),
                                (lambda stage: stage.pop("rpi_kohm"), "lacks rpi_kohm"),
                                (lambda stage: stage["current"].update(ceff_ff=-1.0), "gives a Ceff of -1 fF")):
            run = split_run()
            change(run.stages[2])
            with self.subTest(message=message):
                with self.assertRaisesRegex(report.GateError, message):
                    write_report(run)


class Sinks(unittest.TestCase):
    def sink_run(self, first, second):
        run = Run()
        run.stage("moderate_inv", INVERTER, "A to Y", "rise", SLEWS[0], 100.0, 100.0, sinks=[("u2:A", first, 20.0)])
        run.stage("moderate_inv", INVERTER, "A to Y", "rise", SLEWS[1], 100.0, 100.0, sinks=[("u2:A", second, 20.0)])
        for slew in SLEWS:
            run.stage("moderate_inv", INVERTER, "A to Y", "fall", slew, 100.0, 100.0)
        return run

    def test_count_worst_and_misses_in_both_orders(self):
        # errors +15 % and -20 % at the rise sink and none at the fall sink, so the median of the four is 7.5 %
        for first, second, worst, slew in ((23.0, 16.0, "-20.00 %", "13.33 ps"), (16.0, 23.0, "-20.00 %", "6.67 ps"),
                                           (23.0, 17.0, "+15.00 %", "6.67 ps")):
            with self.subTest(first=first, second=second):
                rows = table(write_report(self.sink_run(first, second)), "Sink slews")
                self.assertEqual(rows[0], ["2", "4", "7.50 %", worst, f"{SINK} at {slew}", "1"])
                self.assertEqual(rows[2:], [[SINK, worst, slew, "", "not listed"]])

    def test_just_inside_the_limit_passes(self):
        text = write_report(self.sink_run(22.0, 18.0))
        self.assertEqual(table(text, "Sink slews")[0][-1], "0")
        self.assertIn("No sink of the current model misses, and the pending list names no sink.", text)

    def test_listed_sinks(self):
        other = SINK.replace("u2:A", "u9:A")
        text = write_report(self.sink_run(23.0, 20.0), pending=f"{SINK}   +15.0 % (make validate at abc1234)\n"
                                                               f"{other}   +11.0 % (make validate at abc1234)\n")
        self.assertIn("1 sink misses, and the pending list names 1 of them.", text)
        self.assertEqual(table(text, "Sink slews")[2:], [[SINK, "+15.00 %", "6.67 ps", "", "listed"],
                                                        [other, "", "", "", "listed, no sink of this run"]])

    def test_sinks_that_do_not_pair_up_fail(self):
        run = self.sink_run(20.0, 20.0)
        run.rows[1]["sinks"].append({"pin": "out", "delay_ps": 3.0, "slew_ps": 20.0})
        with self.assertRaisesRegex(report.GateError, "validate measures the sink out of moderate_inv net n1 A to Y "
                                                      "rise at 13.33 ps, for which dcalc gives no slew"):
            write_report(run)
        run = self.sink_run(20.0, 20.0)
        run.stages[0]["current"]["sinks"] = []
        with self.assertRaisesRegex(report.GateError, "validate measures the sink u2:A of .* 6.67 ps"):
            write_report(run)


class TreeCost(unittest.TestCase):
    def test_tree_integration_cost_is_given_and_required(self):
        text = write_report(Run().arc("moderate_inv", INVERTER, (0.01, 0.02)))
        # 3.25 CPU s of the tree against 12.34 CPU s of the current data
        self.assertRegex(text, r"dcalc's integration of the trees in .*dcalc.json took 3.2 CPU s for 8 integrations "
                               r"of 12000 steps in all, 26.34 % of the CPU time of the current data's simulated "
                               r"transients\.")
        with tempfile.TemporaryDirectory() as folder:
            files = Files(folder, Run().arc("moderate_inv", INVERTER, (0.01, 0.02)))
            document = json.loads(files.dcalc.read_text())
            del document["tree_integration"]["steps"]
            files.dcalc.write_text(json.dumps(document))
            with self.assertRaisesRegex(report.GateError, "tree_integration of .*dcalc.json lacks steps"):
                report.report(files.arguments(), "abc1234")


if __name__ == "__main__":
    unittest.main()
