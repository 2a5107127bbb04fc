import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

GATE = "fingers 54 width 5 length 0.13 plate_level 2 plate_width 1.49 plate_length 32.25"
PATHS = [("src", 4, 10, 10), ("d1", 5, 10, 20), ("d2", 7, 6, 60), ("vdd", 4, 5, 50),
         ("g1", 7, 4, 8), ("ld1_b", 7, 6, 120), ("ld2_a", 7, 6, 80)]


def run(segments, gate=GATE):
    """Writes the include from a tracked list in plain tclsh; returns the resistors and the log."""
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "res.spice"
        tracked = " ".join("{%s %s %s %s}" % segment for segment in segments)
        script = (f"source {ROOT}/layout/draw.tcl\n"
                  f"source {ROOT}/layout/resistance.tcl\n"
                  f"set tracked {{{tracked}}}\n"
                  f"set m1_gate {{{gate}}}\n"
                  f"write_resistance {out}\n")
        (Path(folder) / "write.tcl").write_text(script)
        result = subprocess.run(["tclsh", str(Path(folder) / "write.tcl")], capture_output=True,
                                text=True)
        text = out.read_text() if out.exists() else ""
    values = {m.group(1): float(m.group(2))
              for m in re.finditer(r"^R(\w+) \S+ \S+ (\S+)$", text, re.M)}
    return result, values


class ResistanceIncludeTest(unittest.TestCase):
    def test_known_paths(self):
        result, values = run(PATHS + [("g1/top", 2, 2, 2), ("g1/bottom", 2, 2, 4)])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(values["src"], 0.088 * 10 / 10, places=4)
        self.assertAlmostEqual(values["d1"], 0.088 * 20 / 10, places=4)
        self.assertAlmostEqual(values["d2"], 0.011 * 60 / 6, places=4)
        self.assertAlmostEqual(values["vdd"], 0.088 * 50 / 5, places=4)
        # Trunk, the two branches in parallel, the two gate plates loaded along their
        # length, and 54 fingers contacted at both ends.
        branches = 1 / (1 / 0.088 + 1 / 0.176)
        plates = 0.088 * 32.25 / 1.49 / 3 / 2
        fingers = 7.0 * 5 / 0.13 / 12 / 54
        self.assertAlmostEqual(values["g1"], 0.022 + branches + plates + fingers, places=4)

    def test_branch_order_does_not_matter(self):
        _, first = run(PATHS + [("g1/top", 2, 2, 2), ("g1/bottom", 2, 2, 4)])
        _, second = run(PATHS + [("g1/bottom", 2, 2, 4), ("g1/top", 2, 2, 2)])
        self.assertEqual(first, second)

    def test_missing_path_fails(self):
        result, _ = run([segment for segment in PATHS if segment[0] != "d1"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no drawn segment for the path d1", result.stderr)

    def test_garbled_segment_fails(self):
        result, _ = run(PATHS + [("src", 4, 0, 5)])
        self.assertNotEqual(result.returncode, 0)
        result, _ = run(PATHS + [("src", 4, "wide", 5)])
        self.assertNotEqual(result.returncode, 0)

    def test_missing_gate_geometry_fails(self):
        result, _ = run(PATHS, gate="fingers 54")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
