import math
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
NAN_AT_CODE_0 = ROOT / "tests" / "cases" / "model_nan_at_code_0.patch"
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"
TWO_STATE_LINE = "en, trim and atest_en not checked at x or z: this simulator has two states only"


def run_top(sources, top, folder, *plusargs):
    image = Path(folder) / f"{top}.vvp"
    build = subprocess.run([IVERILOG, "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True, timeout=60)
    if build.returncode != 0:
        raise AssertionError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return subprocess.run([VVP, "-n", str(image), *plusargs], capture_output=True, text=True,
                          cwd=folder, timeout=120)


# The same options as make model-verilator: every lint warning is fatal, and a C++ compiler
# warning fails the build here too.
def verilate(sources, top, folder):
    verilator = shutil.which("verilator")
    if verilator is None:
        raise AssertionError("verilator is not installed")
    zero_delay = subprocess.run([verilator, "--no-sched-zero-delay", "--version"], capture_output=True)
    options = ["--no-sched-zero-delay"] if zero_delay.returncode == 0 else []
    build = subprocess.run([verilator, "--binary", "-Wall", *options, "--build-jobs", "2",
                            "--top-module", top, "--Mdir", str(Path(folder) / f"{top}_obj"),
                            *map(str, sources)], capture_output=True, text=True, timeout=600)
    log = build.stdout + build.stderr
    if build.returncode != 0 or re.search(r"warning", log, re.IGNORECASE):
        raise AssertionError(f"verilator failed or warned:\n{log}")
    return Path(folder) / f"{top}_obj" / f"V{top}"


def run_binary(binary, folder, *plusargs):
    return subprocess.run([str(binary), *plusargs], capture_output=True, text=True, cwd=folder,
                          timeout=120)


def planted_copy(folder, patch_path):
    """model/lna.sv and model/lna_tb.sv copied into folder with a planted bug."""
    copy = Path(folder) / "model"
    copy.mkdir()
    shutil.copy(MODEL / "lna.sv", copy)
    shutil.copy(MODEL / "lna_tb.sv", copy)
    with open(patch_path) as patch:
        planted = subprocess.run(["patch", "-p1", "--forward", "--batch"], stdin=patch, cwd=folder,
                                 capture_output=True, text=True)
    if planted.returncode != 0:
        raise AssertionError(planted.stdout + planted.stderr)
    if (copy / "lna.sv").read_text() == (MODEL / "lna.sv").read_text():
        raise AssertionError(f"{patch_path.name} changed nothing")
    return copy


def failure_count(output):
    counts = re.findall(r"^failures = (\d+)$", output, re.MULTILINE)
    return int(counts[-1]) if counts else None


def lagrange(xs, ys, x):
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        term = yi
        for j, xj in enumerate(xs):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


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

    def test_x_and_z_are_checked(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_top([MODEL / "lna.sv", MODEL / "lna_tb.sv"], "lna_tb", folder,
                             f"+lna_params={PARAMS}")
        output = result.stdout + result.stderr
        self.assertNotIn(TWO_STATE_LINE, output)
        self.assertIn("trim is 1x01, unknown bits taken as 0", output)
        self.assertIn("en is z, taken as off", output)

    def test_unknown_output_fails_the_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = planted_copy(folder, UNKNOWN_OUTPUT)
            result = run_top([copy / "lna.sv", copy / "lna_tb.sv"], "lna_tb", folder,
                             f"+lna_params={PARAMS}")
        output = result.stdout + result.stderr
        self.assertNotEqual(result.returncode, 0, output)
        self.assertGreater(failure_count(output) or 0, 0, output)
        self.assertIn("rf_out became NaN or inf", output)

    def test_nan_at_code_0_fails_the_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = planted_copy(folder, NAN_AT_CODE_0)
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
                params.write_bytes(text.encode())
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

    def test_value_that_is_not_a_number(self):
        status, output = self.run_with(PARAMS.read_text().replace("vsat_v = 0.3", "vsat_v = V"))
        self.assertNotEqual(status, 0)
        self.assertIn("has no number", output)

    def test_value_out_of_range(self):
        status, output = self.run_with(PARAMS.read_text().replace("vsat_v = 0.3", "vsat_v = 3e400"))
        self.assertNotEqual(status, 0)
        self.assertIn("does not read as a finite number", output)

    def test_windows_line_ends(self):
        status, output = self.run_with(PARAMS.read_text().replace("\n", "\r\n"))
        self.assertEqual(status, 0, output)
        self.assertEqual(failure_count(output), 0, output)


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
                 "iip3_dbm", "spacing_hz"] + [f"gain{edge}_code_{code}_db" for code in range(16)
                                              for edge in ("", "_3g1", "_4g8")]
        self.assertEqual(sorted(found), sorted(names))
        self.assertAlmostEqual(found["gain_db"], found["equation_db"], delta=0.05)
        # Code 0 draws is_0 exactly, so the edges sit at shape_3g1_0 = -0.6 and shape_4g8_0 = -0.7
        # dB from 4 GHz. Code 8 draws 3.53 mA, between is_1 and is_2.
        self.assertAlmostEqual(found["gain_3g1_code_0_db"] - found["gain_code_0_db"], -0.6, delta=0.005)
        self.assertAlmostEqual(found["gain_4g8_code_0_db"] - found["gain_code_0_db"], -0.7, delta=0.005)
        currents = (2.0e-3, 3.5e-3, 5.0e-3)
        self.assertAlmostEqual(found["gain_3g1_code_8_db"] - found["gain_code_8_db"],
                               lagrange(currents, (-0.6, -0.8, -0.9), 3.53e-3), delta=0.005)
        self.assertAlmostEqual(found["gain_4g8_code_8_db"] - found["gain_code_8_db"],
                               lagrange(currents, (-0.7, -0.5, -0.4), 3.53e-3), delta=0.005)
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

    def test_gain_follows_the_stack_current_against_code(self):
        # Stack current and gain worked out here from the parameter file, at codes 8 and 15
        params = {name.strip(): float(value) for name, value in
                  (line.split("=") for line in PARAMS.read_text().splitlines()
                   if "=" in line and not line.startswith("#"))}
        currents = [params[f"is_{index}"] for index in range(3)]
        for code, units in ((8, params["w3"]), (15, 1 + params["w1"] + params["w2"] + params["w3"])):
            stack = params["i0_a"] + params["iu_a"] * units + params["i2_a"] * units ** 2
            gain = 1.0
            for factor in ("hin", "gm1", "zd1", "tc", "gm2", "zd2", "tout"):
                gain *= lagrange(currents, [params[f"{factor}_{index}"] for index in range(3)], stack)
            with tempfile.TemporaryDirectory() as folder:
                result = run_top([MODEL / "lna.sv", MODEL / "lna_measure.sv"], "lna_measure", folder,
                                 f"+lna_params={PARAMS}", f"+code={code}")
            output = result.stdout + result.stderr
            self.assertEqual(result.returncode, 0, output)
            self.assertAlmostEqual(figures(output)["equation_db"], 20 * math.log10(gain), delta=1e-3,
                                   msg=f"code {code}")

    def test_code_is_needed(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_top([MODEL / "lna.sv", MODEL / "lna_measure.sv"], "lna_measure", folder,
                             f"+lna_params={PARAMS}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("+code=N is needed", result.stdout + result.stderr)


# VERILATOR
# One build of the testbench serves every case that changes only the parameter file.
class VerilatorTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.testbench = verilate([MODEL / "lna.sv", MODEL / "lna_tb.sv"], "lna_tb", cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_with(self, text):
        params = Path(self.folder.name) / "params.txt"
        params.unlink(missing_ok=True)
        if text is not None:
            params.write_bytes(text.encode())
        result = run_binary(self.testbench, self.folder.name, f"+lna_params={params}")
        return result.returncode, result.stdout + result.stderr

    def test_bench_passes(self):
        status, output = self.run_with(PARAMS.read_text())
        self.assertEqual(status, 0, output)
        self.assertEqual(failure_count(output), 0, output)
        self.assertNotIn("FAIL", output)
        self.assertIn(TWO_STATE_LINE, output)

    def test_parameter_file_faults(self):
        text = PARAMS.read_text()
        cases = [
            (None, "cannot open parameter file"),
            (text.replace("vsat_v = 0.3", "vsat_v = 0.3V"), "has no number"),
            (text.replace("vsat_v = 0.3", "vsat_v = V"), "has no number"),
            (text.replace("vsat_v = 0.3", "vsat_v = 3e400"), "does not read as a finite number"),
            (text + "k3 per v2 100\n", "is not 'name = value'"),
            ("".join(line for line in text.splitlines(keepends=True) if not line.startswith("vsat_v")),
             "does not set vsat_v"),
        ]
        for params, message in cases:
            with self.subTest(message=message):
                status, output = self.run_with(params)
                self.assertNotEqual(status, 0, output)
                self.assertIn(message, output)
                self.assertIsNone(failure_count(output), output)

    def test_windows_line_ends(self):
        status, output = self.run_with(PARAMS.read_text().replace("\n", "\r\n"))
        self.assertEqual(status, 0, output)
        self.assertEqual(failure_count(output), 0, output)

    # The planted unknown trim bit cannot be reached in two states, so this plant stands in for it.
    def test_nan_at_code_0_fails_the_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = planted_copy(folder, NAN_AT_CODE_0)
            binary = verilate([copy / "lna.sv", copy / "lna_tb.sv"], "lna_tb", folder)
            result = run_binary(binary, folder, f"+lna_params={PARAMS}")
        output = result.stdout + result.stderr
        self.assertNotEqual(result.returncode, 0, output)
        self.assertGreater(failure_count(output) or 0, 0, output)
        self.assertIn("rf_out became NaN or inf", output)

    def test_measuring_top_matches_icarus(self):
        sources = [MODEL / "lna.sv", MODEL / "lna_measure.sv"]
        arguments = [f"+lna_params={PARAMS}", "+code=8"]
        with tempfile.TemporaryDirectory() as folder:
            icarus = run_top(sources, "lna_measure", folder, *arguments)
            verilator = run_binary(verilate(sources, "lna_measure", folder), folder, *arguments)
        self.assertEqual(icarus.returncode, 0, icarus.stdout + icarus.stderr)
        self.assertEqual(verilator.returncode, 0, verilator.stdout + verilator.stderr)
        expected, found = figures(icarus.stdout), figures(verilator.stdout)
        self.assertEqual(sorted(found), sorted(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, delta=1e-3, msg=name)


if __name__ == "__main__":
    unittest.main()
