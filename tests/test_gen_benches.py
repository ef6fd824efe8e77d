"""Short tests of the whole-macro bench measurements, run by ngspice on a macro of ideal sources."""

import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import gen_benches as gen  # noqa: E402

VPRE = 1.0      # V, data lines before a read
NGSPICE = shutil.which("ngspice")


def pwl(name, node, points):
    text = " ".join("%.7gn %s" % (time, value) for time, value in points)
    return gen.wrap("V%s %s 0 pwl(%s)" % (name, node, text))


def logic(points):
    return [(time, "{vdd}" if level else "0") for time, level in gen.steps(points)]


class Stub:
    """Macro of ideal PWL sources on the nodes the benches measure, with a bench that requests the same reads."""

    def __init__(self, contents, q_start, periods=9):
        self.clock = gen.Clock([gen.PERIOD] * periods)
        self.bench = gen.Bench("stub", self.clock, contents)
        self.cells = [row[:] for row in contents]
        self.q = [[(0.0, (q_start >> bit) & 1)] for bit in range(gen.BITS)]
        self.ready = [(0.0, 1)]
        self.saef = [(0.0, 0)]
        self.sael = [(0.0, 0)]
        self.lat_en = [(0.0, 0)]
        self.bias = {node: [(0.0, level)] for node, level in REST.items()}
        self.bitlines = {}
        self.lines = {(kind, bit): [(0.0, VPRE)] for kind in ("dl", "dlb") for bit in range(gen.BITS)}
        self.missing = set()

    def write(self, row, column, data, edge):
        self.bench.request("w", row, column, data, False, edge)
        gen.store(self.cells, row, column, data)

    def read(self, row, column, edge, access, differential, lowpower=False):
        """Q bit b settles `access[b]` ns after the clock, and the data lines part by `differential[b]` V at SAE.

        LAT_EN falls LATCH_CLOSE ns after the clock in either mode.
        """
        op = self.bench.request("r", row, column, 0, lowpower, edge)
        # the stub's reads keep one length a mode, whatever came before
        op.length = gen.LOWPOWER_COLD_READ_CYCLES if lowpower else gen.FAST_READ_CYCLES
        word = gen.word_of(self.cells, row, column)
        rise = self.clock.rise(edge)
        sae = rise + (4.0 if lowpower else 0.8)
        enable = self.sael if lowpower else self.saef
        close = rise + LATCH_CLOSE[lowpower]
        enable += [(sae, 1), (close + 0.2, 0)]
        self.lat_en += [(sae, 1), (close, 0)]
        for bit in range(gen.BITS):
            level = (word >> bit) & 1
            self.q[bit].append((rise + access[bit], level))

            # the falling line passes VPRE - differential exactly at the SAE 50% point
            falling = self.lines[("dlb" if level else "dl", bit)]
            falling += [(sae - 0.45, VPRE), (sae + 0.55, VPRE - 2 * differential[bit]),
                        (sae + 1.5, VPRE - 2 * differential[bit]), (sae + 1.6, VPRE)]

    def netlist(self):
        pins = " ".join(gen.PINS[:-1] + ["vss"])
        parts = [".param vdd=1.2", "", ".subckt pomra " + pins]
        parts += [pwl("q%d" % bit, "q%d" % bit, logic(self.q[bit])) for bit in range(gen.BITS)]
        parts.append(pwl("ready", "ready", logic(self.ready)))
        for node in ("saef", "sael", "lat_en"):
            if node not in self.missing:
                parts.append(pwl(node, node, logic(getattr(self, node))))
        for node, points in self.bias.items():
            parts.append(pwl(node, node, [(t, "%.6g" % v) for t, v in sorted(points)]))
        for node, points in self.bitlines.items():
            parts.append(pwl(node, node, [(t, "%.6g" % v) for t, v in sorted(points)]))
        parts += ["Xbit%d vss stub_bit%d" % (bit, bit) for bit in range(gen.BITS)]
        parts += ["Xarray vss stub_array"]
        # the bias nodes that the deck's nodesets name; ngspice rejects a nodeset line with an
        # expression whose nodes are all missing
        parts += ["R%s %s vss 1meg" % (node, node) for node in ("vbo", "vbc", "vddp")]
        parts += ["Xbias vss stub_bias", "Xvpre vss stub_vpre", ".ends", ""]
        parts += [".subckt stub_bias vss", "Rpref pref vss 1meg", ".ends", ""]
        parts += [".subckt stub_vpre vss"] + ["R%s %s vss 1meg" % (node, node) for node in ("nr", "vr", "pg")]
        parts += [".ends", ""]

        for bit in range(gen.BITS):
            parts.append(".subckt stub_bit%d vss" % bit)
            for kind in ("dl", "dlb"):
                if "%s%d" % (kind, bit) not in self.missing:
                    parts.append(pwl(kind, kind, [(t, "%.6g" % v) for t, v in sorted(self.lines[(kind, bit)])]))
            parts += [".ends", ""]

        # a cell's node q sits on its stored level; the resistor leaves room for the .ic lines
        for level in (0, 1):
            parts += [".subckt stub_cell%d vss" % level, "Vq source vss %s" % ("{vdd}" if level else "0"),
                      "Rq source q 1k", "Rqb qb vss 1k", ".ends"]
        parts.append(".subckt stub_array vss")
        parts += ["Xr%dc%d vss stub_cell%d" % (row, column, self.cells[row][column])
                  for row in range(gen.ROWS) for column in range(gen.COLUMNS)]
        parts += [".ends", ""]
        return "\n".join(parts)

    def measure(self, stop):
        """The pattern bench's checks and figures on the stub; returns the printed figures and the log."""
        bench = self.bench
        bench.includes = self.netlist()
        bench.check_reads()
        bench.check_departures(1)
        bench.check_cells(stop - 0.1)
        gen.mode_figures(bench)
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "deck.sp").write_text(bench.deck(stop))
            run = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=folder, capture_output=True,
                                 text=True, timeout=60)
        log = run.stdout + run.stderr
        figures = {}
        for name, value in re.findall(r"^(\w+) = (\S+)\s*$", run.stdout, re.MULTILINE):
            try:
                figures[name] = float(value)
            except ValueError:
                pass
        return figures, log


