import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lna_bench  # noqa: E402


class DeviceSizeTest(unittest.TestCase):
    def test_sizes_of_the_amplifier_devices(self):
        m1 = lna_bench.device_size("lna_amp", "M1")
        m2 = lna_bench.device_size("lna_amp", "M2")
        self.assertEqual(m1["model"], "sg13_lv_nmos")
        self.assertEqual(m2["model"], "sg13_lv_pmos")
        for size in (m1, m2):
            self.assertTrue(size["w"].endswith("u") and size["l"].endswith("u"))
            self.assertGreater(int(size["ng"]), 1)

    def test_name_is_matched_whole(self):
        # M10 must not be taken for M1, nor M1 for M10
        size = lna_bench.device_size("amp_no_fingers", "M10", ROOT / "tests/cases")
        self.assertEqual((size["w"], size["l"], size["ng"]), ("1u", "0.5u", "1"))

    def test_missing_device_or_size_fails(self):
        with self.assertRaises(SystemExit):
            lna_bench.device_size("lna_amp", "M9")
        with self.assertRaises(SystemExit):
            lna_bench.device_size("amp_no_fingers", "M1", ROOT / "tests/cases")


class GateDeckTest(unittest.TestCase):
    def test_gate_deck_uses_the_macro_coils(self):
        # The gate deck wires the core itself, without Lg, so its other coils and the core's
        # wire resistance must be lna_top's.
        top = (ROOT / "cells/lna_top.spice").read_text().splitlines()
        deck = (ROOT / "benches/gate.sp").read_text()
        coils = [line for line in top if line.startswith(("xls ", "xld1 ", "xld2 ", "xlc ", "xres "))]
        self.assertEqual(len(coils), 5)
        for line in coils:
            self.assertIn(line.replace(" vss ", " 0 ").replace(" q={q} cw={cw} cox={cox}", ""), deck)

    def test_core_deck_uses_the_macro_coils(self):
        # The core's own row wires the core as lna_top does, without the high band's path.
        top = (ROOT / "cells/lna_top.spice").read_text().splitlines()
        deck = (ROOT / "benches/core.sp").read_text()
        coils = [line for line in top if line.startswith(("xlg ", "xls ", "xld1 ", "xld2 ", "xlc ", "xres "))]
        self.assertEqual(len(coils), 6)
        for line in coils:
            self.assertIn(line.replace(" vss ", " 0 ").replace(" q={q} cw={cw} cox={cox}", ""), deck)
        self.assertNotIn("lna_hb", deck)

    def test_high_band_gate_deck_uses_its_coils(self):
        # The same for the high band's path, whose nets carry an hb_ prefix in the deck.
        path = (ROOT / "cells/lna_hb.spice").read_text().splitlines()
        deck = (ROOT / "benches/gate_hb.sp").read_text()
        coils = [line for line in path if line.startswith(("xls ", "xld1 ", "xld2 ", "xlc "))]
        self.assertEqual(len(coils), 4)
        for line in coils:
            name, a, b, model, size = line.split()[:5]
            ends = " ".join("0" if node == "vss" else f"hb_{node}" for node in (a, b))
            self.assertIn(f"{name}_hb {ends} {model} {size} q={{coil_q}} fq=7e9", deck)

    def test_probed_macro_is_the_macro(self):
        # The model's block runs put lna_top's elements in the deck, every path present, with Ls
        # returned through a 0 V source.
        probed = lna_bench.macro(probed=True)
        elements = [line for line in probed if line.startswith("x")]
        self.assertEqual(sorted(line.split()[0] for line in elements),
                         ["xcore", "xhb", "xlc", "xld1", "xld2", "xlg", "xls", "xres"])
        self.assertIn("xls src_lead stack_return coil l=0.76n q=10 cw=0 cox=0", probed)
        self.assertIn("xhb vdd 0 vbn_hb rfin_hb rfout_hb band lna_hb q=10 cw=0 cox=0", probed)
        self.assertIn("Vstack stack_return 0 0", probed)
        self.assertFalse([line for line in elements if " vss " in line or "{" in line])
        self.assertEqual(self.others(probed), self.others(lna_bench.macro()))

    def test_probed_macro_takes_the_coils(self):
        probed = lna_bench.macro(probed=True, coils={"q": 15})
        self.assertIn("xlg lg_a g1_lead coil l=2.77n q=15 cw=0 cox=0", probed)
        self.assertIn("xhb vdd 0 vbn_hb rfin_hb rfout_hb band lna_hb q=15 cw=0 cox=0", probed)
        with self.assertRaises(SystemExit):
            lna_bench.macro(probed=True, coils={"turns": 3})

    def others(self, lines):
        """Supply, pads, terminations and tester: every line but the macro's own."""
        return [line for line in lines if not line.startswith(("x", "Vstack"))]


