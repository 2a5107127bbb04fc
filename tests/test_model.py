import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
UNKNOWN_OUTPUT = ROOT / "tests" / "cases" / "model_unknown_output.patch"
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"


def run_top(sources, top, folder, *plusargs):
    image = Path(folder) / f"{top}.vvp"
    build = subprocess.run([IVERILOG, "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True, timeout=60)
    if build.returncode != 0:
        raise AssertionError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return subprocess.run([VVP, "-n", str(image), *plusargs], capture_output=True, text=True,
                          cwd=folder, timeout=120)


def failure_count(output):
    counts = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    return int(counts[-1]) if counts else None


def figures(output):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


# MODEL BENCH
class BenchTest(unittest.TestCase):
    def test_bench_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_top([MODEL / "lna.sv", MODEL / "lna_tb.sv"], "lna_tb", folder,
                             f"+lna_params={PARAMS}")
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        self.assertEqual(failure_count(output), 0, output)
        self.assertNotIn("FAIL", output)

    def test_unknown_output_fails_the_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "model"
            copy.mkdir()
            shutil.copy(MODEL / "lna.sv", copy)
            shutil.copy(MODEL / "lna_tb.sv", copy)
            with open(UNKNOWN_OUTPUT) as patch:
                planted = subprocess.run(["patch", "-p1", "--forward", "--batch"], stdin=patch, cwd=folder,
                                         capture_output=True, text=True)
            self.assertEqual(planted.returncode, 0, planted.stdout + planted.stderr)
            self.assertNotEqual((copy / "lna.sv").read_text(), (MODEL / "lna.sv").read_text())
            result = run_top([copy / "lna.sv", copy / "lna_tb.sv"], "lna_tb", folder,
                             f"+lna_params={PARAMS}")
        output = result.stdout + result.stderr
        self.assertNotEqual(result.returncode, 0, output)
        self.assertGreater(failure_count(output) or 0, 0, output)
        self.assertIn("rf_out became NaN or inf", output)


# PARAMETER FILE
class ParameterFileTest(unittest.TestCase):
    def run_with(self, text):
        with tempfile.TemporaryDirectory() as folder:
            params = Path(folder) / "params.txt"
            if text is not None:
                params.write_text(text)
            result = run_top([MODEL / "lna.sv", MODEL / "lna_tb.sv"], "lna_tb", folder,
                             f"+lna_params={params}")
        return result.returncode, result.stdout + result.stderr

    def test_missing_file(self):
        status, output = self.run_with(None)
        self.assertNotEqual(status, 0)
        self.assertIn("cannot open parameter file", output)
        self.assertIsNone(failure_count(output))

    def test_missing_parameter(self):
        text = "".join(line for line in PARAMS.read_text().splitlines(keepends=True)
                       if not line.startswith("vsat_v"))
        status, output = self.run_with(text)
        self.assertNotEqual(status, 0)
        self.assertIn("does not set vsat_v", output)

    def test_unparsed_line(self):
        status, output = self.run_with(PARAMS.read_text() + "k3 per v2 100\n")
        self.assertNotEqual(status, 0)
        self.assertIn("is not 'name = value'", output)

    def test_value_with_a_unit(self):
        status, output = self.run_with(PARAMS.read_text().replace("vsat_v = 0.3", "vsat_v = 0.3V"))
        self.assertNotEqual(status, 0)
        self.assertIn("has no number", output)


# MEASURING TOP
class MeasureTest(unittest.TestCase):
    def test_figures_at_midscale(self):
        with tempfile.TemporaryDirectory() as folder:
            csv = Path(folder) / "sweep.csv"
            result = run_top([MODEL / "lna.sv", MODEL / "lna_measure.sv"], "lna_measure", folder,
                             f"+lna_params={PARAMS}", "+code=8", f"+power_csv={csv}")
            rows = csv.read_text().splitlines()
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        found = figures(output)
        names = ["gain_db", "equation_db", "max_step_db", "p1db_dbm", "fund_dbm", "im3_dbm",
                 "iip3_dbm", "spacing_hz"] + [f"gain_code_{code}_db" for code in range(16)]
        self.assertEqual(sorted(found), sorted(names))
        self.assertAlmostEqual(found["gain_db"], found["equation_db"], delta=0.05)
        self.assertEqual(found["gain_code_8_db"], found["gain_db"])
        steps = [abs(found[f"gain_code_{code}_db"] - found[f"gain_code_{code - 1}_db"])
                 for code in range(1, 16)]
        self.assertAlmostEqual(found["max_step_db"], max(steps), places=3)
        self.assertLess(found["p1db_dbm"], -5)
        self.assertGreater(found["p1db_dbm"], -40)
        # A cubic input stage alone puts IIP3 about 9.6 dB above P1dB
        self.assertGreater(found["iip3_dbm"], found["p1db_dbm"])
        self.assertEqual(found["spacing_hz"], 50e6)
        self.assertEqual(rows[0], "power_dbm,gain_db")
        self.assertEqual(len(rows), 37)

    def test_code_is_needed(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_top([MODEL / "lna.sv", MODEL / "lna_measure.sv"], "lna_measure", folder,
                             f"+lna_params={PARAMS}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("+code=N is needed", result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
