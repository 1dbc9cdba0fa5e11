import importlib.machinery
import importlib.util
import json
import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

root = pathlib.Path(__file__).resolve().parents[2]
loader = importlib.machinery.SourceFileLoader("opensta_compare", str(root / "tools" / "opensta-compare"))
spec = importlib.util.spec_from_loader("opensta_compare", loader)
tool = importlib.util.module_from_spec(spec)
loader.exec_module(tool)

LIMITS = {"ceff_pct": 5.0, "stage_delay_pct": 5.0, "stage_delay_ps": 1.0}
SPEF = "/cases/two_states.spef"


def group(edge, ceff, delay, slew):
    line = {"^": "A ^ -> Y ^", "v": "A v -> Y v"}[edge]
    return (f"Library: workingload_R_tt\nCell: MAJx2_ASAP7_75t_R\n{line}\n"
            f"Pi model C2=0.5443 Rpi=0.0666 C1=2.3835, Ceff={ceff}\nP = 1.0000 V = 0.7000 T = 25.0000\n"
            f"Table value = {delay}\nPVT scale factor = 1.0000\nDelay = {delay}\n\n"
            f"Table value = {slew}\nSlew = {slew}\nDriver waveform slew = {slew}\n\n"
            ".............................................\n\n")


# two `when` groups of A to Y rising whose delays differ, and one falling group
FAST = group("^", "2.9030", "30.7381", "19.4220")
SLOW = group("^", "2.9036", "30.9813", "18.9548")
FALL = group("v", "2.8988", "34.4373", "17.2369")


def report(*groups):
    return "slew 20\narc u1/A u1/Y\n" + "".join(groups)


def stage(edge="rise", ceff=2.9036, delay=30.9813, net="n1", reason=None):
    entry = {"spef": SPEF, "net": net, "driver": "u1:Y", "driver_cell": "MAJx2_ASAP7_75t_R", "arc": "A to Y",
             "edge": edge, "input_slew_ps": 20.0}
    if reason:
        entry["reason"] = reason
    else:
        entry["current"] = {"ceff_ff": ceff, "delay_ps": delay, "driver_slew_ps": 19.0}
    return entry


class ReadReport(unittest.TestCase):
    def test_the_group_with_the_largest_delay_in_either_order(self):
        for text in (report(FAST, SLOW, FALL), report(SLOW, FAST, FALL)):
            with self.subTest(first=text.splitlines()[6]):
                groups = tool.parse_report(text)
                self.assertEqual(len(groups[("20", "u1/A", "u1/Y", "rise")]), 2)
                self.assertEqual(tool.slowest(groups[("20", "u1/A", "u1/Y", "rise")]), (2.9036, 30.9813, 18.9548))
                self.assertEqual(tool.slowest(groups[("20", "u1/A", "u1/Y", "fall")]), (2.8988, 34.4373, 17.2369))

    def test_the_first_group_on_a_tie(self):
        self.assertEqual(tool.slowest([(1.0, 30.0, 10.0), (2.0, 30.0, 20.0)]), (1.0, 30.0, 10.0))
        self.assertEqual(tool.slowest([(2.0, 30.0, 20.0), (1.0, 30.0, 10.0)]), (2.0, 30.0, 20.0))

    def test_a_report_without_a_ceff_line_fails(self):
        text = report(re.sub(r"Pi model .*\n", "", SLOW), FALL)
        with self.assertRaisesRegex(tool.CheckError, "a group of u1/A to u1/Y rise at 20 ps has no Ceff line"):
            tool.parse_report(text)

    def test_a_block_that_cannot_be_parsed_fails(self):
        for broken, message in ((SLOW.replace("Delay = 30.9813", "Delay = 30.98 ps"), "unparsed line: Delay"),
                                (SLOW.replace("Delay = 30.9813", "Delay = abc"), "unparsed number 'abc'"),
                                (SLOW.replace("Ceff=2.9036", "Ceff 2.9036"), "unparsed pi model"),
                                (SLOW.replace("Slew = 18.9548", "Slew = nan"), "non-finite number"),
                                (SLOW.replace("A ^ -> Y ^", "B ^ -> Y ^"), "under the arc")):
            with self.subTest(message=message):
                with self.assertRaisesRegex(tool.CheckError, message):
                    tool.parse_report(report(broken, FALL))

    def test_complaint_or_empty_report_fails(self):
        with self.assertRaisesRegex(tool.CheckError, "OpenSTA complained"):
            tool.parse_report("Warning: pin u9/A not found.\n" + report(SLOW, FALL))
        with self.assertRaisesRegex(tool.CheckError, "no timing group"):
            tool.parse_report("slew 20\n")
        with self.assertRaisesRegex(tool.CheckError, "arc before any slew"):
            tool.parse_report(report(SLOW, FALL).removeprefix("slew 20\n"))


