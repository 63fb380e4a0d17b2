import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_extracted  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"


def devices(text):
    """{name: (nets, {parameter: value})} of the merged netlist's MOS lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            parameters = {key: merge_extracted.spice_number(value)
                          for key, value in (word.split("=") for word in words[6:]) if key != "pre_layout"}
            found[words[0]] = (tuple(words[1:6]), parameters)
    return found


def merged(text):
    return devices(merge_extracted.merge(text)[0])


class KnownAnswer(unittest.TestCase):
    def test_alternating_fingers(self):
        found = merged(CASE.read_text())
        self.assertEqual(set(found), {"X0", "X5"})
        nets, nmos = found["X0"]
        self.assertEqual(nets, ("drain", "gate", "source", "vss", "sg13_hv_nmos"))
        expected = {"w": 28e-6, "l": 12e-6, "ng": 4, "ad": 3.78e-12, "as": 3.38e-12, "pd": 29.5e-6, "ps": 31.56e-6}
        for key, value in expected.items():
            self.assertAlmostEqual(nmos[key] / value, 1.0, places=9, msg=key)

    def test_pmos_perimeters_add_where_none_is_clipped(self):
        nets, pmos = merged(CASE.read_text())["X5"]
        self.assertEqual(nets, ("drain", "bias", "vdd", "vdd", "sg13_hv_pmos"))
        for key, value in {"w": 4e-6, "ng": 2, "ad": 1.36e-12, "as": 1.36e-12, "pd": 9.36e-6, "ps": 9.36e-6}.items():
            self.assertAlmostEqual(pmos[key] / value, 1.0, places=9, msg=key)

    def test_summary_and_capacitors(self):
        text, summary = merge_extracted.merge(CASE.read_text())
        self.assertEqual(summary, "fingers: 8 transistors into 2, 2 shorted dummies dropped, "
                                  "0 resistors and capacitors of the kit and 2 wiring elements kept")
        self.assertIn("Cw0 drain source 1.5e-15\n", text)
        self.assertIn("Cw1 gate vss 2.25e-16\n", text)
        self.assertTrue(text.rstrip().endswith(".ends fingers"))

    def test_swapped_finger_first_gives_the_mirrored_device(self):
        lines = CASE.read_text().splitlines()
        first, second = lines.index(next(line for line in lines if line.startswith("X0"))), \
            lines.index(next(line for line in lines if line.startswith("X1")))
        lines[first], lines[second] = lines[second], lines[first]
        nets, nmos = merged("\n".join(lines))["X1"]
        self.assertEqual(nets[:3], ("source", "gate", "drain"))
        for key, value in {"as": 3.78e-12, "ad": 3.38e-12, "ps": 29.5e-6, "pd": 31.56e-6}.items():
            self.assertAlmostEqual(nmos[key] / value, 1.0, places=9, msg=key)

    def test_unset_area_takes_the_kit_values(self):
        text = CASE.read_text().replace("X2 drain gate source vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u",
                                        "X2 drain gate source vss sg13_hv_nmos ad=0.76p pd=4.38u as=0 ps=0")
        nmos = merged(text)["X0"][1]
        # the kit puts 7u x 0.34u on each side of a lone finger, with a perimeter of 2 (7u + 0.34u)
        self.assertAlmostEqual(nmos["ad"] / (3.78e-12 - 0.76e-12 + 2.38e-12), 1.0, places=9)
        self.assertAlmostEqual(nmos["as"] / (3.38e-12 - 0.76e-12 + 2.38e-12), 1.0, places=9)
        self.assertAlmostEqual(nmos["pd"] / (29.5e-6 + 14.68e-6 - 6.94e-6), 1.0, places=9)


class Passives(unittest.TestCase):
    TEXT = """* timing, extracted by Magic
