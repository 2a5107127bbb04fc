import dataclasses
import errno
import math
import stat
import sys
import tempfile
import textwrap
import unittest
from unittest import mock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim.lna_trim import (BANDS, FlatResponseError, MeasurementError, OutOfReachError,
                           OutOfWindowError, SlopeError, TrimError, UnknownBandError,
                           find_trim_code, trim_band)
from trim.ngspice_measure import NgspiceMeasure


class FakePart:
    def __init__(self, law):
        self.law = law
        self.codes = []

    def __call__(self, code):
        assert isinstance(code, int) and 0 <= code <= 15, code
        assert code not in self.codes, f"code {code} measured twice"
        self.codes.append(code)
        return self.law(code)


def linear(gain_mid_db, step_db):
    return lambda code: gain_mid_db + step_db * (code - 8)


def dac_current(code):
    return 0.53 + 0.0588 * code  # units of the code-8 current


def log_law(gain_mid_db, slope_mid_db=0.45):
    # Gain step scales as 1/current, so gain follows the log of the current.
    scale = slope_mid_db * dac_current(8) / 0.0588
    return lambda code: gain_mid_db + scale * math.log(dac_current(code) / dac_current(8))


# Most cases are worked out for a coarser part than the low band's, with 0.45 dB a step and
# 3 dB of reach either way, and give these options in place of the defaults.
COARSE_PART = dict(slope_db=0.45, reach_up_db=3.0, reach_down_db=3.0)


def trim(law, **options):
    part = FakePart(law)
    result = find_trim_code(part, **{**COARSE_PART, **options})
    assert [code for code, _ in result.measurements] == part.codes
    return result, part.codes


# GAIN LAWS
class GainLawTest(unittest.TestCase):
    def test_linear_above_target(self):
        result, codes = trim(lambda code: 11.5 + 0.5 * code)
        self.assertEqual(result.code, 5)
        self.assertEqual(result.gain_db, 14.0)
        self.assertEqual(result.gain_mid_db, 15.5)
        self.assertEqual(codes, [8, 5, 4, 6])

    def test_linear_below_target(self):
        result, codes = trim(linear(12.2, 0.45))
        self.assertEqual(result.code, 12)
        self.assertEqual(codes, [8, 12, 11, 13])

    def test_result_fields(self):
        result, _ = trim(lambda code: 11.5 + 0.5 * code)
        self.assertEqual(result.measurements[:2], [(8, 15.5), (5, 14.0)])

    def test_log_law_low_codes(self):
        result, codes = trim(log_law(16.5))
        self.assertEqual(result.code, 3)
        self.assertEqual(codes, [8, 2, 1, 3, 4])

    def test_log_law_high_codes(self):
        result, codes = trim(log_law(12.0))
        self.assertEqual(result.code, 13)
        self.assertEqual(codes, [8, 12, 11, 13, 14])


# CLAMPING AT RANGE ENDS
class ClampTest(unittest.TestCase):
    def test_slow_part_stops_at_15(self):
        result, codes = trim(linear(10.6, 0.45))
        self.assertEqual(result.code, 15)
        self.assertEqual(codes, [8, 15, 14])

    def test_fast_part_stops_at_0(self):
        result, codes = trim(linear(17.4, 0.45))
        self.assertEqual(result.code, 0)
        self.assertEqual(codes, [8, 0, 1])


# STEPPING ON
class StepTest(unittest.TestCase):
    def test_shallow_part_steps_to_best(self):
        result, codes = trim(linear(14.9, 0.15))
        self.assertEqual(result.code, 2)
        self.assertEqual(codes, [8, 6, 5, 7, 4, 3, 2])

    def test_step_limit(self):
        result, codes = trim(linear(14.9, 0.12))
        self.assertEqual(len(codes), 7)
        self.assertEqual(result.code, 2)

    def test_step_up(self):
        result, codes = trim(linear(13.1, 0.15))
        self.assertEqual(result.code, 14)
        self.assertEqual(codes, [8, 10, 9, 11, 12, 13, 14])