class BandTest(unittest.TestCase):
    def terminations(self, lines):
        return sorted(line.split()[1] for line in lines if line.startswith("Rterm_"))

    def test_unselected_path_terminated(self):
        self.assertEqual(self.terminations(lna_bench.macro(band=0)), ["rfin_hb", "rfout_hb"])
        self.assertEqual(self.terminations(lna_bench.macro(band=1)), ["rfin", "rfout"])
        self.assertEqual(self.terminations(lna_bench.macro(band=None)), [])

    def test_both_inputs_have_the_pad(self):
        for band in (0, 1, None):
            pads = [line.split()[1:4] for line in lna_bench.macro(band=band) if line.startswith("Cpad")]
            self.assertEqual(sorted(pads), [["rfin", "0", "100f"], ["rfin_hb", "0", "100f"]])

    def test_ports_and_noise_follow_the_band(self):
        self.assertIn("V1 rfin_hb 0 dc 0 ac 1 portnum 1 z0 50", lna_bench.ports(1))
        self.assertIn("V2 rfout_hb 0 dc 0 ac 1 portnum 2 z0 50", lna_bench.ports(1))
        self.assertIn("V1 rfin 0 dc 0 ac 1 portnum 1 z0 50", lna_bench.ports(0))
        self.assertTrue(lna_bench.noise_analysis(band=1)[0].startswith(
            "noise v(rfout_hb) Vsource lin 24 6e+09 8.3e+09"))
        self.assertTrue(lna_bench.noise_analysis()[0].startswith(
            "noise v(rfout) Vsource lin 18 3.1e+09 4.8e+09"))

    def test_band_pin_driven(self):
        for band, level in ((0, 0), (1, 1), ("high", 1)):
            self.assertIn(f"Vband band_drive 0 {{{level}*vdd}}", lna_bench.static_pins(8, band=band))
            self.assertIn(f"Vband band_drive 0 {{{level}*vdd}}",
                          lna_bench.pulse_pins(8, None, 1e-7, band=band))

    def test_unknown_band_refused(self):
        for call in (lambda: lna_bench.macro(band=2), lambda: lna_bench.ports("nokit"),
                     lambda: lna_bench.static_pins(8, band=-1)):
            with self.assertRaises(lna_bench.UnknownBandError):
                call()


class PadTest(unittest.TestCase):
    def test_rows_run_without_the_diodes(self):
        self.assertFalse([line for line in lna_bench.macro() if "esd" in line.lower()])
        self.assertEqual(lna_bench.macro(ramp=True), lna_bench.macro(ramp=True, esd=False))

    def test_diode_pair_at_both_pads(self):
        # The kit's pins are VDD PAD VSS
        diodes = [line.split() for line in lna_bench.macro(esd=True) if line.startswith("xesd")]
        self.assertEqual(sorted((pad, cell) for name, vdd, pad, vss, cell in diodes),
                         [("rfin", "diodevdd_2kv"), ("rfin", "diodevss_2kv"),
                          ("rfout", "diodevdd_2kv"), ("rfout", "diodevss_2kv")])
        self.assertEqual({(vdd, vss) for name, vdd, pad, vss, cell in diodes}, {("vdd", "0")})
        self.assertEqual(len({name for name, *rest in diodes}), 4)


class EchoedTest(unittest.TestCase):
    def test_values_and_meas_lines(self):
        output = ("power_w             =  5.699687e-03 from=  2.000000e-06 to=  3.000000e-06\n"
                  "power_w = 0.0056997\nstack = -0.004\n")
        self.assertEqual(lna_bench.echoed(output, ["power_w", "stack"]),
                         {"power_w": 0.0056997, "stack": -0.004})

    def test_missing_or_garbled_value_fails(self):
        with self.assertRaises(SystemExit):
            lna_bench.echoed("power_w = 1e-3\n", ["power_w", "stack"])
        with self.assertRaises(SystemExit):
            lna_bench.echoed("stack = nan(ind)x\n", ["stack"])
        with self.assertRaises(SystemExit):
            lna_bench.echoed("stack = nan\n", ["stack"])


if __name__ == "__main__":
    unittest.main()
