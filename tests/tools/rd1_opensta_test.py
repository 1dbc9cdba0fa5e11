import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

root = pathlib.Path(__file__).resolve().parents[2]

# XNOR2xp5_R until the new libraries are built, then lib/tt/XNOR2xp5_ASAP7_75t_R.lib
XNOR2XP5_LIBERTY = root / "lib" / "tt" / "XNOR2xp5_ASAP7_75t_R.lib"
INVX1_LIBERTY = root / "lib" / "tt" / "INVx1_ASAP7_75t_R.lib"
CASE = root / "tests" / "cases" / "rd1" / "xnor2xp5_invx1"
SCRIPT = root / "sta" / "dcalc.tcl"
SLEW_PS = 120.0
BOUND_PCT = 5.0
# the largest slew must be at least this many times the slowest state's own slew
WELL_ABOVE = 2.0

# usage: rd1_opensta_test.py WORKINGLOAD [unittest arguments], where ctest gives the binary
tool = pathlib.Path(sys.argv.pop(1)) if len(sys.argv) > 1 else None

EDGES = {"^": "rise", "v": "fall"}
ARC = re.compile(r"^arc (\S+) (\S+)$")
EDGE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
DELAY = re.compile(r"^Delay = (\S+)$")
SLEW = re.compile(r"^Slew = (\S+)$")
COMPLAINT = re.compile(r"^\s*(Warning|Error)\b")
TIMING = re.compile(r"\btiming\s*\(\s*\)\s*\{")
WHEN = re.compile(r"^\s*when\s*:", re.MULTILINE)


class CheckError(Exception):
    pass


def when_only(text):
    """The Liberty text without its timing groups that have no `when`, and the counts kept and dropped."""
    pieces = []
    kept = dropped = 0
    position = 0
    while True:
        match = TIMING.search(text, position)
        if match is None:
            pieces.append(text[position:])
            break
        depth = 0
        end = match.end() - 1
        while True:
            if end >= len(text):
                raise CheckError(f"the timing group at offset {match.start()} has no closing brace")
            if text[end] == "{":
                depth += 1
            elif text[end] == "}":
                depth -= 1
                if depth == 0:
                    break
            end += 1
        if WHEN.search(text, match.start(), end):
            pieces.append(text[position:end + 1])
            kept += 1
            position = end + 1
        else:
            line_start = text.rfind("\n", 0, match.start()) + 1
            pieces.append(text[position:line_start])
            dropped += 1
            line_end = text.find("\n", end)
            position = len(text) if line_end < 0 else line_end + 1
    return "".join(pieces), kept, dropped


RECEIVER_TABLE = re.compile(r"(receiver_capacitance[12]_(rise|fall) \(\w+\) \{\s*index_1 \(\"([^\"]*)\"\);\s*values \( \\\s*)\"[^\"]*\"")


def whole_swing_receivers(text):
    """The Liberty text of a one-input cell with both receiver capacitances of each edge set to
    the pin's rise_capacitance or fall_capacitance at every index point."""
    rise = re.findall(r"^\s*rise_capacitance : (\S+);", text, re.MULTILINE)
    fall = re.findall(r"^\s*fall_capacitance : (\S+);", text, re.MULTILINE)
    if len(rise) != 1 or len(fall) != 1:
        raise CheckError(f"expected one input pin, found {len(rise)} rise and {len(fall)} fall capacitances")
    capacitance = {"rise": rise[0], "fall": fall[0]}

    def replace(match):
        points = len(match.group(3).split(","))
        return match.group(1) + '"' + ", ".join([capacitance[match.group(2)]] * points) + '"'

    result, count = RECEIVER_TABLE.subn(replace, text)
    if count != 4:
        raise CheckError(f"expected four receiver_capacitance tables, found {count}")
    return result


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"unparsed number {text!r} in: {line}")
    if not value == value or value in (float("inf"), float("-inf")):
        raise CheckError(f"non-finite number in: {line}")
    return value