class Limits(unittest.TestCase):
    def test_ceff_just_inside_and_just_past_in_both_directions(self):
        self.assertTrue(tool.ceff_within(2.9 * 1.0499, 2.9, LIMITS))
        self.assertFalse(tool.ceff_within(2.9 * 1.0501, 2.9, LIMITS))
        self.assertTrue(tool.ceff_within(2.9 * 0.9501, 2.9, LIMITS))
        self.assertFalse(tool.ceff_within(2.9 * 0.9499, 2.9, LIMITS))

    def test_delay_by_share_where_the_share_is_the_larger(self):
        self.assertTrue(tool.delay_within(40 * 1.0499, 40, LIMITS))
        self.assertFalse(tool.delay_within(40 * 1.0501, 40, LIMITS))
        self.assertTrue(tool.delay_within(40 * 0.9501, 40, LIMITS))
        self.assertFalse(tool.delay_within(40 * 0.9499, 40, LIMITS))

    def test_delay_by_picoseconds_where_they_are_the_larger(self):
        self.assertTrue(tool.delay_within(10.999, 10, LIMITS))
        self.assertFalse(tool.delay_within(11.001, 10, LIMITS))
        self.assertTrue(tool.delay_within(9.001, 10, LIMITS))
        self.assertFalse(tool.delay_within(8.999, 10, LIMITS))


class Compare(unittest.TestCase):
    def setUp(self):
        self.report = tool.parse_report(report(FAST, SLOW, FALL))

    def judged(self, stages):
        results = tool.compare("two_states", stages, self.report, LIMITS, SPEF)
        return {key: tool.verdict(entries, LIMITS) for key, entries in results.items()}

    def test_agreement_against_the_slowest_group(self):
        verdicts = self.judged([stage(), stage("fall", 2.8988, 34.4373)])
        self.assertEqual(list(verdicts), ["opensta:two_states/n1/MAJx2_ASAP7_75t_R"])
        self.assertFalse(verdicts["opensta:two_states/n1/MAJx2_ASAP7_75t_R"]["miss"])

    def test_the_faster_group_is_not_the_reference(self):
        # 30.7381 ps lies 0.24 ps from the slow group, so only the Ceff tells: 5.2 % off the slow group's
        verdicts = self.judged([stage(ceff=2.9036 * 1.052), stage("fall", 2.8988, 34.4373)])
        self.assertTrue(verdicts["opensta:two_states/n1/MAJx2_ASAP7_75t_R"]["miss"])

    def test_worst_figures_and_a_skipped_stage(self):
        verdicts = self.judged([stage(ceff=2.9036 * 1.02, delay=30.9813 + 0.5),
                                stage("fall", 2.8988 * 0.9, 34.4373 * 1.08)])
        judged = verdicts["opensta:two_states/n1/MAJx2_ASAP7_75t_R"]
        self.assertTrue(judged["miss"])
        self.assertAlmostEqual(judged["ceff"][2], -10.0, places=6)
        self.assertIn("fall", judged["ceff"][1])
        self.assertAlmostEqual(judged["delay"][2], 8.0, places=6)
        skipped = self.judged([stage(reason="Ceff outside index_2"), stage("fall", 2.8988, 34.4373)])
        self.assertTrue(skipped["opensta:two_states/n1/MAJx2_ASAP7_75t_R"]["miss"])
        self.assertIn("dcalc gives no stage", tool.figure(skipped["opensta:two_states/n1/MAJx2_ASAP7_75t_R"]))

    def test_a_net_that_opensta_does_not_report_fails(self):
        with self.assertRaisesRegex(tool.CheckError, "OpenSTA does not report net n2"):
            self.judged([stage(), stage(net="n2") | {"driver": "u2:Y"}])
        with self.assertRaisesRegex(tool.CheckError, "OpenSTA does not report net n1"):
            self.judged([stage() | {"input_slew_ps": 40.0}])