.subckt timing a b c d vss
X0 c d cap_cmim l=10u w=10u
X1 b a vss rppd l=25.6u w=1u b=0
X2 a b vss rhigh l=3.06u w=2u b=0
Cw0 a net_0_0 3.935e-17
Cw1 c vss 1.44665e-15
Rfloat0 net_0_0 0 1e15
.ends timing
"""

    def test_resistors_and_mim_pass_unchanged(self):
        text, summary = merge_extracted.merge(self.TEXT)
        body = self.TEXT.splitlines()[2:]
        self.assertEqual(text.splitlines()[-len(body):], body)
        self.assertEqual(summary, "timing: 0 transistors into 0, 0 shorted dummies dropped, "
                                  "3 resistors and capacitors of the kit and 3 wiring elements kept")

    def test_passive_with_too_few_nets_fails(self):
        for old, new in (("X0 c d cap_cmim", "X0 c cap_cmim"), ("Rfloat0 net_0_0 0 1e15", "Rfloat0 net_0_0 0"),
                         ("X1 b a vss rppd", "X1 b rppd")):
            with self.subTest(line=new):
                with self.assertRaises(merge_extracted.MergeError):
                    merge_extracted.merge(self.TEXT.replace(old, new))


class LeftApart(unittest.TestCase):
    def test_one_net_or_one_size_apart(self):
        changes = {
            "gate": ("X2 drain gate source", "X2 drain other source"),
            "bulk": ("X2 drain gate source vss", "X2 drain gate source vdd"),
            "drain": ("X2 drain gate source", "X2 other gate source"),
            "width": ("as=0.76p ps=4.38u w=7u", "as=0.76p ps=4.38u w=7.5u"),
            "length": ("as=0.76p ps=4.38u w=7u l=12u", "as=0.76p ps=4.38u w=7u l=11u"),
            "model": ("X2 drain gate source vss sg13_hv_nmos", "X2 drain gate source vss sg13_lv_nmos"),
        }
        for name, (old, new) in changes.items():
            with self.subTest(change=name):
                text = CASE.read_text()
                self.assertIn(old, text)
                found = merged(text.replace(old, new))
                self.assertEqual(set(found), {"X0", "X2", "X5"})
                self.assertEqual(found["X0"][1]["ng"], 3)
                self.assertEqual(found["X2"][1]["ng"], 1)


class Garbled(unittest.TestCase):
    def test_garbled_input_fails(self):
        text = CASE.read_text()
        cases = {
            "no number": text.replace("w=7u l=12u pre_layout=0\nX1", "w=seven l=12u pre_layout=0\nX1"),
            "no length": text.replace("w=2u l=1u pre_layout=0\nX6", "w=2u pre_layout=0\nX6"),
            "no ends": text.replace(".ends fingers\n", ""),
            "no subckt": text.replace(".subckt fingers drain gate bias source vdd vss\n", ""),
            "a resistor with no value": text.replace("Cw1 gate vss 2.25e-16", "R1 gate vss"),
            "a short device line": text.replace("X6 drain bias vdd vdd sg13_hv_pmos", "X6 drain bias vdd"),
            "an unknown model": text.replace("X6 drain bias vdd vdd sg13_hv_pmos", "X6 drain bias vdd vdd nokit_pmos"),
            "a multiplier": text.replace("w=2u l=1u pre_layout=0\nX6", "w=2u l=1u m=2 pre_layout=0\nX6"),
            "a repeated parameter": text.replace("l=1u pre_layout=0\nX6", "l=1u l=1u pre_layout=0\nX6"),
            "a bad capacitor": text.replace("Cw1 gate vss 2.25e-16", "Cw1 gate vss"),
            "a second subckt": text + ".subckt more a b\n.ends\n",
            "empty": "",
        }
        for name, garbled in cases.items():
            with self.subTest(case=name):
                self.assertNotEqual(garbled, text)
                with self.assertRaises(merge_extracted.MergeError):
                    merge_extracted.merge(garbled)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_extracted.py"),
                                   str(Path(folder) / "missing.spice"), str(Path(folder) / "out.spice")],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse((Path(folder) / "out.spice").exists())


class Kit(unittest.TestCase):
    def test_width_offsets_are_the_kits(self):
        cards = (MODELS / "sg13g2_moshv_parm.lib").read_text() + (MODELS / "sg13g2_moslv_parm.lib").read_text()
        for model, offset in merge_extracted.WIDTH_OFFSET.items():
            card = re.search(rf"(?m)^\.model sg13g2_{model[5:]}_psp psp103va\b(.*?)(?=^\.model)", cards, re.S)
            self.assertIsNotNone(card, model)
            value = re.search(r"\bwot\s*=\s*(\S+)", card[1])
            self.assertAlmostEqual(float(value[1]), offset, places=12, msg=model)

    def test_folded_device_simulates_as_its_fingers(self):
        """Currents with both devices on, and 1 MHz admittances with both off, where only the junctions and
        overlaps load the drain and source, for the case and its fold side by side in ngspice. PSP's gate
        resistance does not fall with ng as that of parallel fingers does, which moves the on-state admittance
        by a few tenths of a percent, so that is not compared."""
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not installed")
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            folded = merge_extracted.merge(CASE.read_text())[0].replace(".subckt fingers ", ".subckt folded ")
            (folder / "folded.spice").write_text(folded)
            (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI / 'psp103.osdi'}\n")
            (folder / "check.sp").write_text(f"""fold check
.lib {MODELS / 'cornerMOShv.lib'} mos_tt
.lib {MODELS / 'cornerMOSlv.lib'} mos_tt
.include {CASE}
.include folded.spice
vdd vdd 0 3.3
vgate gate 0 1.0
vbias bias 0 2.0
vsource_a source_a 0 0.2
vsource_b source_b 0 0.2
vdrain_a drain_a 0 1.5 ac 1
vdrain_b drain_b 0 1.5 ac 1
xa drain_a gate bias source_a vdd 0 fingers
xb drain_b gate bias source_b vdd 0 folded
.control
op
print i(vdrain_a) i(vdrain_b) i(vsource_a) i(vsource_b)
alter vgate dc = 0
alter vbias dc = 3.3
ac lin 1 1meg 1meg
print imag(i(vdrain_a)) imag(i(vdrain_b)) imag(i(vsource_a)) imag(i(vsource_b))
.endc
.end
""")
            done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=120)
            values = dict(re.findall(r"(?m)^(\S+\(i\(\w+\)\)|i\(\w+\)) = (\S+)$", done.stdout))
            self.assertEqual(len(values), 8, done.stdout + done.stderr)
            for quantity in ("i(vdrain_{})", "i(vsource_{})", "imag(i(vdrain_{}))", "imag(i(vsource_{}))"):
                separate, folded = float(values[quantity.format("a")]), float(values[quantity.format("b")])
                self.assertNotEqual(separate, 0.0, quantity)
                self.assertAlmostEqual(folded / separate, 1.0, places=4, msg=quantity)


if __name__ == "__main__":
    unittest.main()
