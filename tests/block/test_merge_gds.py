import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "block/merge_gds.py"
CASES = ROOT / "tests/cases/block"
TECH_LEF = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
SITE_LEF = ROOT / "views/kr408/lef/kr408_site.lef"


def masters(def_text):
    names = set()
    inside = False
    for line in def_text.splitlines():
        words = line.split()
        if words[:1] == ["COMPONENTS"]:
            inside = True
        elif words[:2] == ["END", "COMPONENTS"]:
            inside = False
        elif inside and words[:1] == ["-"]:
            names.add(words[2])
    return names


def cell_gds(folder, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, -240, 460, 240))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return str(path)


class MergeGds(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        self.def_text = (CASES / "placed.def").read_text()
        self.masters = masters(self.def_text)
        self.lefs = [str(SITE_LEF)] + sorted(str(path) for path in (CASES / "lef").glob("*.lef"))

    def tearDown(self):
        self.folder.cleanup()

    def run_merge(self, def_text, names):
        def_path = self.work / "block.def"
        def_path.write_text(def_text)
        gds = [cell_gds(self.folder.name, name) for name in sorted(names)]
        out = self.work / "block.gds"
        result = subprocess.run(
            [sys.executable, str(SCRIPT), "--def", str(def_path), "--tlef", str(TECH_LEF),
             "--lef", *self.lefs, "--gds", *gds, "-o", str(out)],
            capture_output=True, text=True, cwd=ROOT)
        return result, out

    def test_every_cell_and_label(self):
        result, out = self.run_merge(self.def_text, self.masters)
        self.assertEqual(result.returncode, 0, result.stderr)
        layout = db.Layout()
        layout.read(str(out))
        top = layout.top_cell()
        self.assertEqual(top.name, "kr408_block")
        self.assertEqual({layout.cell(index).name for index in top.each_child_cell()} & self.masters,
                         self.masters)
        texts = {shape.text_string for layer in layout.layer_indexes()
                 for shape in top.shapes(layer).each() if shape.is_text()}
        self.assertTrue({"CK", "req_in", "req_out", "ack_in", "ack_out", "VPWR", "VGND"} <= texts, texts)
        pins = top.shapes(layout.find_layer(69, 16)).size()
        drawn = top.shapes(layout.find_layer(69, 20)).size()
        self.assertGreaterEqual(drawn, pins)

    def test_cell_without_gds_fails(self):
        missing = sorted(self.masters)[0]
        result, out = self.run_merge(self.def_text, self.masters - {missing})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(f"cell {missing} is placed but no GDS holds it", result.stderr)
        self.assertFalse(out.exists())

    def test_block_without_ports_fails(self):
        start = self.def_text.index("PINS")
        end = self.def_text.index("END PINS") + len("END PINS")
        result, out = self.run_merge(self.def_text[:start] + self.def_text[end:], self.masters)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no port label", result.stderr)
        self.assertFalse(out.exists())

    def test_missing_def_fails(self):
        result = subprocess.run(
            [sys.executable, str(SCRIPT), "--def", str(self.work / "none.def"), "--tlef", str(TECH_LEF),
             "--lef", *self.lefs, "--gds", cell_gds(self.folder.name, "x"), "-o",
             str(self.work / "out.gds")], capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no file", result.stderr)


if __name__ == "__main__":
    unittest.main()
