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
loader = importlib.machinery.SourceFileLoader("opensta_dcalc_report", str(root / "tools" / "opensta-dcalc-report"))
spec = importlib.util.spec_from_loader("opensta_dcalc_report", loader)
tool = importlib.util.module_from_spec(spec)
loader.exec_module(tool)

LIMITS = {"cell_delay_pct": 5.0, "cell_delay_ps": 2.0, "slews_ps": [10.0, 20.0], "index_clearance": 0.1}
CELL = "INVx1_ASAP7_75t_R"
CASES = """# Held-out RC nets

## Cases

| Case | Class |
|---|---|
| `strong_invx1_r_line` | strong |
"""
ACCURACY = """[held_out]
cell_delay_pct = 5.0
cell_delay_ps = 2.0
slews_ps = [10.0, 20.0]
index_clearance = 0.1
sink_slew_pct = 10.0
"""

# ngspice, dcalc and OpenSTA per edge and slew; dcalc skips the fall at 20 ps
DELAYS = {("rise", 10.0): (40.0, 41.0, 46.0), ("rise", 20.0): (50.0, 49.0, 50.5),
          ("fall", 10.0): (30.0, 30.3, 29.0), ("fall", 20.0): (36.0, None, 40.0)}


def held_out_inputs():
    stages, skipped, rows, records = [], [], [], []
    for (edge, slew), (ngspice, ours, theirs) in DELAYS.items():
        base = {"spef": "tests/cases/held_out/strong_invx1_r_line.spef", "net": "n1", "driver": "u1:Y",
                "arc": "A to Y", "edge": edge, "input_slew_ps": slew}
        if ours is None:
            skipped.append(dict(base, reason="Ceff outside index_2"))
        else:
            stages.append(dict(base, driver_cell=CELL, c1_ff=0.5, rpi_kohm=3.0, c2_ff=2.5,
                               current={"delay_ps": ours, "ceff_ff": 1.25 if slew == 10.0 else 2.0,
                                        "extrapolated": slew == 10.0},
                               ramp={"delay_ps": ours - 1, "ceff_ff": 1.75, "extrapolated": False}))
        # a faster state beside the slowest one, which must not be the reference
        rows.append(dict(base, driver_cell=CELL, state="", cell_delay_ps=ngspice, slowest=True))
        rows.append(dict(base, driver_cell=CELL, state="B=1", cell_delay_ps=ngspice - 3, slowest=False))
        records.append({"set": "held_out", "case": "strong_invx1_r_line", "net": "n1", "driver": "u1:Y",
                        "driver_cell": CELL, "arc": "A to Y", "edge": edge, "input_slew_ps": slew,
                        "opensta": {"ceff_ff": 3.0, "delay_ps": theirs, "slew_ps": 20.0}})
    dcalc = {"models": ["current", "ramp"], "stages": stages, "skipped": skipped}
    validate = {"corner": "tt", "stages": rows}
    opensta = {"model": "current", "complete": True, "failures": [], "notes": [], "commit": "abc1234",
               "opensta_version": "3.1.0", "results": records}
    return dcalc, validate, opensta


def study_row(case, net, cell, edge, slew, ngspice, ours, flavour="R"):
    return {"case": case, "net": net, "flavour": flavour, "driver_cell": cell, "arc": "A to Y", "edge": edge,
            "state": "", "slew_ps": slew, "c1_ff": 1.0, "rpi_kohm": 1.0, "c2_ff": 2.0, "ctotal_ff": 3.0,
            "tau_ps": 2.0, "slew_span": 0.8,
            "ngspice": {"cell_delay_ps": ngspice, "driver_slew_ps": 20.0, "state": ""},
            "lumped_delay_ps": ngspice,
            "ramp": {"delay_ps": ngspice, "driver_slew_ps": 16.0, "ceff_ff": 2.5, "extrapolated": False},
            "current": {"state": "", "delay_ps": ours, "matched_delay_ps": ours, "driver_slew_ps": 20.0,
                        "ceff_ff": 2.25, "extrapolated": False}}


