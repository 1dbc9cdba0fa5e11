import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

root = pathlib.Path(__file__).resolve().parents[2]

# written by the writer, which the unit test LibertyWriter.ReceiverReadersFixtureIsWhatTheWriterWrites holds it to
FIXTURE = root / "tests" / "cases" / "liberty" / "receiver_made_up.lib"
FIXTURE_CELL = "RECEIVER_MADE_UP_X1"
FIXTURE_PINS = ("A", "B")
COMMITTED = [root / "lib" / "tt" / "INVx1_ASAP7_75t_R.lib", root / "lib" / "tt" / "NAND2xp5_ASAP7_75t_R.lib"]
COMMITTED_CELLS = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
TABLES = ("receiver_capacitance1_rise", "receiver_capacitance1_fall",
          "receiver_capacitance2_rise", "receiver_capacitance2_fall")
END = "end of script"

# usage: receiver_liberty_readers_test.py WORKINGLOAD [unittest arguments], where ctest gives the binary
tool = pathlib.Path(sys.argv.pop(1)) if len(sys.argv) > 1 else None

COMPLAINT = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)
STA_CELL = re.compile(r"^cell (\S+)/(\S+)$")
YOSYS_IMPORTED = re.compile(r"^Imported (\d+) cell types from liberty file\.$")
RECEIVER_GROUP = re.compile(r"^\s*receiver_capacitance \(\) \{$", re.MULTILINE)


class CheckError(Exception):
    pass


def complaints(text):
    return [line.strip() for line in text.splitlines() if COMPLAINT.match(line)]


def check_quiet(reader, text):
    found = complaints(text)
    if found:
        raise CheckError(f"{reader} complained: {found[0]}" + (f" and {len(found) - 1} more" if len(found) > 1 else ""))


def opensta_cells(text):
    """the cells that the script listed, and a failure when it stopped before its end"""
    check_quiet("OpenSTA", text)
    lines = text.splitlines()
    if END not in lines:
        raise CheckError(f"OpenSTA stopped before the end of its script: {text.strip()[-400:]}")
    cells = []
    for line in lines[:lines.index(END)]:
        match = STA_CELL.match(line)
        if match is None:
            raise CheckError(f"unparsed OpenSTA line: {line}")
        cells.append(match.group(2))
    return cells


def yosys_count(text):
    """the cell types that read_liberty imported, over all files of the run"""
    check_quiet("Yosys", text)
    if not any(line.startswith("End of script.") for line in text.splitlines()):
        raise CheckError(f"Yosys stopped before the end of its script: {text.strip()[-400:]}")
    counts = [int(match.group(1)) for match in map(YOSYS_IMPORTED.match, text.splitlines()) if match]
    if not counts:
        raise CheckError("Yosys imported no cell")
    return sum(counts)