# EQUAL DISTANCES
class TieTest(unittest.TestCase):
    law = staticmethod(lambda code: 10.75 + 0.5 * code)  # 13.75 at 6, 14.25 at 7

    def test_lower_code_measured_first(self):
        result, codes = trim(self.law)
        self.assertLess(codes.index(6), codes.index(7))
        self.assertEqual(result.code, 6)

    def test_higher_code_measured_first(self):
        result, codes = trim(self.law, slope_db=1.0)
        self.assertLess(codes.index(7), codes.index(6))
        self.assertEqual(result.code, 6)

    def test_tie_while_stepping(self):
        down = {8: 14.9, 7: 14.8, 6: 14.75, 5: 14.5, 4: 14.25, 3: 13.75}
        result, codes = trim(down.__getitem__)
        self.assertEqual(result.code, 3)
        self.assertEqual(codes, [8, 6, 5, 7, 4, 3])

        up = {8: 13.1, 9: 13.2, 10: 13.3, 11: 13.5, 12: 13.75, 13: 14.25}
        result, codes = trim(up.__getitem__)
        self.assertEqual(result.code, 12)
        self.assertEqual(codes, [8, 10, 9, 11, 12, 13])


# REFUSED PARTS
class RefusalTest(unittest.TestCase):
    def test_dead_part(self):
        for gain_db in (0.0, -40.0, 25.0):
            with self.subTest(gain_db=gain_db), self.assertRaises(OutOfReachError):
                trim(lambda code: gain_db)

    def test_reach_edges_accepted(self):
        self.assertEqual(trim(linear(18.0, 0.45))[0].code, 0)
        self.assertEqual(trim(linear(10.0, 0.45))[0].code, 15)
        with self.assertRaises(OutOfReachError):
            trim(linear(18.01, 0.45))

    def test_bad_measurements(self):
        for bad in (None, math.nan, math.inf, "n/a", "", object(), [14.0], True):
            for bad_code in (8, 5):
                law = lambda code: bad if code == bad_code else 11.5 + 0.5 * code
                with self.subTest(bad=bad, code=bad_code):
                    result = None
                    with self.assertRaises(MeasurementError) as caught:
                        result = trim(law)
                    self.assertIsNone(result)
                    self.assertIs(type(caught.exception), MeasurementError)

    def test_numeric_string_refused(self):
        for text in ("15.5", " 15.5\n", "1.55e+01"):
            with self.subTest(text=text):
                part = FakePart(lambda code: text)
                with self.assertRaisesRegex(MeasurementError, "code 8: gain .* is not a number"):
                    find_trim_code(part)
                self.assertEqual(part.codes, [8])

    def test_int_accepted(self):
        result, codes = trim(lambda code: 6 + code)
        self.assertEqual((result.code, result.gain_db), (8, 14.0))
        self.assertIs(type(result.gain_db), float)
        self.assertEqual(codes, [8, 7, 9])

    def test_error_classes(self):
        self.assertTrue(issubclass(MeasurementError, TrimError))
        self.assertTrue(issubclass(OutOfReachError, TrimError))
        self.assertFalse(issubclass(OutOfReachError, MeasurementError))


# GAIN WINDOW
class WindowTest(unittest.TestCase):
    def assert_refused(self, law, code, gain_text):
        part = FakePart(law)
        result = None
        with self.assertRaises(OutOfWindowError) as caught:
            result = find_trim_code(part, **COARSE_PART)
        self.assertIsNone(result)
        self.assertIn(f"code {code} gives {gain_text}", str(caught.exception))

    def test_tops_out_below_window(self):
        self.assert_refused(linear(11.5, 0.2), 15, "12.90 dB")

    def test_flat_below_window(self):
        part = FakePart(lambda code: 12.5)
        with self.assertRaises(FlatResponseError):
            find_trim_code(part, **COARSE_PART)
        self.assertEqual(part.codes, [8, 11, 10, 12])

    def test_bottoms_out_above_window(self):
        self.assert_refused(linear(17.2, 0.2), 0, "15.60 dB")

    def test_lower_edge_accepted(self):
        result, codes = trim(linear(11.25, 0.25))
        self.assertEqual((result.code, result.gain_db), (15, 13.0))
        self.assertEqual(codes, [8, 14, 13, 15])

    def test_upper_edge_accepted(self):
        result, codes = trim(linear(17.0, 0.25))
        self.assertEqual((result.code, result.gain_db), (0, 15.0))
        self.assertEqual(codes, [8, 1, 0, 2])


