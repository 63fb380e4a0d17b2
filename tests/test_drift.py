import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import drift  # noqa: E402

CASES = ROOT / "tests" / "cases"
SS_COLD = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_RES": "wcs", "SIGNOFF_CAP": "wcs", "SIGNOFF_HBT": "wcs",
           "SIGNOFF_VDD": "3.0", "SIGNOFF_TEMP": "-40", "SIGNOFF_VDDL": "1.08", "PDK_ROOT": "/opt/pdk"}
SS_COLD_HEADER = ".lib x/cornerMOShv.lib mos_ss\n.option seed=1 method=gear reltol=1e-4\n.temp -40\n.param vdd=3.0\n.param vddl=1.08\n"


def period(code, slope=700e-9, offset=30e-9):
    return slope / (1 + drift.STEP * code) + offset


class ReferenceHeader(unittest.TestCase):
    def test_cold_point_reference_reads_27_c_and_3v3(self):
        header = drift.reference_header(SS_COLD, SS_COLD_HEADER)
        self.assertIn(".temp 27\n", header)
        self.assertIn(".param vdd=3.3\n", header)
        self.assertNotIn("-40", header)
        self.assertNotIn("vdd=3.0", header)
        self.assertIn("cornerMOShv.lib mos_ss", header)
        self.assertIn("cornerRES.lib res_wcs", header)
        self.assertIn("cornerCAP.lib cap_wcs", header)
        self.assertIn("method=gear", header)

    def test_missing_process_fails(self):
        broken = dict(SS_COLD)
        del broken["SIGNOFF_PROCESS"]
        with self.assertRaises(drift.DriftError):
            drift.reference_header(broken, SS_COLD_HEADER)


class CodeInversion(unittest.TestCase):
    def test_exact_code_is_found(self):
        for code in (0, 1, 17, 37, 62, 63):
            self.assertEqual(drift.code_for(period(0), period(63), period(code)), code)

    def test_nearest_code_between_two(self):
        between = 0.3 * period(20) + 0.7 * period(21)
        self.assertEqual(drift.code_for(period(0), period(63), between), 21)

    def test_target_outside_span_clamps(self):
        self.assertEqual(drift.code_for(period(0), period(63), period(0) * 1.2), 0)
        self.assertEqual(drift.code_for(period(0), period(63), period(63) * 0.8), 63)

    def test_swapped_ends_fail(self):
        with self.assertRaises(drift.DriftError):
            drift.code_for(period(63), period(0), period(30))

    def test_delay_term_matters(self):
        # with the offset ignored the code would land several steps away
        self.assertEqual(drift.code_for(period(0, offset=60e-9), period(63, offset=60e-9), period(40, offset=60e-9)), 40)


class Figures(unittest.TestCase):
    def test_last_value_is_read(self):
        self.assertEqual(drift.figure("freq_mhz = 1.0\nfreq_mhz = 1.25e+00\n", "freq_mhz"), 1.25)

    def test_missing_figure_fails(self):
        with self.assertRaises(drift.DriftError):
            drift.figure("duty_pct = 50\n", "freq_mhz")

    def test_garbled_figure_fails(self):
        with self.assertRaises(drift.DriftError):
            drift.figure("freq_mhz = failed\n", "freq_mhz")

    def test_spice_error_voids_run(self):
        with self.assertRaises(drift.DriftError):
            drift.figure("Error: no such vector clk\nfreq_mhz = 1.25\n", "freq_mhz")
        with self.assertRaises(drift.DriftError):
            drift.figure("doAnalyses: TRAN:  Timestep too small\nfreq_mhz = 1.25\n", "freq_mhz")

    def test_one_temperature(self):
        self.assertEqual(drift.analysis_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.0\n"), 27)
        with self.assertRaises(drift.DriftError):
            drift.analysis_temperature("no analysis\n")


class DriftSign(unittest.TestCase):
    def test_sign_and_size(self):
        self.assertAlmostEqual(drift.drift_percent(1.0, 1.01), 1.0)
        self.assertAlmostEqual(drift.drift_percent(1.01, 1.0), -0.990099, places=5)
        self.assertAlmostEqual(drift.drift_percent(1.25, 1.2), -4.0)

    def test_zero_reference_fails(self):
        with self.assertRaises(drift.DriftError):
            drift.drift_percent(0.0, 1.0)


class DeckBody(unittest.TestCase):
    def test_title_end_and_cell_files(self):
        body = drift.deck_body(CASES / "drift_top.sp", ".subckt osc_core a b\n.ends\n")
        self.assertNotIn("drift deck reading test", body)
        self.assertNotIn(".end\n", body.replace(".ends", ""))
        self.assertIn(".subckt part a b", body)
        self.assertNotIn("r1 a b 2k", body)
        self.assertIn(".param trim=32", body)

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text("title\n.include absent.spice\n.end\n")
            with self.assertRaises(drift.DriftError):
                drift.deck_body(deck, "")


class LoneRhigh(unittest.TestCase):
    """rhigh alone (tc1 -2300 ppm/K) must read about +16 % from 27 C to -40 C."""

    def test_cold_point(self):
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        models = pdk / "ihp-sg13g2/libs.tech/ngspice/models"
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            init = folder / "init"
            init.mkdir()
            osdi = sorted((pdk / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
            (init / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
            header = folder / "header.spice"
            header.write_text("\n".join(drift.model_lines("tt", "typ", "typ", "typ", str(pdk))) +
                              "\n.option seed=1\n.temp -40\n.param vdd=3.3\n.param vddl=1.2\n")
            netlist = folder / "cells.spice"
            netlist.write_text("* no cells\n")
            env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SIGNOFF_PROCESS="tt", SIGNOFF_RES="typ", SIGNOFF_CAP="typ", SIGNOFF_HBT="typ", SIGNOFF_VDDL="1.2",
                       SIGNOFF_TEMP="-40", SIGNOFF_VDD="3.3", PDK_ROOT=str(pdk), SPICE_USERINIT_DIR=str(init))
            done = subprocess.run([sys.executable, str(ROOT / "tools/drift.py"), str(CASES / "rhigh_alone.sp"), "--figure", "r_ohm"],
                                  env=env, capture_output=True, text=True, timeout=300)
            self.assertEqual(done.returncode, 0, done.stderr)
            print(done.stdout, file=sys.stderr)
            values = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
            self.assertEqual(float(values["ref_temp_c"]), 27)
            self.assertEqual(float(values["ref_vdd_v"]), 3.3)
            self.assertEqual(float(values["point_temp_c"]), -40)
            self.assertGreater(float(values["drift_signed_pct"]), 14.5)
            self.assertLess(float(values["drift_signed_pct"]), 17.5)
            self.assertTrue(models.is_dir())


if __name__ == "__main__":
    unittest.main()