def pattern_limits():
    specs = tomllib.loads((ROOT / "signoff/pomra.limits.toml").read_text())["spec"]
    return [(spec["figure"].split(".", 1)[1], spec.get("min"), spec.get("max")) for spec in specs
            if spec["figure"].startswith("pattern.") and not spec.get("stretch")]


def passes(figures):
    for name, low, high in pattern_limits():
        if name not in figures:
            return False
        if (low is not None and figures[name] < low) or (high is not None and figures[name] > high):
            return False
    return True


def two_words():
    """Word 0 of row 0 holds A and word 1 of row 1 holds 5, so every Q bit flips on each read."""
    contents = gen.random_contents(seed=3)
    gen.store(contents, 0, 0, 0xA)
    gen.store(contents, 1, 1, 0x5)
    return contents


# levels of VPRE and the tail lines before the first access
REST = {"vpre": 0.9, "vbnf": 0.3, "vbnl": 0.2}

# LAT_EN falls this long after the clock, fast and low-power
LATCH_CLOSE = {False: 2.6, True: 15.0}

FAST_ACCESS = [1.2, 1.5, 1.7, 1.3]
FAST_DIFFERENTIAL = [0.120, 0.090, 0.150, 0.110]
LOWPOWER_ACCESS = [11.4, 13.6, 12.2, 10.8]     # past the second cycle, inside the fourth
LOWPOWER_DIFFERENTIAL = [0.060, 0.075, 0.045, 0.050]


def known_reads(stub):
    """A fast read at edge 2 and a low-power read at edge 4; returns the stop time."""
    stub.read(0, 0, 2, FAST_ACCESS, FAST_DIFFERENTIAL)
    stub.read(1, 1, 4, LOWPOWER_ACCESS, LOWPOWER_DIFFERENTIAL, lowpower=True)
    return stub.clock.rise(4 + gen.LOWPOWER_COLD_READ_CYCLES) + 1.0