# SLOPE SIGN
class SlopeTest(unittest.TestCase):
    def test_falling_part_stops_at_second_code(self):
        for gain_mid_db, codes in ((14.5, [8, 7]), (12.5, [8, 11])):
            part = FakePart(linear(gain_mid_db, -0.45))
            with self.subTest(gain_mid_db=gain_mid_db), self.assertRaises(SlopeError):
                find_trim_code(part, **COARSE_PART)
            self.assertEqual(part.codes, codes)

    def test_dip_over_half_step_refused(self):
        part = FakePart({8: 14.3, 7: 14.6, 6: 13.95}.__getitem__)
        with self.assertRaisesRegex(SlopeError, "14.60 dB at code 7, 14.30 dB at code 8"):
            find_trim_code(part, **COARSE_PART)
        self.assertEqual(part.codes, [8, 7])

    def test_dip_within_half_step_accepted(self):
        result, codes = trim({8: 14.3, 7: 14.5, 6: 13.95}.__getitem__)
        self.assertEqual(result.code, 6)
        self.assertEqual(codes, [8, 7, 6])

    def test_flat_part_refused(self):
        part = FakePart(lambda code: 14.2)
        with self.assertRaises(FlatResponseError):
            find_trim_code(part, **COARSE_PART)
        self.assertEqual(part.codes, [8, 7, 9])


# DEAD DAC
class FlatResponseTest(unittest.TestCase):
    # With the low band's 0.25 dB slope a step beside the prediction must rise by 0.0625 dB.
    def assert_flat(self, law, codes):
        part = FakePart(law)
        with self.assertRaises(FlatResponseError) as caught:
            find_trim_code(part)
        self.assertEqual(part.codes, codes)
        return str(caught.exception)

    def test_flat_part(self):
        message = self.assert_flat(lambda code: 14.2, [8, 7, 6])
        self.assertIn("14.20 dB at code 6, 14.20 dB at code 7, 14.20 dB at code 8", message)
        self.assert_flat(lambda code: 11.7, [8, 15, 14])
        self.assert_flat(lambda code: 16.5, [8, 0, 1])

    def test_steps_under_a_quarter(self):
        self.assert_flat(linear(14.2, 0.06), [8, 7, 6])
        self.assert_flat(linear(14.2, -0.05), [8, 7, 6])

        # A fall within the allowance for tester noise counts as no rise at all.
        self.assert_flat({8: 14.15, 7: 14.1, 6: 14.2}.__getitem__, [8, 7, 6])
        self.assert_flat(linear(11.7, 0.06), [8, 15, 14])
        self.assert_flat(linear(16.5, 0.06), [8, 0, 1])

    def test_steps_over_a_quarter(self):
        part = FakePart(linear(14.2, 0.065))
        result = find_trim_code(part)
        self.assertEqual(result.code, 5)
        self.assertAlmostEqual(result.gain_db, 14.005)
        self.assertEqual(part.codes, [8, 7, 6, 5, 4])

    def test_one_step_over_a_quarter(self):
        part = FakePart({8: 14.2, 7: 14.2, 6: 14.135, 5: 14.07, 4: 14.005, 3: 13.94}.__getitem__)
        self.assertEqual(find_trim_code(part).code, 4)

    def test_normal_part_at_both_ends(self):
        # Steps of 0.63 dB at code 0 fall to 0.25 dB at code 15.
        steps = [log_law(0.0, 0.35)(code + 1) - log_law(0.0, 0.35)(code) for code in range(15)]
        self.assertAlmostEqual(max(steps), 0.63, delta=0.01)
        self.assertAlmostEqual(min(steps), 0.25, delta=0.01)

        part = FakePart(log_law(11.95, 0.35))
        self.assertEqual(find_trim_code(part).code, 15)
        self.assertEqual(part.codes, [8, 15, 14])

        part = FakePart(log_law(17.78, 0.35))
        self.assertEqual(find_trim_code(part).code, 0)
        self.assertEqual(part.codes, [8, 0, 1])

    def test_error_class(self):
        self.assertTrue(issubclass(FlatResponseError, TrimError))
        self.assertFalse(issubclass(FlatResponseError, (MeasurementError, SlopeError)))


