import importlib.util
import random
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/check_rules.py"

spec = importlib.util.spec_from_file_location("check_rules", SCRIPT)
check_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rules)

ACTIV, NSD, PSD, NWELL, IND = (1, 0), (7, 0), (14, 0), (31, 0), (27, 0)
METALS = check_rules.METALS


class Drawing:
    def __init__(self, folder, name="case"):
        self.path = Path(folder) / f"{name}.gds"
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def nplus(self, left, bottom, right, top, implant=False):
        self.box(ACTIV, left, bottom, right, top)
        if implant:
            self.box(NSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def lines(self, layer, width, space, run, other_width=None):
        other_width = width if other_width is None else other_width
        self.box(METALS[layer], 0, 0, width, run)
        self.box(METALS[layer], width + space, 0, width + space + other_width, run)

    def save(self):
        self.layout.write(str(self.path))
        return self.path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


class CheckRulesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def drawing(self, name="case"):
        return Drawing(self.folder.name, name)

    def latchup(self, drawing):
        layout, top = check_rules.read_layout(drawing.save())
        return check_rules.latchup_violations(layout, top)[1]

    def wide(self, drawing):
        layout, top = check_rules.read_layout(drawing.save())
        return [rule.name for rule, space, centre in
                check_rules.wide_spacing_violations(layout, top)]

    # LU.b
    # tie at the origin, a 0.5 um N+ square whose far edge or corner is at the given distance
    def test_latchup_along_x(self):
        for far_edge, expected in ((19, 0), (21, 1)):
            with self.subTest(far_edge=far_edge):
                drawing = self.drawing()
                drawing.tie(0, 0, 1, 1)
                drawing.nplus(1 + far_edge - 0.5, 0.25, 1 + far_edge, 0.75)
                assert len(self.latchup(drawing)) == expected

    def test_latchup_diagonal(self):
        for offset, expected in ((13.4, 0), (14.8, 1)):
            with self.subTest(distance=round(offset * 2 ** 0.5, 2)):
                drawing = self.drawing()
                drawing.tie(0, 0, 1, 1)
                drawing.nplus(1 + offset - 0.5, 1 + offset - 0.5, 1 + offset, 1 + offset)
                assert len(self.latchup(drawing)) == expected

    def test_latchup_inside_nwell_not_counted(self):
        drawing = self.drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.nplus(30, 0, 32, 2)
        drawing.box(NWELL, 28, -2, 34, 4)
        assert self.latchup(drawing) == []

    def test_latchup_far_corner_counts(self):
        drawing = self.drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.nplus(10, 0, 19, 15, implant=True)
        found = self.latchup(drawing)
        assert len(found) == 1
        area, uncovered = found[0]
        assert (uncovered.right, uncovered.top) == (19, 15)
        assert uncovered.left > 10 and uncovered.bottom > 0

    def test_latchup_without_tie(self):
        drawing = self.drawing()
        drawing.nplus(0, 0, 1, 1)
        assert len(self.latchup(drawing)) == 1

    def test_latchup_p_activ_is_a_tie(self):
        drawing = self.drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.tie(40, 0, 41, 1)
        drawing.nplus(21, 0, 22, 1)
        assert self.latchup(drawing) == []

    # wide-line spacing
    def test_metal1_wide_lines(self):
        cases = [
            (0.5, 0.21, 2.0, None, ["M1.e"]),
            (0.5, 0.23, 2.0, None, []),
            (0.5, 0.21, 0.9, None, []),
            (0.2, 0.21, 2.0, None, []),
            (0.3, 0.21, 2.0, None, []),
            (0.31, 0.21, 2.0, 0.2, ["M1.e"]),
        ]
        for width, space, run, other_width, expected in cases:
            with self.subTest(width=width, space=space, run=run, other_width=other_width):
                drawing = self.drawing()
                drawing.lines("Metal1", width, space, run, other_width)
                assert self.wide(drawing) == expected

    def test_upper_metal_wide_lines(self):
        for number in range(2, 6):
            for width, space, expected in ((0.4, 0.23, [f"M{number}.e"]),
                                           (0.4, 0.25, []), (0.39, 0.23, [])):
                with self.subTest(metal=number, width=width, space=space):
                    drawing = self.drawing()
                    drawing.lines(f"Metal{number}", width, space, 2.0)
                    assert self.wide(drawing) == expected

    def test_ten_micron_lines(self):
        for layer, rule in (("Metal1", "M1.f"), ("Metal4", "M4.f")):
            for space, run, expected in ((0.59, 12, [rule]), (0.61, 12, []), (0.59, 9.5, [])):
                with self.subTest(layer=layer, space=space, run=run):
                    drawing = self.drawing()
                    drawing.lines(layer, 12, space, run)
                    assert self.wide(drawing) == expected

    def test_topmetal2_wide_lines(self):
        for space, run, expected in ((4.9, 60, ["TM2.bR"]), (5.1, 60, []), (4.9, 45, [])):
            with self.subTest(space=space, run=run):
                drawing = self.drawing()
                drawing.lines("TopMetal2", 6, space, run)
                assert self.wide(drawing) == expected

    def test_topmetal2_inside_inductor_not_counted(self):
        drawing = self.drawing()
        drawing.lines("TopMetal2", 6, 4.9, 60)
        drawing.box(IND, -5, -5, 25, 65)
        assert self.wide(drawing) == []

    def test_wide_line_beside_narrow_branch(self):
        drawing = self.drawing()
        drawing.box(METALS["Metal1"], 0, 0, 10, 0.6)
        for left in (1.0, 1.4, 1.8):
            drawing.box(METALS["Metal1"], left, 0.6, left + 0.2, 3)
        assert self.wide(drawing) == []

    # command line
    def test_figures_on_stdout_violations_on_stderr(self):
        drawing = self.drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.nplus(21.5, 0, 22, 1)
        drawing.lines("Metal2", 0.5, 0.22, 3)
        result = run_script(drawing.save())
        assert result.returncode == 0
        assert result.stdout.splitlines() == ["lu_b_violations = 1",
                                              "wide_spacing_violations = 1"]
        messages = result.stderr.splitlines()
        assert any(line.startswith("LU.b Activ 1/0") and "(21.500, 0.000)" in line
                   for line in messages)
        assert any(line.startswith("M2.e Metal2 10/0") and "space 0.220 um" in line
                   for line in messages)

    def test_no_nplus_is_reported(self):
        drawing = self.drawing()
        drawing.tie(0, 0, 1, 1)
        result = run_script(drawing.save())
        assert result.returncode == 0
        assert "lu_b_violations = 0" in result.stdout.splitlines()
        assert "no N+" in result.stderr

    def test_top_cell_choice(self):
        drawing = self.drawing()
        drawing.layout.create_cell("OTHER")
        path = drawing.save()
        assert run_script(path, "--top", "TOP").returncode == 0
        for arguments in ((path,), (path, "--top", "MISSING")):
            with self.subTest(arguments=arguments[1:]):
                self.assert_refused(run_script(*arguments))

    def test_bad_inputs(self):
        folder = Path(self.folder.name)
        garbled = folder / "garbled.gds"
        garbled.write_bytes(random.Random(1).randbytes(4096))
        truncated = folder / "truncated.gds"
        truncated.write_bytes(check_rules.GDS_HEADER + random.Random(2).randbytes(4096))
        empty = folder / "empty.gds"
        db.Layout().write(str(empty))
        for path in (folder / "missing.gds", garbled, truncated, empty):
            with self.subTest(path=path.name):
                self.assert_refused(run_script(path))

    def assert_refused(self, result):
        assert result.returncode != 0
        assert not re.search(r"violations\s*=", result.stdout + result.stderr)
        assert "error:" in result.stderr


if __name__ == "__main__":
    unittest.main()