@unittest.skipIf(NGSPICE is None, "ngspice not found")
class MeasurementTest(unittest.TestCase):
    def assert_clean_figures(self, figures, log):
        self.assertIn("errors", figures, log)
        self.assertEqual(figures["errors"], 0, log)

    def test_known_answer(self):
        stub = Stub(two_words(), q_start=0x5)
        figures, log = stub.measure(known_reads(stub))
        self.assert_clean_figures(figures, log)
        self.assertAlmostEqual(figures["access_fast_ns"], max(FAST_ACCESS), delta=0.003)
        self.assertAlmostEqual(figures["access_lowpower_ns"], max(LOWPOWER_ACCESS), delta=0.003)
        self.assertAlmostEqual(figures["bitline_differential_fast_mv"], 1e3 * min(FAST_DIFFERENTIAL), delta=1)
        self.assertAlmostEqual(figures["bitline_differential_lowpower_mv"], 1e3 * min(LOWPOWER_DIFFERENTIAL),
                               delta=1)
        self.assertAlmostEqual(figures["resolve_margin_fast_ns"], LATCH_CLOSE[False] - max(FAST_ACCESS),
                               delta=0.003)
        self.assertAlmostEqual(figures["resolve_margin_lowpower_ns"],
                               LATCH_CLOSE[True] - max(LOWPOWER_ACCESS), delta=0.003)
        for figure in ("vpre_error_mv", "tail_departure_fast_mv", "tail_departure_lowpower_mv"):
            self.assertAlmostEqual(figures[figure], 0, delta=0.01)
        self.assertTrue(passes(figures))

    def test_departures_either_way(self):
        # VPRE dips 40 mV in the fast read and rises 25 mV later; the fast tail line rises 12 mV,
        # the low-power one dips 7 mV
        excursions = {"vpre": [(-0.040, 2), (0.025, 5)], "vbnf": [(0.012, 2)], "vbnl": [(-0.007, 5)]}
        stub = Stub(two_words(), q_start=0x5)
        stop = known_reads(stub)
        for node, steps in excursions.items():
            for offset, edge in steps:
                start = stub.clock.rise(edge) + 1.0
                stub.bias[node] += [(start, REST[node]), (start + 0.5, REST[node] + offset),
                                    (start + 1.0, REST[node])]
        figures, log = stub.measure(stop)
        self.assert_clean_figures(figures, log)
        self.assertAlmostEqual(figures["vpre_error_mv"], 40, delta=0.5)
        self.assertAlmostEqual(figures["tail_departure_fast_mv"], 12, delta=0.5)
        self.assertAlmostEqual(figures["tail_departure_lowpower_mv"], 7, delta=0.5)

    def test_unselected_swing_either_line(self):
        # BL9 dips 120 mV and BLB9 80 mV inside the window, then the other way round; a dip of
        # 300 mV after the window must not count
        for bl_dip, blb_dip in ((0.120, 0.080), (0.080, 0.120)):
            with self.subTest(bl=bl_dip):
                stub = Stub(two_words(), q_start=0x5)
                stop = known_reads(stub)
                for node, dip, at in (("bl9", bl_dip, 12.0), ("blb9", blb_dip, 22.0)):
                    stub.bitlines[node] = [(0.0, REST["vpre"]), (at, REST["vpre"]), (at + 0.5, REST["vpre"] - dip),
                                           (at + 1.0, REST["vpre"]), (40.0, REST["vpre"]),
                                           (40.5, REST["vpre"] - 0.3), (41.0, REST["vpre"])]
                stub.bench.check_swing(9, 10.0, 30.0)
                figures, log = stub.measure(stop)
                self.assert_clean_figures(figures, log)
                self.assertAlmostEqual(figures["unselected_swing_mv"], 120, delta=0.5)

    def test_unselected_swing_missing_line(self):
        stub = Stub(two_words(), q_start=0x5)
        stop = known_reads(stub)
        stub.bitlines["bl9"] = [(0.0, REST["vpre"])]
        stub.bench.check_swing(9, 10.0, 30.0)
        figures, log = stub.measure(stop)
        self.assertEqual(figures["errors"], 1, log)

    def test_worst_read_in_either_order(self):
        slow, quick = [1.4, 2.1, 1.9, 1.6], [1.1, 1.3, 1.2, 1.0]
        narrow, wide = [0.080, 0.050, 0.070, 0.060], [0.140, 0.120, 0.130, 0.150]
        slow_lowpower, quick_lowpower = [8.2, 9.4, 7.7, 8.8], [5.5, 6.0, 5.2, 5.8]
        for first, second in ((0, 1), (1, 0)):
            with self.subTest(first_word=first):
                stub = Stub(two_words(), q_start=0x5, periods=20)
                fast = [(slow, narrow), (quick, wide)]
                lowpower = [(slow_lowpower, narrow), (quick_lowpower, wide)]
                stub.read(0, 0, 2, *fast[first])
                stub.read(1, 1, 4, *fast[second])
                stub.read(0, 0, 6, *lowpower[first], lowpower=True)
                stub.read(1, 1, 11, *lowpower[second], lowpower=True)
                figures, log = stub.measure(stub.clock.rise(16) + 1.0)
                self.assert_clean_figures(figures, log)
                self.assertAlmostEqual(figures["access_fast_ns"], max(slow), delta=0.003)
                self.assertAlmostEqual(figures["access_lowpower_ns"], max(slow_lowpower), delta=0.003)
                self.assertAlmostEqual(figures["bitline_differential_fast_mv"], 1e3 * min(narrow), delta=1)
                self.assertAlmostEqual(figures["bitline_differential_lowpower_mv"], 1e3 * min(narrow), delta=1)

    def test_errors_counted_exactly(self):
        def clean(stub):
            pass

        def wrong_q(stub):
            # bit 1 drops back after the fast read, bit 2 stays low through the low-power read
            stub.q[1].append((stub.clock.rise(3) + 1.0, 0))
            stub.q[2][-1] = (stub.q[2][-1][0], 0)

        def ready_low(stub):
            stub.ready += [(stub.clock.rise(4) - 1.0, 0), (stub.clock.rise(4) + 1.0, 1)]

        def wrong_cells(stub):
            for row, column in ((3, 7), (9, 0), (15, 15)):
                stub.cells[row][column] ^= 1

        def other_enable(stub):
            # the low-power enable pulses inside the fast read
            stub.sael += [(stub.clock.rise(2) + 1.0, 1), (stub.clock.rise(2) + 1.5, 0)]

        for break_stub, count in ((clean, 0), (wrong_q, 2), (ready_low, 1), (wrong_cells, 3),
                                  (other_enable, 1)):
            with self.subTest(case=break_stub.__name__):
                stub = Stub(two_words(), q_start=0x5)
                stop = known_reads(stub)
                break_stub(stub)
                figures, log = stub.measure(stop)
                self.assertIn("errors", figures, log)
                self.assertEqual(figures["errors"], count, log)
                self.assertEqual(passes(figures), count == 0)

    def test_read_past_the_end_counts_every_measurement(self):
        # READY, clock, SAE, LAT_EN, four Q samples and eight data line values; the other
        # enable's maximum is taken over what was simulated
        stub = Stub(two_words(), q_start=0x5, periods=11)
        stop = known_reads(stub)
        stub.read(0, 0, 10, FAST_ACCESS, FAST_DIFFERENTIAL)
        figures, log = stub.measure(stop)
        self.assertIn("errors", figures, log)
        self.assertEqual(figures["errors"], 16, log)

    def test_cells_follow_writes(self):
        contents = two_words()
        for stale, count in ((False, 0), (True, 2)):
            with self.subTest(stale=stale):
                stub = Stub(contents, q_start=0x5)
                stub.write(7, 2, gen.word_of(contents, 7, 2) ^ 0xF, 1)
                if stale:
                    stub.cells[7][gen.array_column(2, 0)] ^= 1
                    stub.cells[7][gen.array_column(2, 3)] ^= 1
                figures, log = stub.measure(known_reads(stub))
                self.assertIn("errors", figures, log)
                self.assertEqual(figures["errors"], count, log)

    def test_broken_stub_cannot_pass(self):
        def no_sae(stub):
            stub.missing.add("saef")

        def no_latch_enable(stub):
            stub.missing.add("lat_en")

        def no_data_line(stub):
            stub.missing.add("dlb2")

        def q_stuck(stub):
            # bit 0 never leaves its start level, so it is wrong after the fast read
            stub.q[0] = stub.q[0][:1]

        def q_before_clock(stub):
            # bit 2 settles between the fast read's sample and the next clock edge, so it is right
            # when sampled but has no crossing to time
            stub.q[2][-1] = (stub.clock.rise(4) - 0.08, stub.q[2][-1][1])

        for garble in (no_sae, no_latch_enable, no_data_line, q_stuck, q_before_clock):
            with self.subTest(case=garble.__name__):
                stub = Stub(two_words(), q_start=0x5)
                stop = known_reads(stub)
                garble(stub)
                figures, log = stub.measure(stop)
                self.assertFalse(passes(figures), "%s\n%s" % (figures, log))


