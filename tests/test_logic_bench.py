"""Short tests of the sequencer's logic bench runner and its planted fault."""

import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PATCH = os.path.join(ROOT, "tests", "faults", "sae_with_wordline.patch")


class FaultPatch(unittest.TestCase):
    def test_header(self):
        with open(PATCH) as handle:
            self.assertTrue(handle.readline().lower().startswith("deliberate test bug"))

    def test_applies_to_the_sequencer(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "rtl"))
            shutil.copy(os.path.join(ROOT, "rtl", "sequencer.sv"), os.path.join(folder, "rtl"))
            with open(PATCH) as handle:
                result = subprocess.run(["patch", "-p1", "--dry-run"], cwd=folder, stdin=handle,
                                        capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)


class Runner(unittest.TestCase):
    def test_prints_both_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(["bash", "bench/logic/run.sh"], cwd=ROOT,
                                    env=dict(os.environ, SIGNOFF_DIR=folder),
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 2, result.stdout)
        self.assertRegex(lines[0], r"^failures = \d+$")
        self.assertRegex(lines[1], r"^reset_unknown_outputs = \d+$")


if __name__ == "__main__":
    unittest.main()
