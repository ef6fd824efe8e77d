import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from model import failure, kit, netlist, noise, offset, spice

ROOT = Path(__file__).resolve().parents[1]

# a sense amplifier and bias as extraction writes them: fingers split, nets in lower case, dummies
NETLIST = """\
.subckt sense_amp INP INN OUT SAEF SAEL VBNF VBNL VBC VDDP VSS
X0 y y VDDP VDDP sg13_lv_pmos w=2u l=0.25u
X1 VDDP x pd VDDP sg13_lv_pmos w=2u l=0.25u
X2 osl VBNL VSS VSS sg13_lv_nmos w=2.5u l=0.5u
X3 VSS VSS VSS VSS sg13_lv_nmos w=5u l=0.5u
X5 VDDP y y VDDP sg13_lv_pmos w=2u l=0.25u
X7 y INN cs VSS sg13_lv_nmos w=2u l=0.5u
X8 cs INN y VSS sg13_lv_nmos w=2u l=0.5u
X18 VDDP y x VDDP sg13_lv_pmos w=2u l=0.25u
X24 x y VDDP VDDP sg13_lv_pmos w=2u l=0.25u
X31 cs INP x VSS sg13_lv_nmos w=2u l=0.5u
X38 x INP cs VSS sg13_lv_nmos w=2u l=0.5u
X40 VSS VBNF osf VSS sg13_lv_nmos w=2.5u
+ l=0.5u
Cw0 INN INP 4.7e-16
.ends
.subckt sa_bias VBNF VBNL VBC VBO VDDP VSS
XR1 RS VSS VSS rppd w=0.5u l=380u m=1 b=0
.ends
"""


def group(width, length, count=1, kind="nmos"):
    devices = tuple(netlist.Device("M%d" % index, kind, "d", "g", "s", width / count, length, 1, 1)
                    for index in range(count))
    return netlist.Group(devices)


class EquationTest(unittest.TestCase):
    def test_offset_by_hand(self):
        # pair 4 x 0.5 um and mirror 4 x 0.25 um, one instance each, gm_p/gm_n 0.8, I_D/gm_n 50 mV
        pair, mirror = group(4, 0.5), group(4, 0.25, kind="pmos")
        sigma_n = offset.pair_threshold_sigma_mv(pair, pair, kit.NMOS)
        sigma_p = offset.pair_threshold_sigma_mv(mirror, mirror, kit.PMOS)
        self.assertAlmostEqual(sigma_n, 3.9, places=6)                       # sqrt(2) 3.9 / sqrt(2)
        self.assertAlmostEqual(sigma_p, 2.2 * math.sqrt(2), places=6)        # sqrt(2) 2.2 / sqrt(1)

        # mobility / sqrt(WL), 4 nm / W and 2 nm / L per side, then sqrt(2) for the pair
        beta_n = offset.pair_current_factor_sigma(pair, pair, kit.NMOS)
        beta_p = offset.pair_current_factor_sigma(mirror, mirror, kit.PMOS)
        self.assertAlmostEqual(beta_n, math.sqrt(2 * ((0.005 / math.sqrt(2)) ** 2 + 0.001 ** 2 + 0.004 ** 2)), places=9)
        self.assertAlmostEqual(beta_p, math.sqrt(2 * (0.0033 ** 2 + 0.001 ** 2 + 0.008 ** 2)), places=9)

        total = offset.offset_sigma_mv(offset.pair_term_mv(sigma_n), offset.mirror_term_mv(0.8, 1.0, sigma_p),
                                       offset.current_factor_term_mv(50.0, beta_n, beta_p))
        self.assertAlmostEqual(total, 4.68318, places=4)

    def test_split_fingers_keep_the_threshold_sigma(self):
        whole, split = group(4, 0.5), group(4, 0.5, count=2)
        self.assertAlmostEqual(offset.threshold_sigma_mv(whole, kit.NMOS), offset.threshold_sigma_mv(split, kit.NMOS))

    def test_pair_sigma_is_the_same_either_way_round(self):
        small, large = group(1, 0.5), group(8, 0.5)
        self.assertEqual(offset.pair_threshold_sigma_mv(small, large, kit.NMOS),
                         offset.pair_threshold_sigma_mv(large, small, kit.NMOS))
        self.assertEqual(offset.pair_current_factor_sigma(small, large, kit.NMOS),
                         offset.pair_current_factor_sigma(large, small, kit.NMOS))

    def test_output_stage_is_divided_by_the_first_stage_gain(self):
        self.assertAlmostEqual(offset.output_stage_term_mv(3.0, 4.0, 2.0, 2.0, 10.0), 0.5)

    def test_kit_constants_match_the_library(self):
        path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit.LIBRARY
        if not path.exists():
            self.skipTest("no kit at %s" % path)
        found = kit.read_library(path)
        for typed, read in ((kit.NMOS, found["nmos"]), (kit.PMOS, found["pmos"])):
            for name in ("threshold_mv_um", "mobility_pct_um", "width_nm", "length_nm"):
                self.assertAlmostEqual(getattr(typed, name), getattr(read, name), places=9, msg=name)