def run_opensta(liberty, folder):
    sta = shutil.which("sta")
    if sta is None:
        raise CheckError("no sta on PATH")
    script = folder / "read.tcl"
    script.write_text("".join(f"read_liberty {{{path}}}\n" for path in liberty)
                      + "foreach cell [get_lib_cells */*] { puts \"cell [get_full_name $cell]\" }\n"
                      + f"puts \"{END}\"\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise CheckError(f"sta exited {result.returncode}: {text.strip()[-400:]}")
    return opensta_cells(text)


def run_yosys(liberty):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise CheckError("no yosys on PATH")
    commands = "; ".join(f"read_liberty -lib {path}" for path in liberty)
    result = subprocess.run([yosys, "-p", commands], capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise CheckError(f"yosys exited {result.returncode}: {text.strip()[-400:]}")
    return yosys_count(text)


def merge(inputs, output):
    if tool is None or not os.access(tool, os.X_OK):
        raise CheckError(f"no workingload binary given or not executable: {tool}")
    result = subprocess.run([str(tool), "merge", "--name", "receiver_merged", "--out", str(output)]
                            + [str(path) for path in inputs], capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"workingload merge exited {result.returncode}: {result.stderr.strip()}")


def receiver_groups(text):
    return len(RECEIVER_GROUP.findall(text))


def broken(text, table, folder, name):
    """the text with the template of the first such table renamed to one that the file lacks"""
    pattern = re.compile(rf"^(\s*{table}) \((\S+)\) \{{$", re.MULTILINE)
    match = pattern.search(text)
    if match is None:
        raise CheckError(f"no {table} table to break")
    path = folder / name
    path.write_text(text[:match.start()] + f"{match.group(1)} (no_such_template) {{" + text[match.end():])
    return path


class ReadersTakeTheReceiverGroups(unittest.TestCase):
    def setUp(self):
        for path in [FIXTURE] + COMMITTED:
            self.assertTrue(path.is_file(), f"missing file {path}")
        self.text = FIXTURE.read_text()
        self.assertEqual(receiver_groups(self.text), len(FIXTURE_PINS), f"{FIXTURE} lost its receiver groups")
        for table in TABLES:
            self.assertEqual(self.text.count(f" {table} ("), len(FIXTURE_PINS), table)
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_cell_file(self):
        self.assertEqual(run_opensta([FIXTURE], self.folder), [FIXTURE_CELL])
        self.assertEqual(run_yosys([FIXTURE]), 1)

    def test_cell_file_beside_committed_files(self):
        self.assertEqual(sorted(run_opensta([FIXTURE] + COMMITTED, self.folder)),
                         sorted([FIXTURE_CELL] + COMMITTED_CELLS))
        self.assertEqual(run_yosys([FIXTURE] + COMMITTED), 1 + len(COMMITTED))

    def test_merged_library(self):
        merged = self.folder / "merged.lib"
        merge(COMMITTED[:1] + [FIXTURE] + COMMITTED[1:], merged)
        text = merged.read_text()
        committed = sum(receiver_groups(path.read_text()) for path in COMMITTED)
        self.assertEqual(receiver_groups(text), len(FIXTURE_PINS) + committed)
        self.assertIn("lu_table_template (receiver_capacitance_template_9_1) {", text)
        self.assertEqual(sorted(run_opensta([merged], self.folder)), sorted([FIXTURE_CELL] + COMMITTED_CELLS))
        self.assertEqual(run_yosys([merged]), 1 + len(COMMITTED))

    # OpenSTA 3.1.0 reads receiver_capacitance1_rise and its kin only inside a timing group
    # and passes over the pin-level group without a look, so the tests above show that it
    # takes the file and the one-axis template, not that it reads the tables. This test fails
    # once a release reads the pin-level group, and its second half must then go.
    def test_opensta_checks_timing_tables_and_passes_over_the_pin_group(self):
        timing = broken(self.text, "cell_rise", self.folder, "broken_timing.lib")
        with self.assertRaisesRegex(CheckError, "OpenSTA complained: Warning 1253: .* table template no_such_template"):
            run_opensta([timing], self.folder)
        receiver = broken(self.text, "receiver_capacitance2_fall", self.folder, "broken_receiver.lib")
        self.assertEqual(run_opensta([receiver], self.folder), [FIXTURE_CELL])

    def test_garbled_file_fails_both(self):
        garbled = self.folder / "garbled.lib"
        garbled.write_text(self.text.replace("      receiver_capacitance () {",
                                             "      receiver_capacitance () {\n        junk junk ;", 1))
        with self.assertRaises(CheckError):
            run_opensta([garbled], self.folder)
        with self.assertRaises(CheckError):
            run_yosys([garbled])


class Helpers(unittest.TestCase):
    def test_complaints_of_either_reader_fail(self):
        for text in ("Warning 1253: a.lib line 9, table template t not found.\n",
                     "Error: a.lib line 3, syntax error\n", "  WARNING: something\n",
                     "ERROR: Syntax error in liberty file\n"):
            with self.subTest(text=text):
                with self.assertRaises(CheckError):
                    check_quiet("reader", text)
        check_quiet("reader", "cell lib/X\nwarnings are words inside a line\n")

    def test_opensta_output_needs_its_end_and_no_other_line(self):
        self.assertEqual(opensta_cells(f"cell lib/X\ncell other/Y\n{END}\n"), ["X", "Y"])
        for text in ("cell lib/X\n", f"cell lib/X\nsomething else\n{END}\n",
                     f"Warning 1140: a.lib line 1, library lib already exists.\ncell lib/X\n{END}\n"):
            with self.subTest(text=text):
                with self.assertRaises(CheckError):
                    opensta_cells(text)

    def test_yosys_output_needs_its_end_and_an_import(self):
        good = "Imported 1 cell types from liberty file.\nImported 2 cell types from liberty file.\nEnd of script. x\n"
        self.assertEqual(yosys_count(good), 3)
        for text in ("Imported 1 cell types from liberty file.\n", "End of script. x\n",
                     "Warning: Found unsupported expression\n" + good):
            with self.subTest(text=text):
                with self.assertRaises(CheckError):
                    yosys_count(text)

    def test_missing_readers_fail(self):
        saved = os.environ.get("PATH", "")
        with tempfile.TemporaryDirectory() as empty:
            os.environ["PATH"] = empty
            try:
                with self.assertRaisesRegex(CheckError, "no sta on PATH"):
                    run_opensta([FIXTURE], pathlib.Path(empty))
                with self.assertRaisesRegex(CheckError, "no yosys on PATH"):
                    run_yosys([FIXTURE])
            finally:
                os.environ["PATH"] = saved

    def test_missing_file_fails_both(self):
        with tempfile.TemporaryDirectory() as directory:
            folder = pathlib.Path(directory)
            with self.assertRaises(CheckError):
                run_opensta([folder / "absent.lib"], folder)
            with self.assertRaises(CheckError):
                run_yosys([folder / "absent.lib"])


if __name__ == "__main__":
    unittest.main(verbosity=2)