class ScheduleTest(unittest.TestCase):
    def lengths(self, requests):
        bench = gen.Bench("schedule", gen.Clock([gen.PERIOD] * 60), gen.random_contents(seed=1))
        edge, lengths = 6, []
        for kind, lowpower in requests:
            op = bench.request(kind, 0, 0, 0, lowpower, edge)
            lengths.append(op.cycles)
            edge += op.cycles
        return lengths

    def test_cold_reads_get_the_longer_schedule(self):
        requests = [("w", False), ("r", False), ("r", False), ("r", True), ("r", True),
                    ("w", True), ("r", True), ("r", False)]
        expected = [2, gen.FAST_COLD_READ_CYCLES, gen.FAST_READ_CYCLES,
                    gen.LOWPOWER_COLD_READ_CYCLES, gen.LOWPOWER_READ_CYCLES,
                    2, gen.LOWPOWER_COLD_READ_CYCLES, gen.FAST_COLD_READ_CYCLES]
        self.assertEqual(self.lengths(requests), expected)

    def test_first_request_is_cold(self):
        self.assertEqual(self.lengths([("r", True)]), [gen.LOWPOWER_COLD_READ_CYCLES])
        self.assertEqual(self.lengths([("r", False)]), [gen.FAST_COLD_READ_CYCLES])


if __name__ == "__main__":
    unittest.main()
