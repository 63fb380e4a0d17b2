import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import nodeset  # noqa: E402

DUMP = ROOT / "tests" / "cases" / "nodeset_dump.txt"


class Voltages(unittest.TestCase):
    def test_branch_currents_are_left_out(self):
        voltages = nodeset.read_voltages(DUMP.read_text())
        self.assertEqual(voltages["i1"], 1.4159842486)
        self.assertNotIn("vhold#branch", voltages)

    def test_garbled_line_fails(self):
        with self.assertRaises(nodeset.NodesetError):
            nodeset.read_voltages("i1 = 1.4\nxcore.rail 2.9\n")

    def test_text_value_fails(self):
        with self.assertRaises(nodeset.NodesetError):
            nodeset.read_voltages("i1 = nan\n")
        with self.assertRaises(nodeset.NodesetError):
            nodeset.read_voltages("i1 = high\n")

    def test_empty_dump_fails(self):
        with self.assertRaises(nodeset.NodesetError):
            nodeset.read_voltages("\n")


class Lines(unittest.TestCase):
    def setUp(self):
        self.voltages = nodeset.read_voltages(DUMP.read_text())

    def test_upper_half_is_written_from_vdd(self):
        names = nodeset.chosen(self.voltages, ["xcore."], ["i1", "q"])
        lines = nodeset.nodeset_lines(self.voltages, names, 3.0)
        self.assertEqual(lines[0], ".nodeset")
        self.assertIn("+ v(xcore.integrator_z)={vdd-0.44208}", lines)
        self.assertIn("+ v(q)={vdd-0.00045}", lines)
        self.assertIn("+ v(i1)=1.41598", lines)
        self.assertIn("+ v(xcore.inverted)=0.00000", lines)
        self.assertEqual(len(lines), 5)

    def test_prefix_takes_no_other_block(self):
        names = nodeset.chosen(self.voltages, ["xbias."], [])
        self.assertEqual(names, ["xbias.pc"])

    def test_missing_node_fails(self):
        with self.assertRaises(nodeset.NodesetError):
            nodeset.chosen(self.voltages, ["xcore."], ["vr"])

    def test_nothing_chosen_fails(self):
        with self.assertRaises(nodeset.NodesetError):
            nodeset.chosen(self.voltages, ["xdac."], [])


class Command(unittest.TestCase):
    def test_writes_the_file_and_names_its_source(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "nodes.inc"
            done = subprocess.run([sys.executable, str(ROOT / "tools/nodeset.py"), str(DUMP), str(out), "--vdd", "3.0",
                                   "--prefix", "xcore.", "--node", "i1", "--source", "a test dump"],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            text = out.read_text().splitlines()
            self.assertTrue(text[0].startswith("* written by tools/nodeset.py from a test dump"))
            self.assertEqual(text[1], ".nodeset")
            self.assertEqual(len(text), 5)

    def test_missing_dump_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "tools/nodeset.py"), str(Path(folder) / "none.txt"),
                                   str(Path(folder) / "nodes.inc"), "--vdd", "3.0", "--prefix", "xcore.",
                                   "--source", "nothing"], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse((Path(folder) / "nodes.inc").exists())


if __name__ == "__main__":
    unittest.main()
