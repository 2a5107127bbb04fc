import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def sampled(function, start, stop, count):
    # Uneven steps, as a simulator's time points are
    times = [start + (stop - start) * (index / count) ** 1.3 for index in range(count + 1)]
    return times, [function(t) for t in times]


class ToneTest(unittest.TestCase):
    def test_amplitude_of_a_tone_with_offset_and_harmonic(self):
        def wave(t):
            return 0.1 + 0.3 * math.sin(2 * math.pi * 4e9 * t + 0.7) + 0.05 * math.cos(2 * math.pi * 8e9 * t)
        times, values = sampled(wave, 0, 10e-9, 20000)
        self.assertAlmostEqual(measure.tone_amplitude(times, values, 4e9, 2e-9, 7e-9), 0.3, places=3)

    def test_other_frequency_is_rejected(self):
        times, values = sampled(lambda t: 0.3 * math.sin(2 * math.pi * 3e9 * t), 0, 10e-9, 20000)
        self.assertLess(measure.tone_amplitude(times, values, 4e9, 2e-9, 8e-9), 0.01)

    def test_window_outside_the_waveform_fails(self):
        times, values = sampled(lambda t: math.sin(2 * math.pi * 4e9 * t), 0, 5e-9, 1000)
        with self.assertRaises(MeasureError):
            measure.tone_amplitude(times, values, 4e9, 4e-9, 9e-9)

    def test_gain_uses_the_open_circuit_source(self):
        # 2.5 mV across the load from a 1 mV source is S21 = 5, 13.98 dB
        self.assertAlmostEqual(measure.gain_db(2.5e-3, 1e-3), 20 * math.log10(5), places=9)
        with self.assertRaises(MeasureError):
            measure.gain_db(float("nan"), 1e-3)
        with self.assertRaises(MeasureError):
            measure.gain_db(None, 1e-3)

    def test_power_and_amplitude(self):
        self.assertAlmostEqual(measure.available_power_dbm(measure.source_amplitude(-29)), -29)
        # 0 dBm available from 50 ohm is 0.632 V open circuit
        self.assertAlmostEqual(measure.source_amplitude(0), math.sqrt(0.4), places=9)


class ValueTest(unittest.TestCase):
    def test_interpolation(self):
        self.assertAlmostEqual(measure.value_at([0, 1, 3], [0, 2, 6], 2.0), 4.0)
        self.assertAlmostEqual(measure.value_at([0, 1, 3], [6, 2, 0], 0.5), 4.0)
        with self.assertRaises(MeasureError):
            measure.value_at([0, 1], [0, 1], 1.5)


class CompressionTest(unittest.TestCase):
    def curve(self):
        # flat at 14 dB, then 0.5 dB of gain lost per dB above -25 dBm: 1 dB down at -23 dBm
        powers = list(range(-40, -9))
        return powers, [14 - max(0, 0.5 * (p + 25)) for p in powers]

    def test_known_point(self):
        powers, gains = self.curve()
        self.assertAlmostEqual(measure.p1db_dbm(powers, gains), -23.0, places=9)

    def test_order_of_the_points(self):
        powers, gains = self.curve()
        self.assertAlmostEqual(measure.p1db_dbm(powers[::-1], gains[::-1]), -23.0, places=9)

    def test_no_compression_fails(self):
        powers = list(range(-40, -9))
        with self.assertRaises(MeasureError):
            measure.p1db_dbm(powers, [14.0] * len(powers))

    def test_garbled_point_fails(self):
        powers, gains = self.curve()
        gains[5] = float("nan")
        with self.assertRaises(MeasureError):
            measure.p1db_dbm(powers, gains)
        with self.assertRaises(MeasureError):
            measure.p1db_dbm(powers[:2], gains[:2])


