import importlib.machinery
import importlib.util
import pathlib
import unittest

root = pathlib.Path(__file__).resolve().parents[2]
loader = importlib.machinery.SourceFileLoader("trend", str(root / "tools" / "shielding-trend"))
spec = importlib.util.spec_from_loader("trend", loader)
trend = importlib.util.module_from_spec(spec)
loader.exec_module(trend)

DRIVERS = {"fast", "middle", "slow"}


def stage(driver, edge, slew, share, arc="A to Y"):
    return {"driver_cell": driver, "edge": edge, "arc": arc,
            "current": {"driver_slew_ps": slew, "ceff_share": share}}


def document(rows):
    stages = []
    for driver, slew, share in rows:
        stages.append(stage(driver, "rise", slew, share))
        stages.append(stage(driver, "fall", slew, share))
    return {"stages": stages}


class Trend(unittest.TestCase):
    def test_rising_share_passes_in_either_order(self):
        rows = [("fast", 40, 0.27), ("middle", 50, 0.28), ("slow", 300, 0.8)]
        trend.check_trend(document(rows), DRIVERS)
        trend.check_trend(document(list(reversed(rows))), DRIVERS)

    def test_swapped_shares_fail_in_either_order(self):
        rows = [("fast", 40, 0.28), ("middle", 50, 0.27), ("slow", 300, 0.8)]
        for order in (rows, list(reversed(rows))):
            with self.assertRaisesRegex(trend.CheckError, "middle has the slower edge"):
                trend.check_trend(document(order), DRIVERS)

    def test_margin(self):
        just_above = [("fast", 40, 0.25), ("middle", 50, 0.25 * 1.0101), ("slow", 300, 0.8)]
        trend.check_trend(document(just_above), DRIVERS)
        just_below = [("fast", 40, 0.25), ("middle", 50, 0.25 * 1.0099), ("slow", 300, 0.8)]
        with self.assertRaisesRegex(trend.CheckError, "not above fast's"):
            trend.check_trend(document(just_below), DRIVERS)

    def test_missing_driver_key_or_equal_slew_fails(self):
        with self.assertRaisesRegex(trend.CheckError, "expected one A to Y stage"):
            trend.check_trend(document([("fast", 40, 0.27), ("slow", 300, 0.8)]), DRIVERS)
        broken = document([("fast", 40, 0.27), ("middle", 50, 0.28), ("slow", 300, 0.8)])
        del broken["stages"][0]["current"]["ceff_share"]
        with self.assertRaisesRegex(trend.CheckError, "has no current.ceff_share"):
            trend.check_trend(broken, DRIVERS)
        with self.assertRaisesRegex(trend.CheckError, "same driver slew"):
            trend.check_trend(document([("fast", 40, 0.27), ("middle", 40, 0.28), ("slow", 300, 0.8)]), DRIVERS)


def net(rpi, lumped, delay):
    return {"spef": "x.spef", "net": "n1", "driver_cell": "d", "arc": "A to Y", "edge": "rise", "rpi_kohm": rpi,
            "current": {"lumped_delay_ps": lumped, "delay_ps": delay}}


class LumpedAbove(unittest.TestCase):
    def test_lumped_above_passes_and_equal_or_below_fails(self):
        trend.check_lumped_above({"stages": [net(1, 30.0, 20.0), net(0.5, 25.001, 25.0)]})
        for lumped, delay in ((25.0, 25.0), (24.0, 25.0)):
            with self.assertRaisesRegex(trend.CheckError, "not below the lumped delay on x n1"):
                trend.check_lumped_above({"stages": [net(1, 30.0, 20.0), net(1, lumped, delay)]})

    def test_no_resistive_stage_or_missing_key_fails(self):
        with self.assertRaisesRegex(trend.CheckError, "no resistive stage"):
            trend.check_lumped_above({"stages": [net(0, 30.0, 30.0)]})
        broken = net(1, 30.0, 20.0)
        del broken["current"]["delay_ps"]
        with self.assertRaisesRegex(trend.CheckError, "has no current.delay_ps"):
            trend.check_lumped_above({"stages": [broken]})

    def test_garbled_json_fails(self):
        path = pathlib.Path(__file__).resolve()
        with self.assertRaisesRegex(trend.CheckError, "cannot read"):
            trend.read_json(path)


if __name__ == "__main__":
    unittest.main()