class FailureTest(unittest.TestCase):
    def test_tail_against_erfc(self):
        self.assertAlmostEqual(failure.log10_gaussian_tail(0.0), math.log10(0.5))
        self.assertAlmostEqual(failure.log10_gaussian_tail(6.0), math.log10(9.865876450377e-10), places=9)
        self.assertAlmostEqual(failure.log10_gaussian_tail(20.0), math.log10(0.5 * math.erfc(20 / math.sqrt(2))),
                               places=8)
        self.assertLess(failure.log10_gaussian_tail(40.0), -300)

    def test_systematic_offset_of_either_sign_works_against_the_read(self):
        plus = failure.log10_read_failure(60.0, 3.0, 4.0, 0.5)
        minus = failure.log10_read_failure(60.0, -3.0, 4.0, 0.5)
        self.assertEqual(plus, minus)
        self.assertAlmostEqual(failure.sense_margin_sigmas(60.0, -3.0, 4.0, 0.5), 57.0 / math.hypot(4.0, 0.5))

    def test_offset_and_noise_either_way_round(self):
        self.assertEqual(failure.log10_read_failure(30.0, 1.0, 4.0, 0.5),
                         failure.log10_read_failure(30.0, 1.0, 0.5, 4.0))

    def test_array(self):
        self.assertAlmostEqual(failure.log10_any_failure(math.log10(1e-3), 256),
                               math.log10(1 - (1 - 1e-3) ** 256), places=9)
        self.assertAlmostEqual(failure.log10_any_failure(-200.0, 256), -200.0 + math.log10(256))


class NetlistTest(unittest.TestCase):
    def test_groups_of_an_extracted_cell(self):
        groups = netlist.sense_amp_groups(netlist.subcircuit(NETLIST, "sense_amp"))
        self.assertEqual(groups["pair_inp"].count, 2)
        self.assertAlmostEqual(groups["pair_inp"].width_um, 4.0)
        self.assertAlmostEqual(groups["pair_inn"].area_um2, 2.0)
        self.assertAlmostEqual(groups["diode"].width_um, 4.0)
        self.assertAlmostEqual(groups["mirror"].length_um, 0.25)
        self.assertAlmostEqual(groups["output"].width_um, 2.0)
        self.assertAlmostEqual(groups["sink_fast"].length_um, 0.5)

    def test_missing_device_fails(self):
        text = NETLIST.replace("X40 VSS VBNF osf", "X40 VSS VBNF other")
        with self.assertRaises(netlist.NetlistProblem):
            netlist.sense_amp_groups(netlist.subcircuit(text, "sense_amp"))

    def test_missing_cell_fails(self):
        with self.assertRaises(netlist.NetlistProblem):
            netlist.subcircuit(NETLIST, "column_mux")