# MISSING MEASUREMENTS
class MissingMeasurementTest(unittest.TestCase):
    def assert_stopped_at(self, measure, code):
        with self.assertRaises(MeasurementError) as caught:
            find_trim_code(measure, **COARSE_PART)
        self.assertIs(type(caught.exception), MeasurementError)
        self.assertIn(f"code {code}:", str(caught.exception))
        return caught.exception

    def test_absent_result_file(self):
        with tempfile.TemporaryDirectory() as folder:
            results = Path(folder)
            (results / "gain_c08.txt").write_text("15.5\n")
            absent = results / "gain_c05.txt"

            def tester(code):
                return float((results / f"gain_c{code:02d}.txt").read_text())

            error = self.assert_stopped_at(tester, 5)
            self.assertFalse(absent.exists())
            self.assertIsInstance(error.__cause__, FileNotFoundError)

    def test_os_error(self):
        def tester(code):
            if code == 5:
                raise OSError(errno.EIO, "tester link lost")
            return 11.5 + 0.5 * code

        self.assertIn("tester link lost", str(self.assert_stopped_at(tester, 5)))

    def test_any_failure_chained(self):
        for failure in (RuntimeError("no lock"), ValueError("bad trace"),
                        ZeroDivisionError("division by zero"), KeyError("gain_db"),
                        UnknownBandError("band 2")):
            def tester(code):
                if code == 5:
                    raise failure
                return 11.5 + 0.5 * code

            with self.subTest(failure=type(failure).__name__):
                error = self.assert_stopped_at(tester, 5)
                self.assertIs(error.__cause__, failure)
                self.assertIn(type(failure).__name__, str(error))

    def test_measurement_error_passed_on(self):
        failure = MeasurementError("code 5: ngspice exited with 1")

        def tester(code):
            if code == 5:
                raise failure
            return 11.5 + 0.5 * code

        self.assertIs(self.assert_stopped_at(tester, 5), failure)


# OPTIONS
class OptionTest(unittest.TestCase):
    def assert_refused(self, name, **options):
        part = FakePart(linear(14.0, 0.45))
        with self.assertRaises(ValueError) as caught:
            find_trim_code(part, **options)
        self.assertIn(name, str(caught.exception))
        self.assertEqual(part.codes, [])
        return str(caught.exception)

    def test_negative_tolerance(self):
        message = self.assert_refused("tolerance_db", tolerance_db=-0.1)
        self.assertIn("must not be negative", message)

    def test_other_bad_options(self):
        cases = [
            ("slope_db", {"slope_db": 0.0}),
            ("slope_db", {"slope_db": -0.45}),
            ("slope_db", {"slope_db": math.nan}),
            ("reach_up_db", {"reach_up_db": -1.0}),
            ("reach_down_db", {"reach_down_db": -1.0}),
            ("tolerance_db", {"tolerance_db": math.inf}),
            ("window_db", {"window_db": (15.0, 13.0)}),
            ("window_db", {"window_db": (13.0, 13.0)}),
            ("window_db", {"window_db": (13.0, math.nan)}),
            ("window_db", {"window_db": (13.0,)}),
            ("target_db", {"target_db": 16.0}),
            ("target_db", {"target_db": math.nan}),
        ]
        for name, options in cases:
            with self.subTest(**options):
                self.assert_refused(name, **options)

    def test_zero_reach_and_tolerance_accepted(self):
        result, codes = trim(linear(14.0, 0.45), reach_up_db=0.0, reach_down_db=0.0,
                             tolerance_db=0.0)
        self.assertEqual(result.code, 8)

    def test_narrow_window(self):
        with self.assertRaises(OutOfWindowError):
            trim(linear(11.25, 0.25), window_db=(13.5, 14.5))

    def test_error_classes(self):
        for error in (SlopeError, OutOfWindowError):
            self.assertTrue(issubclass(error, TrimError))
            self.assertFalse(issubclass(error, (MeasurementError, OutOfReachError)))


