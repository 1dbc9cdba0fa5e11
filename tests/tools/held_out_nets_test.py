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
