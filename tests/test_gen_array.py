import subprocess
import unittest
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def generated():
    return subprocess.run([sys.executable, str(ROOT / "spice/gen_array.py")],
                          check=True, capture_output=True, text=True).stdout


class GenArrayTest(unittest.TestCase):
    def test_title_line_names_generator(self):
        assert generated().splitlines()[0].startswith("*")
        assert "spice/gen_array.py" in generated().splitlines()[0]


    def test_ports(self):
        header = next(l for l in generated().splitlines() if l.startswith(".subckt"))
        ports = header.split()[2:]
        assert ports[:2] == ["BL0", "BL1"]
        assert ports[15:17] == ["BL15", "BLB0"]
        assert ports[32] == "WL0" and ports[47] == "WL15"
        assert ports[-2:] == ["VDD", "VSS"]
        assert len(ports) == 50


    def test_one_cell_per_row_and_column(self):
        cells = [l.split() for l in generated().splitlines() if l.endswith(" bitcell")]
        assert len(cells) == 256
        assert len({c[0] for c in cells}) == 256


    def test_known_connections(self):
        lines = generated().splitlines()
        assert "Xr5c0 BL0 BLB0 WL5 VDD VSS bitcell" in lines
        assert "Xr0c13 BL13 BLB13 WL0 VDD VSS bitcell" in lines
        assert "Xr13c0 BL0 BLB0 WL13 VDD VSS bitcell" in lines


    def test_wire_loads(self):
        lines = generated().splitlines()
        assert "Cwire_bl3 BL3 VSS 9f" in lines
        assert "Cwire_blb15 BLB15 VSS 9f" in lines
        assert "Cwire_wl7 WL7 VSS 8f" in lines
        assert sum(l.startswith("Cwire_") for l in lines) == 48


    def test_committed_output_is_current(self):
        assert (ROOT / "spice/array.sp").read_text() == generated()


if __name__ == "__main__":
    unittest.main()
