import importlib.machinery
import importlib.util
import json
import pathlib
import subprocess
import sys
import tempfile
import types
import unittest

root = pathlib.Path(__file__).resolve().parents[2]
GENERATOR = root / "tools" / "held-out-nets"
HELD_OUT = root / "tests" / "cases" / "held_out"

# usage: held_out_nets_test.py WORKINGLOAD [unittest arguments], where ctest gives the binary
tool = pathlib.Path(sys.argv.pop(1)) if len(sys.argv) > 1 else root / "build" / "cmake" / "workingload"

loader = importlib.machinery.SourceFileLoader("held_out_nets", str(GENERATOR))
spec = importlib.util.spec_from_loader("held_out_nets", loader)
generator = importlib.util.module_from_spec(spec)
loader.exec_module(generator)


def table(edge, rows):
    values = ", \\\n".join(f'"{row}"' for row in rows)
    return f"""
        {edge} (t) {{
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ( \\
            {values} \\
          );
        }}"""


def timing(when, rows, fall=None):
    condition = f'when : "{when}";' if when else ""
    return f"""
      timing () {{
        related_pin : "A";
        {condition}{table("rise_transition", rows)}{table("fall_transition", fall or rows)}
      }}"""


def liberty(*groups):
    return f"""library (x) {{
  cell (X) {{
    pin (A) {{
      direction : input;
    }}
    pin (B) {{
      direction : input;
    }}
    pin (Y) {{
      direction : output;
      max_transition : 320;{"".join(groups)}
    }}
  }}
}}
"""


SLOW = ["1, 2, 3", "10, 20, 40", "5, 6, 7"]
FAST = ["1, 2, 3", "8, 16, 32", "5, 6, 7"]

LADDERS = {case: (flavour, plans[0]) for case, flavour, _, plans in generator.CASES if plans[0]["shape"] == "ladder"}


def generate(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), "--tool", str(tool), *arguments],
                          capture_output=True, text=True)


