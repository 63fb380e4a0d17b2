import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
MIM_LIMIT_UM2 = 5625


def length(word):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([munp]?)", word.lower())
    if not match:
        raise ValueError(f"cannot read the length {word!r}")
    return float(match[1]) * SCALE[match[2]]


def instances(model):
    for path in sorted((ROOT / "cells").glob("*.spice")):
        text = path.read_text().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if words and words[0].lower().startswith("x") and model in [word.lower() for word in words]:
                yield path.name, words


class MimArea(unittest.TestCase):
    def test_every_cap_cmim_is_within_mim_g(self):
        found = list(instances("cap_cmim"))
        self.assertGreaterEqual(len(found), 4, "the timing capacitor's cap_cmim units were not found")
        for name, words in found:
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            self.assertIn("w", sizes, f"{name}: {' '.join(words)} has no w")
            self.assertIn("l", sizes, f"{name}: {' '.join(words)} has no l")
            area = length(sizes["w"]) * length(sizes["l"]) * 1e12
            self.assertLessEqual(area, MIM_LIMIT_UM2, f"{name}: {' '.join(words)} is {area:.0f} um2")

    def test_reading_lengths(self):
        self.assertAlmostEqual(length("40.8u") * 1e6, 40.8)
        self.assertAlmostEqual(length("75e-6") * 1e6, 75.0)
        with self.assertRaises(ValueError):
            length("wide")


class NoMultiplierOnOwnCells(unittest.TestCase):
    def test_no_m_on_project_subcircuits(self):
        own = set()
        for path in (ROOT / "cells").glob("*.spice"):
            own |= {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())}
        self.assertTrue(own)
        for path in sorted((ROOT / "cells").glob("*.spice")):
            for line in path.read_text().replace("\n+", " ").splitlines():
                words = line.split("$")[0].split()
                if words and words[0].lower().startswith("x") and any(word.lower() in own for word in words):
                    self.assertFalse(any(re.fullmatch(r"m=.*", word.lower()) for word in words), f"{path.name}: {line.strip()}")


if __name__ == "__main__":
    unittest.main()