class SettlingTest(unittest.TestCase):
    EN_AT = 10e-9
    TAU = 20e-9
    WINDOW = 2e-9

    def run_envelope(self, envelope, stop=310e-9):
        # 1 mV source; the output carries the envelope as a voltage gain into the load
        def source(t):
            return 1e-3 * math.sin(2 * math.pi * 4e9 * t)
        times, sources = sampled(source, 0, stop, int(stop * 160e9))
        outputs = [0.5 * envelope(t - self.EN_AT) * value for t, value in zip(times, sources)]
        return measure.window_gains(times, outputs, sources, 4e9, 0, stop, self.WINDOW)

    def rising(self, t):
        return 5 * (0.01 if t < 0 else max(0.01, 1 - math.exp(-t / self.TAU)))

    def test_exponential_from_below(self):
        # 20 log10(1 - exp(-t / tau)) reaches -0.2 dB at 3.78 tau
        ends, gains = self.run_envelope(self.rising)
        settled_at, settled_db = measure.settling_time(ends, gains, 0.2, 250e-9)
        expected = self.TAU * math.log(1 / (1 - 10 ** (-0.2 / 20)))
        self.assertAlmostEqual(settled_at - self.EN_AT, expected, delta=self.WINDOW)
        self.assertAlmostEqual(settled_db, 20 * math.log10(5), delta=0.01)

    def test_overshoot_from_above(self):
        # 20 log10(1 + 2 exp(-t / tau)) falls to 0.2 dB at 4.45 tau
        def falling(t):
            return 5 * (0.01 if t < 0 else 1 + 2 * math.exp(-t / self.TAU))
        ends, gains = self.run_envelope(falling)
        settled_at, settled_db = measure.settling_time(ends, gains, 0.2, 250e-9)
        expected = self.TAU * math.log(2 / (10 ** (0.2 / 20) - 1))
        self.assertAlmostEqual(settled_at - self.EN_AT, expected, delta=self.WINDOW)

    def test_last_exit_not_first_entry(self):
        # A ringing envelope passes through the band early and leaves it again until about 90 ns
        def ringing(t):
            if t < 0:
                return 0.05
            return 5 * (1 + 0.3 * math.exp(-t / 40e-9) * math.cos(2 * math.pi * t / 30e-9))
        ends, gains = self.run_envelope(ringing)
        settled_at, settled_db = measure.settling_time(ends, gains, 0.2, 250e-9)
        fine = [index * 0.1e-9 for index in range(2500)]
        expected = max(t for t in fine if abs(20 * math.log10(ringing(t) / 5)) > 0.2)
        self.assertGreater(expected, 80e-9)
        self.assertAlmostEqual(settled_at - self.EN_AT, expected, delta=self.WINDOW)

    def test_edge(self):
        times = [0, 10e-9, 10.1e-9, 30e-9, 30.1e-9, 40e-9]
        values = [0, 0, 1.2, 1.2, 0, 0]
        self.assertAlmostEqual(measure.rising_edge(times, values, 0.6), 10.05e-9, delta=1e-15)
        with self.assertRaises(MeasureError):
            measure.rising_edge(times, [0] * len(times), 0.6)

    def test_short_waveform_fails(self):
        ends, gains = self.run_envelope(self.rising, stop=100e-9)
        with self.assertRaises(MeasureError):
            measure.settling_time(ends, gains, 0.2, 250e-9)
        times, values = sampled(lambda t: math.sin(2 * math.pi * 4e9 * t), 0, 100e-9, 16000)
        with self.assertRaises(MeasureError):
            measure.window_gains(times, values, values, 4e9, 0, 200e-9, self.WINDOW)

    def test_drift_fails(self):
        # 3 dB a microsecond keeps every window of the last 60 ns within 0.2 dB of their mean
        ends, gains = self.run_envelope(lambda t: self.rising(t) * 10 ** (3 * t / 1e-6 / 20))
        with self.assertRaises(MeasureError):
            measure.settling_time(ends, gains, 0.2, 250e-9)

    def test_ringing_fails(self):
        ends, gains = self.run_envelope(
            lambda t: self.rising(t) * (1 + 0.1 * math.sin(2 * math.pi * t / 40e-9)))
        with self.assertRaises(MeasureError):
            measure.settling_time(ends, gains, 0.2, 250e-9)

    def test_no_turn_on_seen_fails(self):
        ends, gains = self.run_envelope(lambda t: 5.0)
        with self.assertRaises(MeasureError):
            measure.settling_time(ends, gains, 0.2, 250e-9)

    def test_garbled_input_fails(self):
        ends, gains = self.run_envelope(self.rising)
        broken = list(gains)
        broken[40] = float("nan")
        with self.assertRaises(MeasureError):
            measure.settling_time(ends, broken, 0.2, 250e-9)
        with self.assertRaises(MeasureError):
            measure.settling_time(ends[:-1], gains, 0.2, 250e-9)
        times, values = sampled(lambda t: math.sin(2 * math.pi * 4e9 * t), 0, 20e-9, 3200)
        values[500] = float("nan")
        with self.assertRaises(MeasureError):
            measure.window_gains(times, values, values, 4e9, 0, 20e-9, self.WINDOW)


