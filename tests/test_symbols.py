import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import order_symbol_pins  # noqa: E402

BOX = re.compile(r"^B 5 .*\{name=([^\s}]+)")


class SymbolPinOrderTest(unittest.TestCase):
    def test_every_symbol_follows_its_schematic(self):
        schematics = sorted((ROOT / "cells").glob("*.sch"))
        self.assertTrue(schematics)
        for schematic in schematics:
            symbol = schematic.with_suffix(".sym")
            self.assertTrue(symbol.is_file(), symbol)
            pins = [m.group(1) for line in symbol.read_text().splitlines() if (m := BOX.match(line))]
            self.assertEqual(pins, order_symbol_pins.schematic_pins(schematic), schematic.name)

    def test_reorder_moves_pins_into_schematic_order(self):
        symbol = "K {}\nB 5 0 0 1 1 {name=VDD dir=inout}\nL 4 0 0 1 1 {}\nB 5 2 2 3 3 {name=A dir=in}\n"
        out = order_symbol_pins.reorder(symbol, ["A", "VDD"])
        self.assertEqual([m.group(1) for line in out.splitlines() if (m := BOX.match(line))], ["A", "VDD"])
        self.assertIn("L 4 0 0 1 1 {}", out)

    def test_pin_sets_that_differ_fail(self):
        symbol = "B 5 0 0 1 1 {name=A dir=in}\n"
        with self.assertRaises(ValueError):
            order_symbol_pins.reorder(symbol, ["A", "B"])

    def test_missing_symbol_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            schematic = Path(folder) / "lonely.sch"
            schematic.write_text("C {ipin.sym} 0 0 0 0 {name=p1 lab=A}\n")
            result = subprocess.run([sys.executable, str(ROOT / "cells/order_symbol_pins.py"), str(schematic)],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("needs both", result.stderr)


if __name__ == "__main__":
    unittest.main()
