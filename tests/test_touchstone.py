import cmath
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import touchstone_file as touchstone  # noqa: E402
from measure import MeasureError  # noqa: E402
from touchstone_file import NetworkPoint, NoisePoint  # noqa: E402

# The matched 6.02 dB attenuator of tests/cases: its Y22 / |Y21|^2 is 46.875 ohm.
LOSS = 4.0
ATTENUATOR_RN = 46.875


def hand_made():
    network = [NetworkPoint(1e9, 0.5j, 4.0, 0.01, -0.2),
               NetworkPoint(2e9, cmath.rect(0.3, -1.0), cmath.rect(3.5, 2.5), 0.02j, 0.1 + 0.1j)]
    noise = [NoisePoint(1e9, 1.5, cmath.rect(0.2, math.radians(-30)), 25.0),
             NoisePoint(2e9, 2.0, cmath.rect(0.4, math.radians(120)), 40.0)]
    return network, noise


class FileTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "part.s2p"

    def tearDown(self):
        self.folder.cleanup()

    def write_text(self, text):
        self.path.write_text(text)
        return self.path

    def test_round_trip(self):
        network, noise = hand_made()
        touchstone.write_s2p(self.path, network, noise, ["corner typical, trim code 7"])
        lines = self.path.read_text().splitlines()
        self.assertIn("# GHz S MA R 50", lines)
        self.assertEqual(lines[0], "! corner typical, trim code 7")
        # Rn is written normalised: 25 ohm over 50 ohm
        self.assertEqual(lines[-2].split()[-1], "0.5")
        written = touchstone.read_s2p(self.path)
        self.assertEqual(written.reference, 50.0)
        self.assertIn("corner typical, trim code 7", written.comments)
        for before, after in zip(network + noise, written.network + written.noise):
            self.assertAlmostEqual(before.frequency, after.frequency, delta=1e-3)
            for one, other in zip(before[1:], after[1:]):
                self.assertAlmostEqual(abs(one - other), 0, places=6)

    def test_formats_units_and_reference(self):
        # 1 GHz in MHz, dB and angle, 75 ohm: |S11| of -6.0206 dB is 0.5, Rn of 0.4 is 30 ohm
        text = ("! hand-made\n# MHz S DB R 75\n"
                "1000 -6.0206 90 20 0 -40 0 0 180\n"
                "1000 1.5 0.2 -90 0.4\n")
        written = touchstone.read_s2p(self.write_text(text))
        (point,), (noise,) = written.network, written.noise
        self.assertEqual(point.frequency, 1e9)
        self.assertAlmostEqual(abs(point.s11 - 0.5j), 0, places=5)
        self.assertAlmostEqual(abs(point.s21 - 10), 0, places=9)
        self.assertAlmostEqual(abs(point.s12 - 0.01), 0, places=9)
        self.assertAlmostEqual(abs(point.s22 + 1), 0, places=9)
        self.assertAlmostEqual(abs(noise.gamma_opt + 0.2j), 0, places=9)
        self.assertAlmostEqual(noise.rn_ohm, 30.0)
        self.assertEqual(written.reference, 75.0)
        text = "# Hz S RI\n1e9 0.1 -0.2 3 4 0 0 0.5 0\n"
        (point,) = touchstone.read_s2p(self.write_text(text)).network
        self.assertEqual((point.frequency, point.s11, point.s21), (1e9, 0.1 - 0.2j, 3 + 4j))

    def test_garbled_files_fail(self):
        good = "# GHz S MA R 50\n1 0.5 0 4 0 0.01 0 0.2 0\n2 0.5 0 4 0 0.01 0 0.2 0\n"
        broken = {
            "no option line": "1 0.5 0 4 0 0.01 0 0.2 0\n",
            "two option lines": "# GHz S MA R 50\n" + good,
            "Y-parameters": good.replace(" S ", " Y "),
            "unknown option": good.replace(" MA ", " XX "),
            "negative reference": good.replace("R 50", "R -50"),
            "a word": good.replace("0.01", "abc"),
            "a short line": good.replace("0.2 0\n2", "0.2\n2"),
            "no data": "# GHz S MA R 50\n! nothing\n",
            "noise line of four": good + "1 1.5 0.2 30\n",
            "noise frequencies falling": good + "2 1.5 0.2 30 0.5\n1 1.5 0.2 30 0.5\n",
            "optimum outside the unit circle": good + "1 1.5 1.2 30 0.5\n",
            "negative Rn": good + "1 1.5 0.2 30 -0.5\n",
            "not a number": good + "1 nan 0.2 30 0.5\n",
        }
        for what, text in broken.items():
            with self.subTest(what), self.assertRaises(MeasureError):
                touchstone.read_s2p(self.write_text(text))
        self.assertEqual(len(touchstone.read_s2p(self.write_text(good)).network), 2)
        with self.assertRaises(MeasureError):
            touchstone.read_s2p(Path(self.folder.name) / "missing.s2p")

    def test_writer_refuses_bad_data(self):
        network, noise = hand_made()
        cases = {
            "falling frequencies": (network[::-1], noise),
            "noise above the network": (network[:1], noise[1:]),
            "no network": ([], noise),
            "not a number": ([network[0]._replace(s21=complex(math.nan, 0))], noise[:1]),
            "negative Rn": (network, [noise[0]._replace(rn_ohm=-1.0)]),
        }
        for what, (points, noise_points) in cases.items():
            with self.subTest(what), self.assertRaises(MeasureError):
                touchstone.write_s2p(self.path, points, noise_points, [])