class RecoveryTest(unittest.TestCase):
    EVENT = 100e-9
    TAU = 60e-9

    def windows(self, envelope, stop=1000e-9):
        # A 1 mV tone in 2 ns windows every 20 ns, read the way the atest bench reads its bursts
        def source(t):
            return 1e-3 * math.sin(2 * math.pi * 4e9 * t)
        ends, gains = [], []
        for start in [index * 20e-9 for index in range(int(stop / 20e-9))]:
            times, sources = sampled(source, start, start + 2e-9, 320)
            outputs = [0.5 * envelope(t - self.EVENT) * value for t, value in zip(times, sources)]
            gains.append(measure.gain_db(
                measure.tone_amplitude(times, outputs, 4e9, start, start + 2e-9),
                measure.tone_amplitude(times, sources, 4e9, start, start + 2e-9)))
            ends.append(start + 2e-9)
        return ends, gains

    def dip(self, t):
        # 5 before the event, pulled down to 0.05 and back with TAU
        return 5.0 if t < 0 else 5 * (1 - 0.99 * math.exp(-t / self.TAU))

    def test_known_dip(self):
        ends, gains = self.windows(self.dip)
        lowest, recovered_at, before = measure.recovery(ends, gains, self.EVENT, 0.2)
        # 20 log10(1 - 0.99 exp(-t / tau)) is -0.2 dB at tau ln(0.99 / (1 - 10^-0.01))
        expected = self.TAU * math.log(0.99 / (1 - 10 ** (-0.2 / 20)))
        self.assertAlmostEqual(recovered_at - self.EVENT, expected, delta=20e-9)
        self.assertAlmostEqual(before, 20 * math.log10(5), delta=0.01)
        # The first window after the event reads the mean envelope of its first 2 ns
        mean = 1 - 0.99 * self.TAU / 2e-9 * (1 - math.exp(-2e-9 / self.TAU))
        self.assertAlmostEqual(lowest, 20 * math.log10(5 * mean), delta=0.1)

    def test_lowest_window_anywhere_after_the_event(self):
        # The gain falls for 200 ns before it recovers, so the lowest window is not the first
        def slow_dip(t):
            return 5.0 if t < 0 else 5 * (1 - 0.9 * math.sin(math.pi * min(t, 400e-9) / 400e-9))
        ends, gains = self.windows(slow_dip)
        lowest, recovered_at, before = measure.recovery(ends, gains, self.EVENT, 0.2)
        self.assertAlmostEqual(lowest, 20 * math.log10(0.5), delta=0.05)
        self.assertGreater(recovered_at - self.EVENT, 380e-9)

    def test_rise_counts_as_outside(self):
        ends, gains = self.windows(lambda t: 5.0 if t < 0 else 5 * (1 + 2 * math.exp(-t / self.TAU)))
        lowest, recovered_at, before = measure.recovery(ends, gains, self.EVENT, 0.2)
        expected = self.TAU * math.log(2 / (10 ** (0.2 / 20) - 1))
        self.assertAlmostEqual(recovered_at - self.EVENT, expected, delta=20e-9)
        self.assertAlmostEqual(lowest, before, delta=0.01)

    def test_no_dip_or_no_recovery_fails(self):
        ends, gains = self.windows(lambda t: 5.0)
        with self.assertRaises(MeasureError):
            measure.recovery(ends, gains, self.EVENT, 0.2)
        ends, gains = self.windows(self.dip, stop=300e-9)
        with self.assertRaises(MeasureError):
            measure.recovery(ends, gains, self.EVENT, 0.2)

    def test_nothing_before_the_event_fails(self):
        ends, gains = self.windows(self.dip)
        with self.assertRaises(MeasureError):
            measure.recovery(ends, gains, 10e-9, 0.2)

    def test_garbled_input_fails(self):
        ends, gains = self.windows(self.dip)
        broken = list(gains)
        broken[20] = float("nan")
        with self.assertRaises(MeasureError):
            measure.recovery(ends, broken, self.EVENT, 0.2)
        with self.assertRaises(MeasureError):
            measure.recovery(ends[:-1], gains, self.EVENT, 0.2)
        with self.assertRaises(MeasureError):
            measure.recovery(ends[::-1], gains[::-1], self.EVENT, 0.2)