def parse_report(text):
    """The groups of report_dcalc as dicts of arc (from pin, to pin), output edge, delay and slew, in report order."""
    groups = []
    arc = None
    group = None

    def close():
        if group is not None and ("delay" not in group or "slew" not in group):
            raise CheckError(f"no delay or slew for {group['arc'][0]} to {group['arc'][1]} {group['edge']}")

    for line in text.splitlines():
        if COMPLAINT.match(line):
            raise CheckError(f"OpenSTA complained: {line.strip()}")
        match = ARC.match(line)
        if match:
            close()
            group = None
            arc = (match.group(1), match.group(2))
            continue
        match = EDGE.match(line)
        if match:
            close()
            if arc is None:
                raise CheckError(f"edge before any arc: {line}")
            if (match.group(1), match.group(3)) != (arc[0].split("/")[-1], arc[1].split("/")[-1]):
                raise CheckError(f"edge {line} under the arc {arc[0]} {arc[1]}")
            group = {"arc": arc, "edge": EDGES[match.group(4)]}
            groups.append(group)
            continue
        for name, pattern in (("delay", DELAY), ("slew", SLEW)):
            match = pattern.match(line)
            if match:
                if group is None:
                    raise CheckError(f"{name} outside a group: {line}")
                if name in group:
                    raise CheckError(f"two {name}s for {group['arc'][0]} to {group['arc'][1]} {group['edge']}")
                group[name] = number(match.group(1), line)
    close()
    if not groups:
        raise CheckError("no group in the OpenSTA report")
    return groups


def largest_slew(groups):
    return max(group["slew"] for group in groups)


def slowest_slew(groups):
    """the slew of the group with the largest delay, the first on a tie"""
    slowest = groups[0]
    for group in groups[1:]:
        if group["delay"] > slowest["delay"]:
            slowest = group
    return slowest["slew"]


def within(ours, theirs, bound_pct):
    return abs(ours - theirs) <= bound_pct / 100 * abs(theirs)


def run_opensta(liberty, arcs):
    sta = shutil.which("sta")
    if sta is None:
        raise CheckError("no sta on PATH")
    verilog = CASE.with_suffix(".v")
    environment = dict(os.environ,
                       WORKINGLOAD_LIBERTY=" ".join(str(path) for path in liberty),
                       WORKINGLOAD_VERILOG=str(verilog), WORKINGLOAD_TOP=CASE.name,
                       WORKINGLOAD_SPEF=str(CASE.with_suffix(".spef")), WORKINGLOAD_SLEW_PS=f"{SLEW_PS:g}",
                       WORKINGLOAD_ARCS=" ".join(arcs))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                            capture_output=True, text=True, env=environment)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise CheckError(f"sta exited {result.returncode}: {text.strip()[-400:]}")
    return parse_report(text)