class Joined(unittest.TestCase):
    def test_both_tools_per_arc_edge_and_slew(self):
        report_groups = tool.parse_report(report(FAST, SLOW, FALL))
        results = tool.compare("two_states", [stage(), stage("fall", reason="Ceff outside index_2")],
                               report_groups, LIMITS, SPEF)
        records = [tool.joined_record("nets_R", entry) for entries in results.values() for entry in entries]
        self.assertEqual(len(records), 2)
        rise, fall = records
        self.assertEqual((rise["set"], rise["case"], rise["net"], rise["driver_cell"], rise["arc"], rise["edge"],
                          rise["input_slew_ps"]), ("nets_R", "two_states", "n1", "MAJx2_ASAP7_75t_R", "A to Y",
                                                   "rise", 20.0))
        self.assertEqual(rise["opensta"], {"ceff_ff": 2.9036, "delay_ps": 30.9813, "slew_ps": 18.9548})
        self.assertEqual(rise["dcalc"]["delay_ps"], 30.9813)
        self.assertIsNone(fall["dcalc"])
        self.assertEqual(fall["reason"], "Ceff outside index_2")
        self.assertEqual(fall["opensta"]["delay_ps"], 34.4373)

    def test_the_file_says_whether_the_run_failed(self):
        with tempfile.TemporaryDirectory() as directory:
            path = pathlib.Path(directory) / "out" / "joined.json"
            tool.write_joined(path, {"commit": "abc"}, [], ["sta exited 1"], [])
            document = json.loads(path.read_text())
            self.assertFalse(document["complete"])
            self.assertEqual(document["failures"], ["sta exited 1"])
            self.assertEqual(document["commit"], "abc")


class Gate(unittest.TestCase):
    KEY = "opensta:two_states/n1/MAJx2_ASAP7_75t_R"
    MISS = {"miss": True, "ceff": (2.0, "A to Y rise at 20 ps", 10.0, 3.2, 2.9), "delay": None, "skipped": [],
            "stages": 2}
    AGREE = {"miss": False, "ceff": (0.1, "A to Y rise at 20 ps", 0.5, 2.91, 2.9), "delay": None, "skipped": [],
             "stages": 2}

    def test_an_unlisted_miss_fails(self):
        _, failures = tool.gate({self.KEY: self.MISS}, {}, {"two_states"}, True)
        self.assertEqual(len(failures), 1)
        self.assertIn("no row of the pending list names it", failures[0])

    def test_a_listed_miss_passes(self):
        lines, failures = tool.gate({self.KEY: self.MISS}, {self.KEY: "reason"}, {"two_states"}, True)
        self.assertEqual(failures, [])
        self.assertIn("listed difference", lines[0])

    def test_a_listed_case_that_agrees_fails(self):
        _, failures = tool.gate({self.KEY: self.AGREE}, {self.KEY: "reason"}, {"two_states"}, True)
        self.assertEqual(len(failures), 1)
        self.assertIn("agrees with OpenSTA", failures[0])

    def test_a_listed_row_that_matches_nothing(self):
        other = "opensta:other_case/n1/INVx1_ASAP7_75t_R"
        _, failures = tool.gate({}, {other: "reason"}, {"two_states"}, True)
        self.assertIn("matches no stage", failures[0])
        _, failures = tool.gate({}, {other: "reason"}, {"two_states"}, False)
        self.assertEqual(failures, [])
        _, failures = tool.gate({}, {other: "reason"}, {"other_case"}, False)
        self.assertIn("matches no stage", failures[0])

    def test_pending_rows_must_name_case_net_and_cell(self):
        with tempfile.TemporaryDirectory() as directory:
            path = pathlib.Path(directory) / "pending"
            path.write_text(f"{self.KEY}   reason\nstage:a/b/c/d/rise   other\n")
            self.assertEqual(tool.read_pending(path), {self.KEY: "reason"})
            path.write_text("opensta:two_states/n1   reason\n")
            with self.assertRaisesRegex(tool.CheckError, "is not opensta:CASE/NET/CELL"):
                tool.read_pending(path)
            with self.assertRaisesRegex(tool.CheckError, "is missing"):
                tool.read_pending(pathlib.Path(directory) / "absent")


