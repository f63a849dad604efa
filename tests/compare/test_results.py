import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "scripts/results.py"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def log_text(ratio):
    lines = []
    for load in ("5fF", "fo4"):
        for side in ("kr272", "kr408"):
            lines.append(f"inv_1_{side}_{load}_input_slew_ps = 40.0")
            lines.append(f"inv_1_{side}_{load}_rise_ps = 50.0")
            lines.append(f"inv_1_{side}_{load}_fall_ps = 40.0")
    lines += [f"ratio_inv_1 = {ratio}", "ratio_fo4_inv_1 = 0.9",
              "inv_1_kr272_area_um2 = 3.7536", "inv_1_kr408_area_um2 = 5.6304"]
    return "\n".join(lines) + "\n"


class Results(unittest.TestCase):
    def write(self, ratios, corners=CORNERS, block=None):
        self.folder = tempfile.TemporaryDirectory()
        run = Path(self.folder.name) / "run"
        for corner in corners:
            log = run / "spec/compare" / corner / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text(log_text(ratios[corner]))
        self.output = Path(self.folder.name) / "results.md"
        command = [sys.executable, str(SCRIPT), "--run", str(run), "--commit", "abc1234", "-o", str(self.output)]
        if block is not None:
            section = Path(self.folder.name) / "block.md"
            if block != "missing":
                section.write_text(block)
            command += ["--block-section", str(section)]
        return subprocess.run(command, capture_output=True, text=True)

    def tearDown(self):
        self.folder.cleanup()

    def test_miss_at_the_limit(self):
        result = self.write({"tt_025C_1v80": 1.0, "ss_100C_1v60": 0.9999})
        self.assertEqual(result.returncode, 0, result.stderr)
        text = self.output.read_text()
        self.assertIn("- inv_1 at tt_025C_1v80: ratio 1.000", text)
        self.assertNotIn("inv_1 at ss_100C_1v60: ratio", text)
        self.assertIn("commit abc1234", text)

    def test_miss_at_the_other_corner(self):
        result = self.write({"tt_025C_1v80": 0.5, "ss_100C_1v60": 1.2})
        self.assertEqual(result.returncode, 0, result.stderr)
        text = self.output.read_text()
        self.assertIn("- inv_1 at ss_100C_1v60: ratio 1.200", text)
        self.assertNotIn("inv_1 at tt_025C_1v80: ratio", text)

    def test_missing_corner(self):
        result = self.write({"tt_025C_1v80": 0.5}, corners=("tt_025C_1v80",))
        self.assertEqual(result.returncode, 1)
        self.assertIn("no compare log", result.stderr)
        self.assertFalse(self.output.exists())

    def test_block_section(self):
        block = "## Routed block\n\nEvery figure below comes from `make test` at commit abc1234.\n"
        result = self.write({"tt_025C_1v80": 0.5, "ss_100C_1v60": 0.5}, block=block)
        self.assertEqual(result.returncode, 0, result.stderr)
        text = self.output.read_text()
        self.assertTrue(text.endswith("\n\n" + block), text[-300:])
        self.assertEqual(text.count("## Routed block"), 1)

    def test_no_block_section(self):
        result = self.write({"tt_025C_1v80": 0.5, "ss_100C_1v60": 0.5})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertNotIn("Routed block", self.output.read_text())

    def test_bad_block_section(self):
        for block, message in (("missing", "no block section"), ("\n", "is empty"),
                               ("Routed block\n", "level-two heading")):
            result = self.write({"tt_025C_1v80": 0.5, "ss_100C_1v60": 0.5}, block=block)
            self.assertEqual(result.returncode, 1)
            self.assertIn(message, result.stderr)
            self.assertFalse(self.output.exists())
            self.folder.cleanup()


if __name__ == "__main__":
    unittest.main()