class BlockerTest(unittest.TestCase):
    def test_common_period(self):
        self.assertAlmostEqual(measure.common_period([4e9, 2.44e9]), 25e-9, delta=1e-18)
        self.assertAlmostEqual(measure.common_period([5.5e9, 4e9]), 2e-9, delta=1e-18)
        with self.assertRaises(MeasureError):
            measure.common_period([4e9, 2.4e9 + 0.5])
        with self.assertRaises(MeasureError):
            measure.common_period([4e9, float("nan")])

    def curve(self, level):
        # flat at 14 dB, then 0.5 dB lost per dB above -25 dBm: 1 dB down at -23 dBm.
        # The level comes back 0.02 dB low, as a sampled source gives it.
        return level - 0.02, 14 - max(0, 0.5 * (level + 25))

    def test_known_level(self):
        levels = []

        def gain_at(level):
            levels.append(level)
            return self.curve(level)
        level, runs = measure.compression_level(gain_at, -34, -10, 6, 14.0)
        self.assertAlmostEqual(level, -23.02, places=9)
        self.assertLessEqual(len(levels), 7)
        self.assertEqual(len(runs), len(set(levels)))

    def test_smooth_curve(self):
        # 10 log10(1 + 10^((p + 20) / 10)) of loss is 1 dB at -25.87 dBm
        def gain_at(level):
            return level, 14 - 10 * math.log10(1 + 10 ** ((level + 20) / 10))
        expected = -20 + 10 * math.log10(10 ** 0.1 - 1)
        level, runs = measure.compression_level(gain_at, -34, -10, 6, 14.0)
        self.assertAlmostEqual(level, expected, delta=0.03)

    def test_level_outside_the_bracket_fails(self):
        with self.assertRaises(MeasureError):
            measure.compression_level(self.curve, -40, -24, 5, 14.0)
        with self.assertRaises(MeasureError):
            measure.compression_level(self.curve, -20, -10, 5, 14.0)

    def test_garbled_gain_fails(self):
        with self.assertRaises(MeasureError):
            measure.compression_level(lambda level: (level, float("nan")), -34, -10, 6, 14.0)
        with self.assertRaises(MeasureError):
            measure.compression_level(self.curve, -10, -34, 6, 14.0)


class RingTest(unittest.TestCase):
    def test_decay_ratio(self):
        # decays by e every nanosecond after a kick at 1 ns: 5 ns later it is 43.4 dB down
        def wave(t):
            return 0 if t < 1e-9 else math.exp(-(t - 1e-9) / 1e-9) * math.cos(2 * math.pi * 5e9 * (t - 1e-9))
        times, values = sampled(wave, 0, 20e-9, 40000)
        ratio = measure.ring_ratio_db(times, values, 1e-9, 5e-9, 10e-9)
        self.assertAlmostEqual(ratio, 20 * math.log10(math.exp(-5)), delta=0.2)

    def test_growing_oscillation_reads_high(self):
        def wave(t):
            return 1e-3 * math.exp(t / 4e-9) * math.sin(2 * math.pi * 2e9 * t)
        times, values = sampled(wave, 0, 20e-9, 40000)
        self.assertGreater(measure.ring_ratio_db(times, values, 1e-9, 5e-9, 10e-9), 0)