# Liberty tables for the hand calculation

def cell_text(liberty, cell):
    text = liberty.read_text()
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def table(text, name):
    match = re.search(name + r" \(\w+\) \{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);\s*"
                      r"values \((.*?)\);", text, re.DOTALL)
    if not match:
        raise AssertionError(f"no table {name}")
    slews = [float(value) for value in match.group(1).split(",")]
    loads = [float(value) for value in match.group(2).split(",")]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", match.group(3))]
    return slews, loads, rows


def bilinear(grid, slew, load):
    slews, loads, rows = grid
    i = max(index for index in range(len(slews) - 1) if slews[index] <= slew)
    j = max(index for index in range(len(loads) - 1) if loads[index] <= load)
    s = (slew - slews[i]) / (slews[i + 1] - slews[i])
    c = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - s) * (1 - c) * rows[i][j] + s * (1 - c) * rows[i + 1][j] + (1 - s) * c * rows[i][j + 1]
            + s * c * rows[i + 1][j + 1])


# INVx1_R at 30 ps, between the slew indices 20 and 40 ps, into tests/cases/nets/lumped_invx1_no_resistance:
# 2.5 fF of wire with no resistance and one INVx1_R pin. OpenSTA's Ceff must be the whole load and its
# delay the table's at that load, rising output from cell_rise with the pin's rise capacitance.
class LumpedNetByHand(unittest.TestCase):
    LIBERTY = root / "lib" / "tt" / "workingload_R_tt.lib"
    CASE = root / "tests" / "cases" / "nets" / "lumped_invx1_no_resistance"
    WIRE_FF = 2.5
    SLEW_PS = 30.0

    def test_ceff_is_the_total_load_and_delay_the_table(self):
        sta = shutil.which("sta")
        self.assertIsNotNone(sta, "no sta on PATH")
        for path in (self.LIBERTY, self.CASE.with_suffix(".spef"), self.CASE.with_suffix(".v")):
            self.assertTrue(path.is_file(), f"missing file {path}")
        environment = dict(os.environ, WORKINGLOAD_LIBERTY=str(self.LIBERTY),
                           WORKINGLOAD_VERILOG=str(self.CASE.with_suffix(".v")), WORKINGLOAD_TOP=self.CASE.name,
                           WORKINGLOAD_SPEF=str(self.CASE.with_suffix(".spef")),
                           WORKINGLOAD_SLEW_PS=f"{self.SLEW_PS:g}", WORKINGLOAD_ARCS="u1/A u1/Y")
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(root / "sta" / "dcalc.tcl")],
                                capture_output=True, text=True, env=environment)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        groups = tool.parse_report(result.stdout + result.stderr)

        cell = cell_text(self.LIBERTY, "INVx1_ASAP7_75t_R")
        pin = {edge: float(re.search(rf"{edge}_capacitance : (\S+);", cell).group(1)) for edge in ("rise", "fall")}
        tables = {edge: table(cell, f"cell_{edge}") for edge in ("rise", "fall")}
        expected = {edge: bilinear(tables[edge], self.SLEW_PS, self.WIRE_FF + pin[edge]) for edge in ("rise", "fall")}
        self.assertGreater(abs(expected["rise"] - expected["fall"]), 0.5, "the edges would not tell a swap")
        for edge in ("rise", "fall"):
            ceff, delay, _ = tool.slowest(groups[(f"{self.SLEW_PS:g}", "u1/A", "u1/Y", edge)])
            print(f"{edge}: OpenSTA Ceff {ceff:.4f} fF, delay {delay:.4f} ps; total {self.WIRE_FF + pin[edge]:.4f} fF, "
                  f"table {expected[edge]:.4f} ps")
            self.assertAlmostEqual(ceff, self.WIRE_FF + pin[edge], delta=1e-4)
            self.assertAlmostEqual(delay, expected[edge], delta=2e-3)


if __name__ == "__main__":
    unittest.main()