def study_inputs():
    rows = [study_row("pi_invx1", "out", CELL, "rise", 20.0, 20.0, 20.4),
            study_row("pi_invx1", "out", CELL, "fall", 20.0, 18.0, 18.1),
            study_row("pi_invx1", "out", CELL, "rise", 40.0, 30.0, 30.0),
            study_row("pi_invx1", "out", "BUFx4f_ASAP7_75t_R", "rise", 20.0, 25.0, 25.0)]
    study = {"facts": {"commit": "98e5b12", "command": "tools/ceff-study --jobs 4", "tool": "t", "jobs": 4,
                       "validate": "run", "slews_ps": [20, 40], "cases": ["pi_invx1", "lumped_bufx4f"],
                       "drivers": {"R": [CELL, "BUFx4f_ASAP7_75t_R"]}, "liberty": []},
             "drivers": {CELL: {"arcs": ["A to Y"], "side_states": 0},
                         "BUFx4f_ASAP7_75t_R": {"arcs": ["A to Y"], "side_states": 0}},
             "rows": rows,
             "not_fitting": [{"case": "lumped_bufx4f", "net": "n1", "flavour": "R",
                              "driver_cell": "BUFx4f_ASAP7_75t_R", "reason": "C1 + C2 lies below the index"}],
             "cost": {"current_data": {}, "flavours": {}}}

    def record(case, net, cell, edge, delay, flavour="R"):
        return {"set": f"nets_{flavour}", "case": case, "net": net, "driver": "u1:Y", "driver_cell": cell,
                "arc": "A to Y", "edge": edge, "input_slew_ps": 20.0,
                "opensta": {"ceff_ff": 3.0, "delay_ps": delay, "slew_ps": 20.0}}

    records = [record("pi_invx1", "out", CELL, "rise", 21.0), record("pi_invx1", "out", CELL, "fall", 17.5),
               record("lumped_bufx4f", "n1", "BUFx4f_ASAP7_75t_R", "rise", 12.0),
               record("pi_invx1", "out", "INVx1_ASAP7_75t_L", "rise", 20.0, "L"),
               record("lumped_new", "n1", CELL, "rise", 20.0)]
    opensta = {"model": "current", "complete": True, "failures": [], "notes": [], "commit": "abc1234",
               "opensta_version": "3.1.0", "results": records}
    return study, opensta