class NoiseTest(unittest.TestCase):
    def test_source_alone_is_0_db(self):
        density = math.sqrt(4 * measure.BOLTZMANN * 290 * 50)
        self.assertAlmostEqual(measure.noise_figure_db(density), 0.0, places=9)
        self.assertAlmostEqual(measure.noise_figure_db(density * math.sqrt(2)), 10 * math.log10(2), places=9)
        with self.assertRaises(MeasureError):
            measure.noise_figure_db(float("inf"))

    def run_attenuator(self, temperature):
        sys.path.insert(0, str(ROOT / "benches"))
        import lna_bench
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "attenuator.sp"
            lines = ["Noise figure of a matched attenuator", f".temp {temperature}",
                     f".include {ROOT}/tests/cases/attenuator.sp"]
            lines += lna_bench.noise_source_and_load(temperature)
            lines += lna_bench.control(lna_bench.noise_analysis())
            lna_bench.write(deck, lines)
            subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, check=True)
            rows = measure.read_columns(Path(folder) / "noise.dat", 2)
        return [measure.noise_figure_db(row[1]) for row in rows]

    def test_attenuator_at_290_k(self):
        figures = self.run_attenuator(16.85)
        self.assertEqual(len(figures), 18)
        for figure in figures:
            self.assertAlmostEqual(figure, 20 * math.log10(2), delta=0.02)

    def test_attenuator_at_105_c(self):
        # The pad is hot but the source stays at 290 K: F = 1 + (L - 1) T / 290
        expected = 10 * math.log10(1 + 3 * (105 + 273.15) / 290)
        for figure in self.run_attenuator(105):
            self.assertAlmostEqual(figure, expected, delta=0.02)


class DifferenceTest(unittest.TestCase):
    def test_worst_point_either_sign(self):
        reference = {(0, 3.1e9): 10.3, (0, 4.8e9): 9.4, (15, 3.1e9): 14.0}
        below = {(0, 3.1e9): 10.0, (0, 4.8e9): 9.5, (15, 3.1e9): 14.1}
        above = {(0, 3.1e9): 10.4, (0, 4.8e9): 9.7, (15, 3.1e9): 14.0}
        self.assertAlmostEqual(measure.largest_difference_db(below, reference), 0.3)
        self.assertAlmostEqual(measure.largest_difference_db(above, reference), 0.3)
        self.assertAlmostEqual(measure.largest_difference_db(reference, below), 0.3)

    def test_missing_or_garbled_point_fails(self):
        reference = {(0, 3.1e9): 10.3, (0, 4.8e9): 9.4}
        with self.assertRaises(MeasureError):
            measure.largest_difference_db({(0, 3.1e9): 10.3}, reference)
        with self.assertRaises(MeasureError):
            measure.largest_difference_db({(0, 3.1e9): 10.3, (0, 4.8e9): float("nan")}, reference)
        with self.assertRaises(MeasureError):
            measure.largest_difference_db({}, {})


class TwoPortTest(unittest.TestCase):
    def test_matched_attenuator(self):
        k, delta = measure.rollett(0, 0.5, 0.5, 0)
        self.assertAlmostEqual(k, (1 + 0.0625) / 0.5)
        self.assertAlmostEqual(delta, 0.25)

    def test_unilateral(self):
        k, delta = measure.rollett(0.5, 0, 4, 0.2)
        self.assertEqual(k, math.inf)
        self.assertAlmostEqual(delta, 0.1)

    def test_stability_picks_the_lowest_k_in_either_order(self):
        attenuator = (1e9, 0, 0.5, 0.5, 0)     # K 2.125, delta 0.25
        mismatched = (2e9, 0.5, 0.5, 0.5, 0.5)  # K 1.0, delta 0
        for points in ([attenuator, mismatched], [mismatched, attenuator]):
            k, frequency, delta = measure.stability(points)
            self.assertAlmostEqual(k, 1.0)
            self.assertEqual(frequency, 2e9)
            self.assertAlmostEqual(delta, 0.25)

    def test_stability_of_nothing_fails(self):
        with self.assertRaises(MeasureError):
            measure.stability([])

    def test_read_s_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "s.dat"
            path.write_text(" 1e9 0.1 0.2 1e9 0.01 0 1e9 3 -1 1e9 0.2 0.1\n")
            (frequency, s11, s12, s21, s22), = measure.s_parameters(path)
            self.assertEqual((frequency, s11, s21), (1e9, complex(0.1, 0.2), complex(3, -1)))
            path.write_text(" 1e9 0.1 0.2 1e9 x 0 1e9 3 -1 1e9 0.2 0.1\n")
            with self.assertRaises(MeasureError):
                measure.s_parameters(path)
            path.write_text("")
            with self.assertRaises(MeasureError):
                measure.s_parameters(path)
            with self.assertRaises(MeasureError):
                measure.s_parameters(Path(folder) / "missing.dat")


if __name__ == "__main__":
    unittest.main()