class NoiseTest(unittest.TestCase):
    def test_reference_temperature(self):
        # A matched attenuator at T against a 290 K source: F = 1 + (L - 1) T / 290 K
        loss_db = 10 * math.log10(LOSS)
        self.assertAlmostEqual(touchstone.figure_at_290k(loss_db, 16.85), loss_db, places=9)
        for temperature in (105, -40):
            expected = 10 * math.log10(1 + (LOSS - 1) * (temperature + 273.15) / 290)
            self.assertAlmostEqual(touchstone.figure_at_290k(loss_db, temperature), expected, places=9)
        point = touchstone.noise_at_290k(NoisePoint(1e9, loss_db, 0.1j, 50.0), 105)
        self.assertAlmostEqual(point.rn_ohm, 50.0 * 378.15 / 290)
        self.assertEqual(point.gamma_opt, 0.1j)

    def test_figure_from_parameters(self):
        # F = Fmin + 4 rn |Gs - Gopt|^2 / ((1 - |Gs|^2) |1 + Gopt|^2): 2 + 4 * 0.5 * 0.25 / 2.25
        point = NoisePoint(1e9, 10 * math.log10(2), 0.5, 25.0)
        self.assertAlmostEqual(touchstone.figure_from_parameters(point),
                               10 * math.log10(2 + 0.5 / 2.25), places=9)
        self.assertAlmostEqual(touchstone.figure_from_parameters(point, 0.5), 10 * math.log10(2),
                               places=9)
        with self.assertRaises(MeasureError):
            touchstone.figure_from_parameters(point, 1.0)

    def test_worst_excess_in_either_order(self):
        noise = [NoisePoint(f * 1e9, nfmin, 0, 10.0) for f, nfmin in ((3, 2.0), (4, 2.5), (5, 2.2))]
        reference = [(3e9, 2.1), (4e9, 2.4), (5e9, 2.5)]
        self.assertEqual(touchstone.nfmin_excess(noise, reference), (2.5 - 2.4, 4e9))
        self.assertEqual(touchstone.nfmin_excess(noise[::-1], reference[::-1]), (2.5 - 2.4, 4e9))
        low_first = [(3e9, 1.5), (4e9, 2.6), (5e9, 2.3)]
        excess, frequency = touchstone.nfmin_excess(noise, low_first)
        self.assertAlmostEqual(excess, 0.5)
        self.assertEqual(frequency, 3e9)
        excess, frequency = touchstone.nfmin_excess(noise[::-1], low_first[::-1])
        self.assertAlmostEqual(excess, 0.5)
        self.assertEqual(frequency, 3e9)

    def test_missing_reference_point_fails(self):
        noise = [NoisePoint(3e9, 2.0, 0, 10.0)]
        for reference in ([(3.5e9, 2.1)], [], [(3e9, math.nan)]):
            with self.assertRaises(MeasureError):
                touchstone.nfmin_excess(noise, reference)
        with self.assertRaises(MeasureError):
            touchstone.nfmin_excess(noise * 2, [(3e9, 2.1)])

    def test_analysis_temperature(self):
        output = "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n" * 2
        self.assertEqual(touchstone.analysis_temperature(output), 105.0)
        for broken in ("", output + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"):
            with self.assertRaises(MeasureError):
                touchstone.analysis_temperature(broken)


class SimulatedAttenuatorTest(unittest.TestCase):
    """The attenuator of tests/cases through ngspice's noise-enabled sp, the file and back."""

    def run_sp(self, folder, temperature, coil):
        deck = Path(folder) / "attenuator_sp.sp"
        front = [f"Lfront port1 rfin {coil}"] if coil else ["Rfront port1 rfin 1e-6 noisy=0"]
        deck.write_text("\n".join([
            "Noise parameters of a matched attenuator", f".temp {temperature}",
            f".include {ROOT}/tests/cases/attenuator.sp", *front,
            "V1 port1 0 dc 0 ac 1 portnum 1 z0 50",
            "V2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
            ".control", "set num_threads=1", "sp lin 3 1e9 3e9 1",
            "wrdata sweep.dat s_1_1 s_2_1 s_1_2 s_2_2 nf nfmin sopt rn", ".endc", ".end"]) + "\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, check=True)
        network, figures, noise = touchstone.read_sp_sweep(Path(folder) / "sweep.dat")
        simulated = touchstone.analysis_temperature(result.stdout)
        self.assertEqual(simulated, temperature)
        noise = [touchstone.noise_at_290k(point, simulated) for point in noise]
        path = Path(folder) / "attenuator.s2p"
        touchstone.write_s2p(path, network, noise, ["matched attenuator"])
        return touchstone.read_s2p(path)

    def test_hot_attenuator(self):
        ratio = (105 + 273.15) / 290
        with tempfile.TemporaryDirectory() as folder:
            written = self.run_sp(folder, 105, None)
        self.assertEqual(len(written.noise), 3)
        for point, noise in zip(written.network, written.noise):
            self.assertAlmostEqual(abs(point.s21), 0.5, places=5)
            self.assertAlmostEqual(noise.nfmin_db, 10 * math.log10(1 + (LOSS - 1) * ratio), delta=0.001)
            self.assertLess(abs(noise.gamma_opt), 1e-4)
            self.assertAlmostEqual(noise.rn_ohm, ATTENUATOR_RN * ratio, delta=0.01)

    def test_coil_moves_the_optimum(self):
        # A lossless series coil leaves NFmin at the loss, and the optimum source is
        # 50 - j w L, the conjugate of what the source then sees.
        with tempfile.TemporaryDirectory() as folder:
            written = self.run_sp(folder, 16.85, "2n")
        for noise in written.noise:
            reactance = 2 * math.pi * noise.frequency * 2e-9
            expected = -1j * reactance / (100 - 1j * reactance)
            self.assertAlmostEqual(noise.nfmin_db, 10 * math.log10(LOSS), delta=0.001)
            self.assertAlmostEqual(abs(noise.gamma_opt - expected), 0, places=5)
            self.assertLess(cmath.phase(noise.gamma_opt), 0)


if __name__ == "__main__":
    unittest.main()