# DEFAULTS
class DefaultTest(unittest.TestCase):
    def test_prediction_from_low_band_slope(self):
        part = FakePart(linear(13.5, 0.5))
        find_trim_code(part)
        self.assertEqual(part.codes[1], 10)

    def test_reach_from_low_band(self):
        # The target is reachable from 11.6 dB (1.4 dB up plus 1.0 dB of tolerance) to
        # 17.95 dB (2.95 dB down plus 1.0 dB) at code 8.
        for gain_mid_db, step_db, code in ((11.61, 0.4, 14), (17.94, 0.6, 1)):
            with self.subTest(gain_mid_db=gain_mid_db):
                self.assertEqual(find_trim_code(FakePart(linear(gain_mid_db, step_db))).code, code)
        for gain_mid_db in (11.59, 17.96):
            part = FakePart(linear(gain_mid_db, 0.5))
            with self.subTest(gain_mid_db=gain_mid_db), self.assertRaises(OutOfReachError):
                find_trim_code(part)
            self.assertEqual(part.codes, [8])


# NGSPICE ADAPTER
class AdapterTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.work = Path(self.folder.name)

    def fake_ngspice(self, stdout, stderr="", exit_code=0):
        script = self.work / "fake_ngspice"
        script.write_text(textwrap.dedent(f"""\
            #!{sys.executable}
            import sys
            assert sys.argv[1] == "-b" and sys.argv[2].endswith(".sp")
            sys.stdout.write({stdout!r})
            sys.stderr.write({stderr!r})
            sys.exit({exit_code})
            """))
        script.chmod(script.stat().st_mode | stat.S_IXUSR)
        return NgspiceMeasure(self.write_deck, self.work, command=str(script))

    def write_deck(self, code, path):
        Path(path).write_text(f"lna trim code {code}\n.end\n")

    def test_meas_line(self):
        measure = self.fake_ngspice("No. of Data Rows : 41\ngain_db             =  1.234567e+01\n")
        self.assertEqual(measure(8), 12.34567)
        self.assertTrue((self.work / "deck_c08.sp").is_file())
        self.assertIn("gain_db", (self.work / "deck_c08.log").read_text())

    def test_echo_line(self):
        self.assertEqual(self.fake_ngspice("gain_db = 1.2e+01\n")(3), 12.0)
        self.assertTrue((self.work / "deck_c03.log").is_file())

    def test_bad_output(self):
        cases = {
            "missing": ("Circuit: lna\n", "", 0),
            "garbled": ("gain_db = 1.2e+0x\n", "", 0),
            "nan": ("gain_db = nan\n", "", 0),
            "exit": ("gain_db = 1.2e+01\n", "", 1),
            "failed": ("", " .meas ac gain_db find vdb(out) at=4e9 failed!\n", 0),
        }
        for name, (stdout, stderr, exit_code) in cases.items():
            with self.subTest(name), self.assertRaises(MeasurementError):
                self.fake_ngspice(stdout, stderr, exit_code)(8)

    def test_no_deck_written(self):
        measure = self.fake_ngspice("gain_db = 1.2e+01\n")
        measure.write_deck = lambda code, path: None
        self.write_deck(8, self.work / "deck_c08.sp")  # left by an earlier run
        with self.assertRaisesRegex(MeasurementError, "code 8: no deck"):
            measure(8)

    def test_absent_command(self):
        measure = NgspiceMeasure(self.write_deck, self.work, command=str(self.work / "absent"))
        with self.assertRaisesRegex(MeasurementError, "code 8:") as caught:
            measure(8)
        self.assertIs(type(caught.exception), MeasurementError)

    def test_with_procedure(self):
        script = self.work / "fake_ngspice"
        script.write_text(textwrap.dedent(f"""\
            #!{sys.executable}
            import sys
            code = int(open(sys.argv[2]).read().split()[3])
            print(f"gain_db = {{11.5 + 0.5 * code:e}}")
            """))
        script.chmod(script.stat().st_mode | stat.S_IXUSR)
        measure = NgspiceMeasure(self.write_deck, self.work / "runs", command=str(script))
        result = find_trim_code(measure)
        self.assertEqual(result.code, 5)
        self.assertTrue((self.work / "runs" / "deck_c05.log").is_file())


