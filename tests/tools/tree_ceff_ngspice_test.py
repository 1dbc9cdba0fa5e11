import json
import pathlib
import subprocess
import sys
import tempfile
import unittest

root = pathlib.Path(__file__).resolve().parents[2]

LIBERTY = root / "lib" / "tt" / "workingload_R_tt.lib"
CASE = "moderate_invx1_chain"
SLEW_PS = 5.0
# rise and fall Ceff must differ by at least this share of the smaller
CLEAR_SHARE = 0.05

# usage: tree_ceff_ngspice_test.py WORKINGLOAD [unittest arguments], where ctest gives the binary
tool = pathlib.Path(sys.argv.pop(1)) if len(sys.argv) > 1 else None


class CheckError(Exception):
    pass


def run(arguments, folder):
    result = subprocess.run([str(tool), *arguments, "--build", str(folder / "build")], cwd=root,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"{' '.join(arguments[:1])} exited {result.returncode}: {result.stderr.strip()}")


def read(path, what):
    if not path.is_file():
        raise CheckError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{what} {path} is not JSON: {error}") from None


def ceff_by_edge(dcalc, validate):
    """{edge: (tree Ceff, ngspice Ceff)} in fF of the case's one stage at the slew"""
    figures = {}
    for stage in dcalc.get("stages", []):
        current = stage.get("current")
        if current is None:
            raise CheckError(f"the stage of {stage.get('edge')} has no current model")
        rows = [row for row in validate.get("stages", [])
                if row.get("slowest") and row.get("net") == stage["net"] and row.get("edge") == stage["edge"]
                and abs(row.get("input_slew_ps", 0) - stage["input_slew_ps"]) < 1e-6]
        if len(rows) != 1:
            raise CheckError(f"{len(rows)} slowest validate rows for the {stage['edge']} stage")
        fixed = rows[0].get("fixed_tree")
        if fixed is None or "ceff_ff" not in fixed:
            raise CheckError(f"the {stage['edge']} row has no fixed-capacitor tree Ceff")
        figures[stage["edge"]] = (current["ceff_ff"], fixed["ceff_ff"])
    if set(figures) != {"rise", "fall"}:
        raise CheckError(f"edges {sorted(figures)} where rise and fall are needed")
    return figures


def check(figures):
    """the tree Ceff of each edge within half the difference of ngspice's rise and fall Ceff"""
    rise, fall = figures["rise"][1], figures["fall"][1]
    difference = abs(rise - fall)
    if not difference >= CLEAR_SHARE * min(rise, fall):
        raise CheckError(f"ngspice's rise Ceff {rise:.4f} fF and fall Ceff {fall:.4f} fF do not differ clearly")
    for edge, (tree, ngspice) in figures.items():
        if not abs(tree - ngspice) < difference / 2:
            raise CheckError(f"{edge}: tree Ceff {tree:.4f} fF against ngspice's {ngspice:.4f} fF, "
                             f"not within half of {difference:.4f} fF")


class Check(unittest.TestCase):
    figures = {"rise": (2.90, 2.88), "fall": (2.60, 2.57)}

    def test_close_figures_pass(self):
        check(self.figures)

    def test_swapped_edges_fail(self):
        swapped = {"rise": (2.60, 2.88), "fall": (2.90, 2.57)}
        with self.assertRaisesRegex(CheckError, "rise: tree Ceff 2.6000 fF"):
            check(swapped)

    def test_just_past_half_the_difference_fails_in_both_directions(self):
        for tree in (2.88 + 0.156, 2.88 - 0.156):
            with self.assertRaisesRegex(CheckError, "not within half"):
                check({"rise": (tree, 2.88), "fall": (2.57, 2.57)})
        check({"rise": (2.88 + 0.154, 2.88), "fall": (2.57, 2.57)})

    def test_edges_that_do_not_differ_fail(self):
        with self.assertRaisesRegex(CheckError, "do not differ clearly"):
            check({"rise": (2.80, 2.80), "fall": (2.80, 2.75)})

    def test_missing_edge_or_row_fails(self):
        stage = {"net": "n1", "edge": "rise", "input_slew_ps": 5.0, "current": {"ceff_ff": 2.9}}
        with self.assertRaisesRegex(CheckError, "0 slowest validate rows"):
            ceff_by_edge({"stages": [stage]}, {"stages": []})
        row = {"net": "n1", "edge": "rise", "input_slew_ps": 5.0, "slowest": True, "fixed_tree": {"ceff_ff": 2.8}}
        with self.assertRaisesRegex(CheckError, r"edges \['rise'\]"):
            ceff_by_edge({"stages": [stage]}, {"stages": [row]})
        with self.assertRaisesRegex(CheckError, "no fixed-capacitor tree Ceff"):
            ceff_by_edge({"stages": [stage]}, {"stages": [dict(row, fixed_tree={})]})

    def test_garbled_json_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "d.json"
            path.write_text("{")
            with self.assertRaisesRegex(CheckError, "is not JSON"):
                read(path, "dcalc JSON")
            with self.assertRaisesRegex(CheckError, "is missing"):
                read(pathlib.Path(folder) / "none.json", "dcalc JSON")


@unittest.skipIf(tool is None, "needs the workingload binary")
class TreeCeffAgainstNgspice(unittest.TestCase):
    def test_tree_ceff_within_half_the_edge_difference(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            nets = root / "tests" / "cases" / "nets"
            stages = folder / "point.stages"
            stages.write_text(f"{nets / (CASE + '.spef')} {nets / (CASE + '.v')} {SLEW_PS:g}\n")
            run(["validate", "--stages", str(stages), "--reduction", "--liberty", str(LIBERTY), "-j", "2",
                 "--json", str(folder / "validate.json")], folder)
            run(["dcalc", "--stages", str(stages), "--liberty", str(LIBERTY), "--whole-swing-receivers", "-j", "2",
                 "--json", str(folder / "dcalc.json")], folder)
            figures = ceff_by_edge(read(folder / "dcalc.json", "dcalc JSON"),
                                   read(folder / "validate.json", "validate JSON"))
            for edge, (tree, ngspice) in figures.items():
                print(f"{CASE} at {SLEW_PS:g} ps {edge}: tree Ceff {tree:.4f} fF, ngspice {ngspice:.4f} fF")
            check(figures)


if __name__ == "__main__":
    unittest.main()
