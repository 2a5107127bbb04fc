import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class GeneratedTest(unittest.TestCase):
    def test_amplifier_schematic_matches_its_script(self):
        typed = subprocess.run(["tclsh", str(ROOT / "xschem/lna_amp.tcl")], capture_output=True,
                               text=True, check=True).stdout
        self.assertEqual(typed, (ROOT / "xschem/lna_amp.sch").read_text())


if __name__ == "__main__":
    unittest.main()