# BANDS
class BandPart:
    """A part whose two paths follow their own gain laws, measured at a frequency."""

    def __init__(self, laws):
        self.laws = laws
        self.calls = []

    def __call__(self, code, frequency_hz):
        self.calls.append((code, frequency_hz))
        return self.laws[frequency_hz](code)


class BandTest(unittest.TestCase):
    def test_high_band_measured_at_7_ghz(self):
        part = BandPart({4.0e9: linear(20.0, -1.0), 7.0e9: linear(13.0, 0.5)})
        result = trim_band(part, 1, slope_db=0.5)
        self.assertEqual({frequency for code, frequency in part.calls}, {7.0e9})
        self.assertEqual(result.code, 10)
        self.assertAlmostEqual(result.gain_db, 14.0)

    def test_high_band_predicts_from_its_own_slope(self):
        # With the high band's slope set to 0.5 dB, a part 1.5 dB low is predicted 3 codes up,
        # where the low band's 0.25 dB would predict 6; the first code after midscale shows it.
        steep = dataclasses.replace(BANDS[1], slope_db=0.5)
        with mock.patch.dict(BANDS, {1: steep}):
            part = BandPart({7.0e9: linear(12.5, 0.5)})
            trim_band(part, 1)
        self.assertEqual(part.calls[1][0], 11)
        low = BandPart({4.0e9: linear(12.5, 0.5)})
        trim_band(low, 0)
        self.assertEqual(low.calls[1][0], 8 + round(1.5 / BANDS[0].slope_db))

    def test_band_names_and_levels_agree(self):
        for level, band in BANDS.items():
            by_level = BandPart({band.frequency_hz: linear(14.5, 0.25)})
            by_name = BandPart({band.frequency_hz: linear(14.5, 0.25)})
            self.assertEqual(trim_band(by_level, level), trim_band(by_name, band.name))
            self.assertEqual(by_level.calls, by_name.calls)

    def test_low_band_at_4_ghz(self):
        part = BandPart({4.0e9: linear(13.5, 0.25), 7.0e9: linear(20.0, -1.0)})
        result = trim_band(part, 0)
        self.assertEqual({frequency for code, frequency in part.calls}, {4.0e9})
        self.assertEqual(result.code, 10)

    def test_unknown_band_refused(self):
        for band in (2, -1, "mid", "nokit", None, True, 1.0, "1"):
            with self.subTest(band=band):
                part = BandPart({})
                with self.assertRaises(UnknownBandError) as caught:
                    trim_band(part, band)
                self.assertEqual(part.calls, [])
                self.assertIn(repr(band), str(caught.exception))
        self.assertTrue(issubclass(UnknownBandError, TrimError))


if __name__ == "__main__":
    unittest.main()
