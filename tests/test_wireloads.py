# ============================================================================
# test_wireloads.py: wiring between leaves from a small extraction
# ============================================================================

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import wireloads  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wireloads"


class Wiring(unittest.TestCase):

    def test_known_loads(self):
        result = wireloads.wiring(CASES)
        expected = {"integ": 4.0, "hold": 4.5, "rst_b": 0.5, "trip": 1.0, "pd": 0.5, "pc": 1.0,
                    "vbp": 1.0, "cnt": 0.75}
        for net, wire in expected.items():
            self.assertAlmostEqual(result[net][2], wire, places=6, msg=net)
        self.assertAlmostEqual(result["integ"][0], 12.0, places=6)

    def test_channel_loads(self):
        result = wireloads.wiring(CASES, "balpfm")
        expected = {"pc": 3.5, "vbp": 2.0, "cnt": 0.5}
        for net, wire in expected.items():
            self.assertAlmostEqual(result[net][2], wire, places=6, msg=net)
        self.assertAlmostEqual(result["pc"][1], 3.5, places=6)

    def test_units(self):
        self.assertAlmostEqual(wireloads.value("2e-15") * 1e15, 2.0)
        self.assertAlmostEqual(wireloads.value("2f") * 1e15, 2.0)
        self.assertAlmostEqual(wireloads.value("0.002p") * 1e15, 2.0)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            wireloads.value("2 fF")
        with self.assertRaises(ValueError):
            wireloads.value("two")

    def copy_cases(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        for path in CASES.iterdir():
            shutil.copy(path, folder)
        return folder

    def test_missing_net_fails(self):
        folder = self.copy_cases()
        core = folder / "balpfm_core.spice"
        core.write_text("\n".join(line for line in core.read_text().splitlines()
                                  if "trip" not in line) + "\n")
        with self.assertRaises(ValueError):
            wireloads.wiring(folder)

    def test_missing_port_fails(self):
        folder = self.copy_cases()
        leaf = folder / "balpfm_oneshot.spice"
        leaf.write_text("\n".join(line for line in leaf.read_text().splitlines()
                                  if "cnt" not in line) + "\n")
        with self.assertRaises(ValueError):
            wireloads.wiring(folder)

    def test_missing_leaf_fails(self):
        folder = self.copy_cases()
        (folder / "balpfm_oneshot.spice").unlink()
        with self.assertRaises(FileNotFoundError):
            wireloads.wiring(folder)

    def test_cut_netlist_fails(self):
        folder = self.copy_cases()
        (folder / "balpfm_di.spice").write_text("C0 integ vss 3f\n")
        with self.assertRaises(ValueError):
            wireloads.wiring(folder)


if __name__ == "__main__":
    unittest.main()