class ResultsTest(unittest.TestCase):
    def test_figures_are_read_once_and_finite(self):
        self.assertEqual(spice.figures("resolve_ns = 1.75\n", ["resolve_ns"]), {"resolve_ns": 1.75})
        for text in ("", "resolve_ns = 1.75\nresolve_ns = 1.8\n", "resolve_ns = nan\n", "resolve_ns = 1.7.5\n",
                     "resolve_ns = $&resolve\n"):
            with self.assertRaises(spice.SimulationFailed, msg=repr(text)):
                spice.figures(text, ["resolve_ns"])

    def test_failed_runs_are_recognised(self):
        for line in ("Error: measure  trip  when(WHEN) : out of interval", " meas dc trip when v(x)=0.5 failed!",
                     "doAnalyses: TRAN:  Timestep too small; time = 1e-9", "Note: Transient op started",
                     "Warning from checkvalid: vector xsense.y is not available or has zero length."):
            self.assertTrue(spice.FATAL.search("Circuit: model\n%s\n" % line), line)
        self.assertFalse(spice.FATAL.search("Note: Starting dynamic gmin stepping\nresolve_ns = 1.7\n"))

    def test_garbled_spectra_fail(self):
        good = "frequency inoise_spectrum\n1e3 1e-7\n2e3 1e-7\n4e3 1e-7\n"
        bad = {"short row": "frequency inoise_spectrum\n1e3 1e-7\n2e3\n4e3 1e-7\n",
               "falling frequency": "frequency inoise_spectrum\n1e3 1e-7\n4e3 1e-7\n2e3 1e-7\n",
               "negative density": "frequency inoise_spectrum\n1e3 1e-7\n2e3 -1e-7\n4e3 1e-7\n",
               "not a number": "frequency inoise_spectrum\n1e3 1e-7\n2e3 x\n4e3 1e-7\n"}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "spectrum.txt"
            path.write_text(good)
            columns = noise.read_spectra(path)
            self.assertAlmostEqual(noise.integrated_rms(columns["frequency"], columns["inoise_spectrum"]),
                                   1e-7 * math.sqrt(3e3))
            for name, text in bad.items():
                path.write_text(text)
                with self.assertRaises((noise.SpectrumProblem, ValueError), msg=name):
                    noise.read_spectra(path)

    def test_white_noise_integral(self):
        frequency = [10 ** (3 + step / 20) for step in range(101)]
        self.assertAlmostEqual(noise.integrated_rms(frequency, [2e-8] * 101), 2e-8 * math.sqrt(1e8 - 1e3), delta=1e-12)
        self.assertAlmostEqual(noise.integrated_rms(frequency, [2e-8] * 101, stop=2e8), 2e-8 * math.sqrt(2e8 - 1e3),
                               delta=1e-12)


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
class TripSearchTest(unittest.TestCase):
    """The deck's own search for the crossing nearest zero, on a made-up output with two crossings."""

    @staticmethod
    def edge(crossing):
        # a step about 1 mV wide, as steep as the amplifier output seen by the 1 mV coarse sweep
        return "1000 * (v(diff) - v(flip) - (%g))" % crossing

    def search(self, first, second):
        deck = (ROOT / "bench/model/sense_op.sp").read_text()
        search = re.search(r"(?ms)^set found = 0$.*?^echo \"trip_found = \$found\"$", deck)[0]
        text = "\n".join([
            "trip search", "Vdiff diff 0 0", "Vflip flip 0 0", "Rdiff diff 0 1k", "Rflip flip 0 1k",
            "Bout sense_out 0 V = 0.6 + 0.5 * tanh(%s) * tanh(%s)" % (self.edge(first), self.edge(second)),
            "Rout sense_out 0 1k", ".csparam vhalf=0.6", ".control", search, 'echo "center = $center"',
            ".endc", ".end", ""])
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "search.sp").write_text(text)
            done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, capture_output=True, text=True,
                                  env=dict(os.environ, SPICE_USERINIT_DIR=folder))
        return spice.figures(done.stdout, ["trip_found", "center"])

    # the coarse search steps by 1 mV, and the fine sweep after it takes the rest
    def test_nearest_crossing_either_side(self):
        self.assertAlmostEqual(self.search(-0.003, 0.040)["center"], -0.003, delta=1e-4)
        self.assertAlmostEqual(self.search(0.003, -0.040)["center"], 0.003, delta=1e-4)
        self.assertAlmostEqual(self.search(-0.040, 0.003)["center"], 0.003, delta=1e-4)
        self.assertAlmostEqual(self.search(0.040, -0.003)["center"], -0.003, delta=1e-4)

    def test_crossing_just_past_zero(self):
        self.assertAlmostEqual(self.search(-0.0006, 0.5)["center"], -0.0006, delta=1e-4)
        self.assertAlmostEqual(self.search(0.0006, -0.5)["center"], 0.0006, delta=1e-4)

    def test_no_crossing(self):
        self.assertEqual(self.search(0.5, 0.6)["trip_found"], 0)


class CommandTest(unittest.TestCase):
    """The command bench prints no figure when a run is missing or garbled."""

    def run_model(self, folder, ngspice_output):
        fake = Path(folder) / "bin"
        fake.mkdir()
        (fake / "ngspice").write_text("#!/bin/sh\ncat <<'EOF'\n%sEOF\n" % ngspice_output)
        (fake / "ngspice").chmod(0o755)
        (Path(folder) / "cells.spice").write_text(NETLIST)
        (Path(folder) / "header.spice").write_text("* header\n")
        environment = dict(os.environ, PATH="%s:%s" % (fake, os.environ["PATH"]), SIGNOFF_DIR=folder,
                           SIGNOFF_HEADER=str(Path(folder) / "header.spice"),
                           SIGNOFF_NETLIST=str(Path(folder) / "cells.spice"), SIGNOFF_CORNER="tt",
                           SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", PDK_ROOT="/opt/pdk")
        return subprocess.run([sys.executable, "-m", "model.run_model"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)

    def test_garbled_column_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_model(folder, "bitline_differential_mv = 212.4\nresolve_ns = garbage\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("offset_sigma", done.stdout)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_model(folder, "bitline_differential_mv = 212.4\nresolve_ns = 1.7\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("offset_sigma", done.stdout)

    def test_failed_measure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_model(folder, "Error: measure  sae_time  when(WHEN) : out of interval\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("sae_time", done.stderr)

    def test_missing_conditions_fail(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, "-m", "model.run_model"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