class Files(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()

    def write(self, name, document):
        path = self.folder / name
        path.write_text(document if isinstance(document, str) else json.dumps(document))
        return path


class HeldOutJoin(Files):
    def points(self, opensta=None):
        dcalc, validate, default = held_out_inputs()
        classes = tool.gate.read_classes(self.write("README.md", CASES))
        files = [tool.read_opensta(self.write("opensta.json", opensta or default))]
        return tool.held_out_points([("dcalc.json", dcalc)], [("validate.json", validate)], files, LIMITS, classes)

    def test_each_slew_beside_the_slowest_state(self):
        points, unjoined = self.points()
        self.assertEqual(unjoined, [])
        found = {(entry["edge"], entry["slew"]): (entry["ngspice"], entry["dcalc"], entry["OpenSTA"])
                 for entry in points}
        self.assertEqual(found, DELAYS)
        self.assertEqual({entry["class"] for entry in points}, {"strong"})
        skipped = [entry for entry in points if entry["dcalc"] is None]
        self.assertEqual(skipped[0]["reason"], "Ceff outside index_2")

    def test_figures(self):
        points, _ = self.points()
        result = tool.figures(points, LIMITS)
        self.assertEqual(result["points"], 4)
        # dcalc: +2.5 %, -2 %, +1 %, and no delay at the fall at 20 ps
        self.assertEqual(result["dcalc"]["measured"], 3)
        self.assertAlmostEqual(result["dcalc"]["median"], 0.02)
        self.assertAlmostEqual(result["dcalc"]["worst"][0], 0.025)
        self.assertEqual(result["dcalc"]["misses"], 1)
        # OpenSTA: +15 %, +1 %, -3.33 %, +11.1 %, of which 6 ps and 4 ps pass both limits
        self.assertEqual(result["OpenSTA"]["measured"], 4)
        self.assertAlmostEqual(result["OpenSTA"]["worst"][0], 0.15)
        self.assertAlmostEqual(result["OpenSTA"]["median"], (1 / 30 + 4 / 36) / 2)
        self.assertEqual(result["OpenSTA"]["misses"], 2)
        self.assertEqual(result["closer"], {"dcalc": 2, "OpenSTA": 1})
        self.assertEqual(result["ties"], 0)

    def test_a_stage_that_opensta_does_not_give_is_listed(self):
        _, _, opensta = held_out_inputs()
        opensta["results"] = opensta["results"][1:]
        points, unjoined = self.points(opensta)
        self.assertEqual(len(points), 3)
        self.assertEqual(unjoined, [f"{CELL}, strong_invx1_r_line net n1 A to Y rise at 10 ps, which OpenSTA does "
                                    "not give"])

    def test_a_stage_that_only_opensta_gives_is_listed(self):
        _, _, opensta = held_out_inputs()
        opensta["results"].append(dict(opensta["results"][0], net="n2"))
        _, unjoined = self.points(opensta)
        self.assertEqual(len(unjoined), 1)
        self.assertIn("net n2 A to Y rise at 10 ps, which OpenSTA gives and dcalc and validate do not", unjoined[0])


class StudyJoin(Files):
    def test_own_driver_at_the_opensta_slew_and_the_pairs_left_over(self):
        study, opensta = study_inputs()
        study = tool.study_report.read_study(self.write("study.json", study))
        points, unjoined = tool.study_points(study, [tool.read_opensta(self.write("opensta.json", opensta))])
        found = {(entry["edge"], entry["slew"]): (entry["ngspice"], entry["dcalc"], entry["OpenSTA"])
                 for entry in points}
        self.assertEqual(found, {("rise", 20.0): (20.0, 20.4, 21.0), ("fall", 20.0): (18.0, 18.1, 17.5)})
        # tau 2 ps against t50 of 16 / 0.8 / 2 = 10 ps
        self.assertEqual({entry["class"] for entry in points}, {"below 0.3"})
        self.assertEqual(len(unjoined), 3)
        self.assertIn("BUFx4f_ASAP7_75t_R, lumped_bufx4f net n1 (A to Y rise), because the study left the pair "
                      "out, C1 + C2 lies below the index", unjoined)
        self.assertIn("INVx1_ASAP7_75t_L, pi_invx1 net out (A to Y rise), because the study ran no driver "
                      "INVx1_ASAP7_75t_L", unjoined)
        self.assertIn(f"{CELL}, lumped_new net n1 (A to Y rise), because the study ran no such case", unjoined)


def entry(ngspice, ours, theirs):
    return {"ngspice": ngspice, "dcalc": ours, "OpenSTA": theirs}


class Closer(unittest.TestCase):
    def test_unequal_errors_in_both_orders(self):
        self.assertEqual(tool.closer(entry(100.0, 101.0, 103.0)), "dcalc")
        self.assertEqual(tool.closer(entry(100.0, 103.0, 101.0)), "OpenSTA")
        self.assertEqual(tool.closer(entry(100.0, 97.0, 101.0)), "OpenSTA")
        self.assertEqual(tool.closer(entry(100.0, 101.0, 97.0)), "dcalc")
        self.assertIsNone(tool.closer(entry(100.0, 102.0, 98.0)))
        self.assertIsNone(tool.closer(entry(100.0, None, 100.0)))

    def test_the_count_and_the_verdict_in_both_orders(self):
        points = [entry(100.0, 101.0, 103.0), entry(100.0, 101.0, 104.0), entry(100.0, 103.0, 101.0)]
        result = tool.figures(points, LIMITS)
        self.assertEqual(result["closer"], {"dcalc": 2, "OpenSTA": 1})
        self.assertIn("dcalc is the closer tool there by count", tool.verdict_text("the set", result))
        swapped = [entry(item["ngspice"], item["OpenSTA"], item["dcalc"]) for item in points]
        result = tool.figures(swapped, LIMITS)
        self.assertEqual(result["closer"], {"dcalc": 1, "OpenSTA": 2})
        self.assertIn("OpenSTA is the closer tool there by count", tool.verdict_text("the set", result))
        result = tool.figures(points[:1] + swapped[:1], LIMITS)
        self.assertIn("Neither tool is closer by count", tool.verdict_text("the set", result))

    def test_worst_error_of_largest_magnitude_in_both_orders(self):
        for points in ([entry(100.0, 96.0, 100.0), entry(100.0, 105.0, 100.0)],
                       [entry(100.0, 105.0, 100.0), entry(100.0, 96.0, 100.0)]):
            self.assertAlmostEqual(tool.figures(points, LIMITS)["dcalc"]["worst"][0], 0.05)

    def test_a_miss_just_past_each_limit(self):
        self.assertFalse(tool.misses(104.99, 100.0, LIMITS))
        self.assertTrue(tool.misses(105.01, 100.0, LIMITS))
        self.assertFalse(tool.misses(95.01, 100.0, LIMITS))
        self.assertTrue(tool.misses(94.99, 100.0, LIMITS))
        self.assertFalse(tool.misses(11.99, 10.0, LIMITS))
        self.assertTrue(tool.misses(12.01, 10.0, LIMITS))
        self.assertTrue(tool.misses(7.99, 10.0, LIMITS))


class BadInput(Files):
    def test_opensta_json_missing_garbled_or_from_a_failed_run(self):
        _, _, opensta = held_out_inputs()
        with self.assertRaisesRegex(tool.ReportError, "OpenSTA JSON .* is missing"):
            tool.read_opensta(self.folder / "absent.json")
        with self.assertRaisesRegex(tool.ReportError, "is not JSON"):
            tool.read_opensta(self.write("garbled.json", "{\"results\": ["))
        with self.assertRaisesRegex(tool.ReportError, "comes from a run that failed: sta exited 1"):
            tool.read_opensta(self.write("failed.json", dict(opensta, complete=False, failures=["sta exited 1"])))
        broken = json.loads(json.dumps(opensta))
        broken["results"][2]["opensta"]["delay_ps"] = "fast"
        with self.assertRaisesRegex(tool.ReportError, "result 2 opensta gives delay_ps 'fast'"):
            tool.read_opensta(self.write("broken.json", broken))
        with self.assertRaisesRegex(tool.ReportError, "compares the model 'ramp'"):
            tool.read_opensta(self.write("ramp.json", dict(opensta, model="ramp")))

    def test_the_command_fails_with_its_message(self):
        dcalc, validate, opensta = held_out_inputs()
        study, nets = study_inputs()
        paths = {"dcalc": self.write("dcalc.json", dcalc), "validate": self.write("validate.json", validate),
                 "held_out": self.write("held_out.json", opensta), "nets": self.write("nets.json", nets),
                 "study": self.write("study.json", study), "accuracy": self.write("accuracy.toml", ACCURACY),
                 "cases": self.write("README.md", CASES)}

        def run(**changed):
            chosen = dict(paths, **changed)
            return subprocess.run([sys.executable, str(root / "tools" / "opensta-dcalc-report"),
                                   "--dcalc", str(chosen["dcalc"]), "--validate", str(chosen["validate"]),
                                   "--run", "make validate at abc1234", "--opensta", str(chosen["held_out"]),
                                   str(chosen["nets"]), "--study", str(chosen["study"]),
                                   "--accuracy", str(chosen["accuracy"]), "--cases", str(chosen["cases"])],
                                  capture_output=True, text=True)

        result = run()
        self.assertEqual(result.returncode, 0, result.stderr)
        first = result.stdout.splitlines()[2]
        self.assertTrue(first.startswith("Generated by tools/opensta-dcalc-report at commit "))
        for name in ("dcalc.json", "validate.json", "held_out.json", "nets.json", "study.json",
                     "make validate at abc1234", "tools/ceff-study --jobs 4", "tools/opensta-compare at abc1234"):
            self.assertIn(name, first)
        self.assertIn("dcalc is the closer tool there by count", result.stdout)

        for changed, message in (({"study": self.folder / "absent.json"}, "study .* is missing"),
                                 ({"validate": self.write("bad.json", "[1, 2")},
                                  "validate JSON .* is not JSON"),
                                 ({"nets": self.folder / "absent.json"}, "OpenSTA JSON .* is missing"),
                                 ({"cases": self.write("empty.md", "# Held-out RC nets\n")}, ".* has no section Cases")):
            with self.subTest(message=message):
                result = run(**changed)
                self.assertNotEqual(result.returncode, 0)
                self.assertRegex(result.stderr, "opensta-dcalc-report: " + message)


class WorstCeff(Files):
    def text(self, change=None):
        dcalc, validate, opensta = held_out_inputs()
        study, nets = study_inputs()
        if change:
            change(dcalc, opensta)
        arguments = argparse.Namespace(
            dcalc=self.write("dcalc.json", dcalc), validate=self.write("validate.json", validate),
            run="make validate at abc1234", opensta=[self.write("held_out.json", opensta), self.write("nets.json", nets)],
            study=self.write("study.json", study), accuracy=self.write("accuracy.toml", ACCURACY),
            cases=self.write("README.md", CASES))
        return tool.report(arguments, "abc1234")

    def rows(self, text):
        lines = text.split("| Part | Tool | Worst stage |", 1)[1].split("\n\n", 1)[0].splitlines()[2:]
        return [[cell.strip() for cell in line.strip("|").split(" | ")] for line in lines]

    def test_pi_model_and_every_ceff_at_each_worst_stage(self):
        # dcalc's worst held-out stage is the rise at 10 ps (+2.5 %), OpenSTA's the same (+15 %), and on the
        # development nets both tools' worst is the rise at 20 ps
        held_out = f"{CELL}, strong_invx1_r_line n1 A to Y rise at 10 ps"
        development = f"{CELL}, pi_invx1 out A to Y rise at 20 ps"
        text = self.text()
        self.assertEqual(self.rows(text), [
            ["held-out", "dcalc", held_out, "0.500", "3.000", "2.500", "1.750", "1.250\\*", "3.000"],
            ["held-out", "OpenSTA", held_out, "0.500", "3.000", "2.500", "1.750", "1.250\\*", "3.000"],
            ["development", "dcalc", development, "1.000", "1.000", "2.000", "2.500", "2.250", "3.000"],
            ["development", "OpenSTA", development, "1.000", "1.000", "2.000", "2.500", "2.250", "3.000"]])
        self.assertIn("A Ceff marked \\* lay below the first load index", text)

    def test_worst_stage_that_dcalc_skipped_says_so(self):
        def slower(dcalc, opensta):
            opensta["results"][3]["opensta"]["delay_ps"] = 45.0
            opensta["results"][3]["opensta"]["ceff_ff"] = 4.5
        rows = self.rows(self.text(slower))
        self.assertEqual(rows[1], ["held-out", "OpenSTA", f"{CELL}, strong_invx1_r_line n1 A to Y fall at 20 ps",
                                   "dcalc gives no stage", "", "", "", "", "4.500"])

    def test_missing_or_garbled_ceff_fails(self):
        def without_ramp(dcalc, opensta):
            del dcalc["stages"][0]["ramp"]

        def flag(dcalc, opensta):
            dcalc["stages"][1]["current"]["extrapolated"] = 1

        def opensta_ceff(dcalc, opensta):
            del opensta["results"][2]["opensta"]["ceff_ff"]

        for change, message in ((without_ramp, "stage of strong_invx1_r_line net n1 A to Y rise at 10 ps lacks ramp"),
                                (flag, "current gives extrapolated 1, which is not a bool"),
                                (opensta_ceff, "result 2 opensta lacks ceff_ff")):
            with self.subTest(message=message):
                with self.assertRaisesRegex(tool.ReportError, message):
                    self.text(change)


if __name__ == "__main__":
    unittest.main()