def run_dcalc(liberty, json_path):
    if tool is None or not os.access(tool, os.X_OK):
        raise CheckError(f"no workingload binary given or not executable: {tool}")
    command = [str(tool), "dcalc", "--spef", str(CASE.with_suffix(".spef")), "--verilog",
               str(CASE.with_suffix(".v")), "--slew", f"{SLEW_PS:g}", "--model", "ramp", "--json", str(json_path)]
    for path in liberty:
        command += ["--liberty", str(path)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"workingload dcalc exited {result.returncode}: {result.stderr.strip()}")
    try:
        document = json.loads(json_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CheckError(f"no JSON from workingload dcalc ({error})")
    slews = {}
    for entry in document.get("pin_slews", []):
        if entry.get("net") == "n1" and entry.get("driver") == "u1:Y":
            slews[entry["edge"]] = entry
    for edge in EDGES.values():
        if edge not in slews:
            raise CheckError(f"workingload dcalc gives no {edge} pin slew at u1:Y")
    return slews


# XNOR2xp5_R from B at 120 ps into one INVx1_R pin with no wire: the states A=1 and A=0 of
# B to Y rising lie within 0.01 ps in delay and threefold apart in slew (the design review,
# row RD1). The slew passed on at u1:Y must be the largest over the groups, as OpenSTA's.
# OpenSTA 3.1.0 passes over the pin-level receiver_capacitance group and loads u2:A with its
# whole-swing capacitance, so the test gives dcalc a copy of INVx1_R whose receiver tables hold
# that capacitance, and the two tools then see the same load.
class PinSlewAgainstOpenSta(unittest.TestCase):
    def test_slew_passed_on_is_the_largest_of_the_groups(self):
        for path in (XNOR2XP5_LIBERTY, INVX1_LIBERTY, CASE.with_suffix(".spef"), CASE.with_suffix(".v"), SCRIPT):
            self.assertTrue(path.is_file(), f"missing file {path}")

        with tempfile.TemporaryDirectory() as directory:
            folder = pathlib.Path(directory)
            _, kept, dropped = when_only(XNOR2XP5_LIBERTY.read_text())
            self.assertGreater(kept, 0, f"{XNOR2XP5_LIBERTY} has no `when` group")
            self.assertEqual(dropped, 0, f"{XNOR2XP5_LIBERTY} has a default group")
            receiver = folder / INVX1_LIBERTY.name
            receiver.write_text(whole_swing_receivers(INVX1_LIBERTY.read_text()))
            liberty = [XNOR2XP5_LIBERTY, receiver]

            groups = run_opensta(liberty, ["u1/B", "u1/Y", "u1/A", "u1/Y"])
            ours = run_dcalc(liberty, folder / "dcalc.json")

        from_b = {edge: [group for group in groups if group["arc"] == ("u1/B", "u1/Y") and group["edge"] == edge]
                  for edge in EDGES.values()}
        to_y = {edge: [group for group in groups if group["arc"][1] == "u1/Y" and group["edge"] == edge]
                for edge in EDGES.values()}
        for edge in EDGES.values():
            self.assertGreaterEqual(len(from_b[edge]), 2, f"fewer than two B to Y {edge} groups in the report")

        # the edge whose B to Y states differ the most in slew
        spread = {edge: largest_slew(from_b[edge]) - slowest_slew(from_b[edge]) for edge in EDGES.values()}
        edge = max(EDGES.values(), key=lambda each: spread[each])
        largest = largest_slew(from_b[edge])
        slowest = slowest_slew(from_b[edge])
        passed_on = ours[edge]["slew_ps"]
        print(f"{edge}: workingload passes on {passed_on:.4f} ps ({ours[edge]['arc']} when {ours[edge]['state']}), "
              f"OpenSTA's largest B to Y slew {largest:.4f} ps, its slowest state's slew {slowest:.4f} ps "
              f"({largest / slowest:.2f} times)")
        self.assertTrue(within(passed_on, largest, BOUND_PCT),
                        f"{edge}: {passed_on:.4f} ps is not within {BOUND_PCT} % of {largest:.4f} ps")
        self.assertEqual(ours[edge]["arc"], "B to Y")
        self.assertGreaterEqual(largest, WELL_ABOVE * slowest,
                                f"{edge}: the largest slew {largest:.4f} ps is not {WELL_ABOVE} times the "
                                f"slowest state's {slowest:.4f} ps")

        # OpenSTA applies the slew to both inputs, so at the pin it keeps the largest over A and B
        for each in EDGES.values():
            reference = largest_slew(to_y[each])
            print(f"{each}: workingload passes on {ours[each]['slew_ps']:.4f} ps ({ours[each]['arc']} when "
                  f"{ours[each]['state']}), OpenSTA's largest A or B to Y slew {reference:.4f} ps")
            self.assertTrue(within(ours[each]["slew_ps"], reference, BOUND_PCT),
                            f"{each}: {ours[each]['slew_ps']:.4f} ps is not within {BOUND_PCT} % of "
                            f"{reference:.4f} ps")

    # With the committed receiver tables dcalc loads u2:A with receiver_capacitance1 before the
    # threshold, where OpenSTA takes the whole-swing capacitance, and the slew passed on differs
    # by more than the bound. The difference stands in signoff/pending under
    # plan:sta:receiver_capacitance, and this test fails once the two tools agree.
    @unittest.expectedFailure
    def test_committed_receiver_tables_against_opensta(self):
        with tempfile.TemporaryDirectory() as directory:
            liberty = [XNOR2XP5_LIBERTY, INVX1_LIBERTY]
            groups = run_opensta(liberty, ["u1/B", "u1/Y", "u1/A", "u1/Y"])
            ours = run_dcalc(liberty, pathlib.Path(directory) / "dcalc.json")
        for each in EDGES.values():
            reference = largest_slew([group for group in groups if group["arc"][1] == "u1/Y"
                                      and group["edge"] == each])
            print(f"{each}: with the committed receiver tables workingload passes on {ours[each]['slew_ps']:.4f} ps, "
                  f"OpenSTA's largest A or B to Y slew {reference:.4f} ps")
            self.assertTrue(within(ours[each]["slew_ps"], reference, BOUND_PCT))


REPORT = """\
arc u1/B u1/Y
Library: XNOR2xp5_ASAP7_75t_R
B ^ -> Y ^
Table value = 36.5123
Delay = 36.5123
Table value = 13.8187
Slew = 13.8187
Driver waveform slew = 13.8187
B v -> Y ^
Delay = 36.5034
Slew = 41.1799
"""


class Helpers(unittest.TestCase):
    def test_report_gives_each_group(self):
        groups = parse_report(REPORT)
        self.assertEqual([(group["edge"], group["delay"], group["slew"]) for group in groups],
                         [("rise", 36.5123, 13.8187), ("rise", 36.5034, 41.1799)])
        self.assertEqual(groups[0]["arc"], ("u1/B", "u1/Y"))

    def test_garbled_or_incomplete_report_fails(self):
        for text in ("", REPORT.replace("Slew = 41.1799\n", ""), REPORT.replace("Delay = 36.5123", "Delay = abc"),
                     REPORT.replace("arc u1/B u1/Y\n", ""), REPORT.replace("B v -> Y ^", "A v -> Y ^"),
                     REPORT + "Slew = 1.0\n", "Warning: pin u9:A not found.\n" + REPORT,
                     REPORT.replace("Delay = 36.5034", "Delay = nan")):
            with self.subTest(text=text[:40]):
                with self.assertRaises(CheckError):
                    parse_report(text)

    def test_largest_and_slowest_in_either_order(self):
        groups = parse_report(REPORT)
        for order in (groups, groups[::-1]):
            self.assertEqual(largest_slew(order), 41.1799)
            self.assertEqual(slowest_slew(order), 13.8187)

    def test_slowest_takes_the_first_on_a_tie(self):
        tied = [{"delay": 36.5, "slew": 13.8}, {"delay": 36.5, "slew": 41.2}]
        self.assertEqual(slowest_slew(tied), 13.8)
        self.assertEqual(slowest_slew(tied[::-1]), 41.2)

    def test_bound_just_inside_and_just_outside_in_both_directions(self):
        self.assertTrue(within(41.18 * 1.0499, 41.18, BOUND_PCT))
        self.assertFalse(within(41.18 * 1.0501, 41.18, BOUND_PCT))
        self.assertTrue(within(41.18 * 0.9501, 41.18, BOUND_PCT))
        self.assertFalse(within(41.18 * 0.9499, 41.18, BOUND_PCT))

    def test_when_only_drops_the_default_groups(self):
        text = ("cell (c) {\n  pin (Y) {\n    timing () {\n      related_pin : \"A\";\n      when : \"B\";\n"
                "      cell_rise (t) { values (\"1\"); }\n    }\n    timing () {\n      related_pin : \"A\";\n"
                "      cell_rise (t) { values (\"2\"); }\n    }\n  }\n}\n")
        derived, kept, dropped = when_only(text)
        self.assertEqual((kept, dropped), (1, 1))
        self.assertIn("when : \"B\"", derived)
        self.assertNotIn("values (\"2\")", derived)
        self.assertEqual(derived.count("{"), derived.count("}"))
        self.assertEqual(when_only(derived), (derived, 1, 0))

    def test_unclosed_timing_group_fails(self):
        with self.assertRaises(CheckError):
            when_only("cell (c) {\n  timing () {\n    related_pin : \"A\";\n")


if __name__ == "__main__":
    unittest.main(verbosity=2)