class HeldOutNets(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folders = [tempfile.TemporaryDirectory() for _ in range(2)]
        cls.runs = [generate("--out", folder.name) for folder in cls.folders]

    @classmethod
    def tearDownClass(cls):
        for folder in cls.folders:
            folder.cleanup()

    def files(self, number):
        return {path.name: path.read_bytes() for path in sorted(pathlib.Path(self.folders[number].name).iterdir())}

    def test_two_runs_write_the_same_files(self):
        for run in self.runs:
            self.assertEqual(run.returncode, 0, run.stderr)
        first = self.files(0)
        self.assertTrue(first)
        self.assertEqual(first, self.files(1))
        self.assertEqual(self.runs[0].stdout, self.runs[1].stdout)

    def test_written_again_every_case_is_the_committed_one(self):
        written = self.files(0)
        self.assertEqual(len(written), 2 * len(generator.CASES))
        for name, content in written.items():
            self.assertEqual(content, (HELD_OUT / name).read_bytes(), name)

    def test_distributed_lines_have_equal_sections_and_half_ends(self):
        self.assertGreaterEqual(len(LADDERS), 6)
        for case, (_, plan) in LADDERS.items():
            text = (pathlib.Path(self.folders[0].name) / f"{case}.spef").read_text()
            scale = 1e3 if "*C_UNIT 1 PF" in text else 1.0
            lines = text.splitlines()
            caps = [line.split() for line in lines[lines.index("*CAP") + 1:lines.index("*RES")]]
            resistors = [line.split() for line in lines[lines.index("*RES") + 1:lines.index("*END")]]
            sections = plan["sections"]
            self.assertEqual(len(caps), sections + 1 + plan["sinks"], case)
            self.assertEqual(len(resistors), sections + plan["sinks"], case)
            line = [float(value) * scale for _, _, value in caps[:sections + 1]]
            self.assertEqual(len(set(line[1:-1])), 1, case)
            self.assertAlmostEqual(line[0], line[1] / 2, 12, case)
            self.assertAlmostEqual(line[-1], line[0], 12, case)
            self.assertEqual([float(value) * scale for _, _, value in caps[sections + 1:]],
                             [generator.LADDER_STUB_FF] * plan["sinks"], case)
            self.assertEqual(len({value for _, _, _, value in resistors[:sections]}), 1, case)
            stubs = [near for _, near, _, _ in resistors[sections:]]
            self.assertEqual(stubs.count(f"n1:{sections}"), plan["sinks"] - plan["taps"], case)

    def test_distributed_lines_reach_each_flavour_on_a_weak_and_a_strong_driver(self):
        stages = (HELD_OUT / "held_out.stages").read_text().split()
        sample = (HELD_OUT / "sample.stages").read_text().split()
        for flavour in ("R", "L", "SL"):
            drivers = {plan["driver"] for each, plan in LADDERS.values() if each == flavour}
            self.assertIn("BUFx4f", drivers, flavour)
            self.assertTrue(drivers & {"INVx1", "NAND2xp5"}, flavour)
        for case, (_, plan) in LADDERS.items():
            self.assertIn(plan["class"], ("moderate", "strong"), case)
            self.assertIn(f"{case}.spef", stages)
            self.assertNotIn(f"{case}.spef", sample)

    def test_every_spef_reduces(self):
        folder = pathlib.Path(self.folders[0].name)
        cases = sorted(folder.glob("*.spef"))
        self.assertTrue(cases)
        for spef in cases:
            flavour = spef.stem.split("_")[2].upper()
            verilog = spef.with_suffix(".v")
            pi = folder / "pi.json"
            result = subprocess.run(
                [str(tool), "reduce", "--spef", str(spef), "--verilog", str(verilog),
                 "--liberty", str(root / "lib" / "tt" / f"workingload_{flavour}_tt.lib"), "--json", str(pi)],
                capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, f"{spef.name}: {result.stderr}")
            nets = json.loads(pi.read_text())["nets"]
            declared = [line.split()[1] for line in spef.read_text().splitlines() if line.startswith("*D_NET")]
            self.assertEqual(sorted(each["net"] for each in nets), sorted(declared), spef.name)
            for each in nets:
                for edge in ("rise", "fall"):
                    model = each["models"][edge]
                    self.assertGreater(model["rpi_kohm"], 0, spef.name)
                    self.assertGreater(model["c2_ff"], 0, spef.name)
            pi.unlink()

    def test_each_row_is_of_the_class_its_case_names(self):
        rows = [line for line in self.runs[0].stdout.splitlines() if line.startswith("|")]
        self.assertTrue(rows)
        for line in rows:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            case = cells[0].split("`")[1]
            self.assertEqual(cells[-1], case.split("_")[0], line)

    def test_garbled_arguments_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for arguments in (["--out"], ["--out", folder, "--seed", "3"], ["--out", str(pathlib.Path(folder) / "none")]):
                result = generate(*arguments)
                self.assertNotEqual(result.returncode, 0, arguments)
                self.assertEqual(list(pathlib.Path(folder).iterdir()), [], arguments)
            result = subprocess.run([sys.executable, str(GENERATOR), "--out", folder, "--tool", str(pathlib.Path(folder) / "none")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("cannot run", result.stderr)

    def test_a_changed_net_is_not_rewritten(self):
        with tempfile.TemporaryDirectory() as folder:
            changed = pathlib.Path(folder) / "strong_bufx4f_r_line.spef"
            changed.write_text("*SPEF\n")
            result = generate("--out", folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("never rewritten", result.stderr)
            self.assertEqual(changed.read_text(), "*SPEF\n")
            self.assertEqual([path.name for path in pathlib.Path(folder).iterdir()], [changed.name])


class EstimatedT50(unittest.TestCase):
    def cell(self, text):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "X_ASAP7_75t_R.lib").write_text(text)
            kept = generator.LIBERTY
            generator.LIBERTY = pathlib.Path(folder)
            try:
                return generator.Cell("X", "R")
            finally:
                generator.LIBERTY = kept

    def test_when_groups_give_the_largest_in_either_order(self):
        for groups in ((timing("B", SLOW), timing("!B", FAST)), (timing("!B", FAST), timing("B", SLOW))):
            cell = self.cell(liberty(*groups))
            self.assertEqual(cell.inputs, ["A", "B"])
            self.assertAlmostEqual(cell.t50(3), 30 / 0.8 / 2)

    def test_a_default_group_stands_over_larger_when_groups(self):
        cell = self.cell(liberty(timing("B", SLOW), timing(None, FAST)))
        self.assertAlmostEqual(cell.t50(3), 24 / 0.8 / 2)

    def test_a_load_just_past_the_index_fails(self):
        cell = self.cell(liberty(timing(None, FAST)))
        self.assertAlmostEqual(cell.t50(4), 32 / 0.8 / 2)
        with self.assertRaises(generator.GenerationError):
            cell.t50(4.001)
        with self.assertRaises(generator.GenerationError):
            cell.t50(0.999)

    def test_the_slowest_edge_is_the_larger_of_rise_and_fall(self):
        for rise, fall in ((FAST, SLOW), (SLOW, FAST)):
            cell = self.cell(liberty(timing(None, rise, fall)))
            self.assertAlmostEqual(cell.slowest_edge(20, 3), 30)
            self.assertEqual(cell.max_transition, 320)

    def test_a_garbled_table_fails(self):
        short = timing(None, ["1, 2, 3", "8, 16", "5, 6, 7"])
        whole = liberty(timing(None, FAST))
        for text in (liberty(short), whole.replace("index_2", "index_9"), whole[:-40], liberty(),
                     whole.replace("fall_transition", "fall_power"), whole.replace("max_transition : 320", "")):
            with self.assertRaises(generator.GenerationError):
                self.cell(text)


def drawn(kind, ratio, kohm=20.0, edge=300.0, wire=0.5):
    driver = types.SimpleNamespace(max_transition=320.0, slowest_edge=lambda slew, load: edge)
    return types.SimpleNamespace(plan={"class": kind}, driver=driver, model={"t50": 10.0, "load": 5.0},
                                 ratio=lambda: ratio, resistances=lambda: [kohm], wire=lambda: wire)


class Ladder(unittest.TestCase):
    class Draws:
        def __init__(self, pick):
            self.pick = pick

        def randint(self, low, high):
            return low if self.pick == "low" else high

    def line(self, sections, sinks, taps, pick="low"):
        tree = generator.Tree("u1:Y", "n1")
        generator.ladder(tree, self.Draws(pick), "u1:Y", [f"u{number}:A" for number in range(2, 2 + sinks)],
                         sections, taps)
        return tree

    def test_taps_lie_between_a_quarter_and_three_quarters_of_the_line(self):
        self.assertEqual(self.line(8, 2, 1, "low").edges[-1][:2], ["n1:2", "u3:A"])
        self.assertEqual(self.line(8, 2, 1, "high").edges[-1][:2], ["n1:6", "u3:A"])
        tree = self.line(4, 3, 1)
        self.assertEqual([edge[0] for edge in tree.edges[4:]], ["n1:4", "n1:4", "n1:1"])
        self.assertEqual([tree.caps[node] for node in tree.nodes[:5]], [0.5, 1.0, 1.0, 1.0, 0.5])

    def test_a_line_that_cannot_take_its_receivers_fails(self):
        for sections, sinks, taps in ((3, 2, 1), (0, 1, 0), (8, 1, 1), (8, 0, 0), (8, 2, -1)):
            with self.assertRaises(generator.GenerationError, msg=(sections, sinks, taps)):
                self.line(sections, sinks, taps)
        self.line(1, 1, 0)

    def test_even_significant_keeps_two_digits_in_its_half(self):
        for value, expected in ((0.835, 0.84), (0.825, 0.82), (1.75, 1.8), (1.65, 1.6), (0.995, 1.0), (2.8, 2.8),
                                (0.00155, 0.0016)):
            self.assertAlmostEqual(generator.even_significant(value), expected, 12, value)
        for value in (0.013, 0.29, 0.83, 1.07, 2.5, 9.9, 17.3):
            half = generator.even_significant(value) / 2
            self.assertEqual(generator.significant(half, 2), half, value)


class Fits(unittest.TestCase):
    def test_limits(self):
        fitting = [drawn("moderate", 0.31), drawn("moderate", 1.49), drawn("strong", 1.51),
                   drawn("strong", 2.0, kohm=3.0), drawn("strong", 2.0, kohm=60.0),
                   drawn("strong", 2.0, edge=320.0), drawn("lumped", 0.09, kohm=0.3, wire=0.99)]
        failing = [drawn("moderate", 0.29), drawn("moderate", 1.51), drawn("strong", 1.49),
                   drawn("strong", 2.0, kohm=2.99), drawn("strong", 2.0, kohm=60.01),
                   drawn("strong", 2.0, edge=320.01), drawn("lumped", 0.11, kohm=0.3),
                   drawn("lumped", 0.09, kohm=0.3, wire=1.01)]
        for each in fitting:
            self.assertTrue(generator.fits(each, 213.33), (each.plan, each.ratio()))
        for each in failing:
            self.assertFalse(generator.fits(each, 213.33), (each.plan, each.ratio()))


if __name__ == "__main__":
    unittest.main()
