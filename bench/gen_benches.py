#!/usr/bin/env python3
"""Types out the whole-macro benches (pattern, energy, standby, slow_read) as plain ngspice decks."""

import argparse
import random
import sys
from pathlib import Path

PERIOD = 5.0            # ns, 200 MHz
EDGE = 0.1              # ns, input and clock edges
FIRST_EDGE = 5.0        # ns
SOURCE_OHMS = 500
CLOCK_OHMS = 200
PIN_LOAD = "10f"
ROWS, COLUMNS, BITS = 16, 16, 4
SENTINEL = 1            # preset of every measured time; a failed measurement keeps it and is counted

# rising edges from RST_N rising to the edge that accepts the first request
RESET_LATENCY = 3

# ns, the step that carried every whole-macro read through
FINE_STEP = 0.1

# At each breakpoint ngspice cuts its next step to a tenth of the gap to the following one and
# then at most doubles it, so breakpoints every 2.5 steps hold the step under that bound with
# about four timepoints between them. Breakpoints one step apart gave about five timepoints a
# step, twice a plain maximum step.
GRID_SPACING = 2.5

# A read ends at the first rising edge after the replica amplifier has resolved, and READY is then
# high for one cycle. A fast read takes 2 cycles and a low-power read in a burst 3 (its latch closes
# about 7.5 ns after the capturing edge at ss). A read whose tail has idled since the last read
# in its mode, after writes or a mode change, first pulls down its floating cascode and pair
# sources: at ss the latch closed 4.75 ns after the edge in fast mode, which missed the next edge,
# and 14.8 ns in low-power mode, too close to the fourth edge. The bench waits for READY as a
# controller would, so such a read gets the longer schedule.
FAST_READ_CYCLES = 2
FAST_COLD_READ_CYCLES = 3
LOWPOWER_READ_CYCLES = 3
LOWPOWER_COLD_READ_CYCLES = 5


def read_cycles(lowpower, cold):
    if lowpower:
        return LOWPOWER_COLD_READ_CYCLES if cold else LOWPOWER_READ_CYCLES
    return FAST_COLD_READ_CYCLES if cold else FAST_READ_CYCLES

INCLUDES = """\
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/rtl/sequencer.spice
.include $ROOT/spice/row_decoder.sp
.include $ROOT/spice/col_decoder.sp
.include $ROOT/spice/array.sp
.include $ROOT/spice/column_slice.sp
.include $ROOT/spice/pomra.sp
"""

PINS = ["clk", "rst_n", "ce", "we", "lp", "sleep", "a0", "a1", "a2", "a3", "a4", "a5",
        "d0", "d1", "d2", "d3", "q0", "q1", "q2", "q3", "ready", "vdd", "0"]
INPUTS = ["ce", "we", "lp", "a0", "a1", "a2", "a3", "a4", "a5", "d0", "d1", "d2", "d3"]


class Clock:
    """Rising edges from `first` on; periods[k] is the cycle that starts at edge k.

    CLK is high for half of each cycle unless `highs` gives the high time of each cycle, which
    lets a bench hold the clock low through a long cycle.
    """

    def __init__(self, periods, highs=None, first=FIRST_EDGE):
        self.periods = list(periods)
        self.highs = list(highs) if highs else [period / 2 for period in self.periods]
        self.rises = [first]
        for period in self.periods:
            self.rises.append(self.rises[-1] + period)

    def rise(self, edge):
        return self.rises[edge]

    def fall(self, edge):
        return self.rises[edge] + self.highs[edge]

    def source(self):
        points = [(0.0, 0)]
        for edge, high in enumerate(self.highs):
            rise = self.rises[edge]
            points += [(rise, 0), (rise + EDGE, 1), (rise + high, 1), (rise + high + EDGE, 0)]
        return pwl_lines("clk", points, CLOCK_OHMS)


class Op:
    """One request, captured at rising edge number `edge`: kind 'w' or 'r'."""

    def __init__(self, kind, row, column, data, lowpower, edge):
        self.kind, self.row, self.column = kind, row, column
        self.data, self.lowpower, self.edge = data, lowpower, edge
        self.late_lowpower = False
        self.length = None

    @property
    def cycles(self):
        if self.length:
            return self.length
        return 2

    @property
    def address(self):
        return (self.row << 2) | self.column


def cell_name(row, column):
    return "xdut.xarray.xr%dc%d" % (row, column)


def array_column(mux_column, bit):
    return 4 * mux_column + bit


def checkerboard(row, inverse=False):
    """Word data in a row of the checkerboard: bit b holds (row + b) mod 2."""
    value = sum(((row + bit) & 1) << bit for bit in range(BITS))
    return value ^ 0xF if inverse else value


def random_contents(seed):
    generator = random.Random(seed)
    return [[generator.randint(0, 1) for _ in range(COLUMNS)] for _ in range(ROWS)]


def word_of(contents, row, column):
    return sum(contents[row][array_column(column, bit)] << bit for bit in range(BITS))


def store(contents, row, column, data):
    for bit in range(BITS):
        contents[row][array_column(column, bit)] = (data >> bit) & 1


def wrap(text, width=100):
    out = []
    for line in text.splitlines():
        while len(line) > width:
            cut = line.rfind(" ", 0, width)
            out.append(line[:cut])
            line = "+ " + line[cut + 1:]
        out.append(line)
    return "\n".join(out)


def pwl_lines(node, points, ohms=SOURCE_OHMS):
    text = " ".join("%.7gn %s" % (time, "{vdd}" if value else "0") for time, value in points)
    return wrap("V%s %s_src 0 pwl(%s)\nR%s %s_src %s %d" % (node, node, text, node, node, node, ohms))


def steps(points):
    """Level changes [(time, level)] into PWL corners with EDGE-long ramps."""
    corners = [(0.0, points[0][1] if points and points[0][0] <= 0 else 0)]
    for time, value in sorted(points):
        if value != corners[-1][1]:
            corners.append((max(time, corners[-1][0]), corners[-1][1]))
            corners.append((max(time, corners[-1][0]) + EDGE, value))
    return corners


def merged(windows):
    """Overlapping (start, end) windows joined, in order of their start."""
    out = []
    for start, end in sorted(windows):
        if out and start <= out[-1][1] + FINE_STEP:
            out[-1] = (out[-1][0], max(out[-1][1], end))
        else:
            out.append((start, end))
    return out


class Bench:
    def __init__(self, title, clock, contents):
        self.title, self.clock = title, clock
        self.contents = [row[:] for row in contents]
        self.state = [row[:] for row in contents]
        self.levels = {name: [] for name in INPUTS}
        self.ops = []
        self.rst_n = [(0.0, 0)]
        self.sleep = [(0.0, 0)]
        self.extra_netlist = []
        self.checks = []
        self.figures = ["errors"]
        self.finals = []
        self.includes = INCLUDES
        self.saves = ["v(clk)", "v(ready)", "i(vdd)"]
        # ns; ngspice caps its internal step at the print step, and meas interpolates. A step
        # that grew to 0.3 ns or more while a sense amplifier resolved slowly led into the
        # latch's regeneration and stopped the run with "timestep too small". 0.2 ns still let
        # one pattern run stop at its first low-power read, and the energy run at tt as the
        # resolve latch opened in its third read, where 0.1 ns went through.
        self.max_step = 0.1
        # Looser than the defaults on currents and voltages, with KLU, which gives the same
        # timepoints as the default solver and a faster operating point. The 1 TOhm shunt on
        # every node adds about 1 pA a node.
        self.options = "method=gear reltol=1e-3 abstol=1e-10 vntol=1e-4 rshunt=1e12 klu"
        self.fine = []          # windows (start, end) in ns held under FINE_STEP by breakpoints
        self.coarse = []        # windows (start, end, step) in ns held under a step of their own

    # stimulus
    def request(self, kind, row, column, data=0, lowpower=False, edge=None, late_lowpower=False):
        """One request, set up from the falling edge before `edge` until the falling edge after it.

        With late_lowpower, LP rises 0.15 ns after the capturing edge, while READY is still high,
        and must not change the access that edge accepted.
        """
        op = Op(kind, row, column, data, lowpower, edge)
        if kind == "r":
            last = self.ops[-1] if self.ops else None
            cold = last is None or last.kind != "r" or last.lowpower != lowpower
            op.length = read_cycles(lowpower, cold)
        self.ops.append(op)
        start = self.clock.fall(edge - 1)
        end = self.clock.fall(edge)
        self.levels["ce"] += [(start, 1), (end, 0)]
        self.levels["we"].append((start, 1 if kind == "w" else 0))
        self.levels["lp"].append((start, 1 if lowpower else 0))
        if late_lowpower:
            self.levels["lp"].append((self.clock.rise(edge) + 0.15, 1))
            op.late_lowpower = True
        for bit in range(6):
            self.levels["a%d" % bit].append((start, (op.address >> bit) & 1))
        if kind == "w":
            for bit in range(BITS):
                self.levels["d%d" % bit].append((start, (data >> bit) & 1))
        return op

    # checks
    def check_reads(self, skip_access=()):
        """Samples Q at the end of every read, times it, and takes the differential at SAE.

        The latch's resolve margin is the time from the last Q bit crossing half the supply to
        LAT_EN falling, over the reads that are timed.
        """
        self.saves += ["v(q%d)" % bit for bit in range(BITS)]
        self.saves += ["v(xdut.saef)", "v(xdut.sael)", "v(xdut.lat_en)"]
        self.saves += ["v(xdut.xbit%d.dl) v(xdut.xbit%d.dlb)" % (bit, bit) for bit in range(BITS)]
        lines = []
        for index, op in enumerate(self.ops):
            edge = self.clock.rise(op.edge)
            lines.append("let ready_%d = -1" % index)
            lines.append("meas tran ready_%d find v(ready) at=%.7gn" % (index, edge - 0.2))
            lines.append("let errors = errors + (ready_%d lt half)" % index)
            if op.kind == "w":
                store(self.state, op.row, op.column, op.data)
                continue
            tag = "r%d" % index
            mode = "lowpower" if op.lowpower else "fast"
            enable = "v(xdut.sael)" if op.lowpower else "v(xdut.saef)"
            other = "v(xdut.saef)" if op.lowpower else "v(xdut.sael)"
            end = edge + sum(self.clock.periods[op.edge:op.edge + op.cycles])
            expected = word_of(self.state, op.row, op.column)
            sample = end - 0.1
            lines.append("* read %d: word %d, %s, expects %X" % (index, op.address, mode, expected))
            lines.append("let tclk_%s = %d" % (tag, SENTINEL))
            lines.append("meas tran tclk_%s when v(clk)=$&half rise=1 td=%.7gn" % (tag, edge - 1.0))
            lines.append("let tsae_%s = %d" % (tag, SENTINEL))
            lines.append("meas tran tsae_%s when %s=$&half rise=1 td=%.7gn" % (tag, enable, edge))
            lines.append("let tlat_%s = %d" % (tag, SENTINEL))
            lines.append("meas tran tlat_%s when v(xdut.lat_en)=$&half fall=1 td=$&tsae_%s" % (tag, tag))
            lines.append("let errors = errors + (tclk_%s eq %d) + (tsae_%s eq %d) + (tlat_%s eq %d)"
                         % (tag, SENTINEL, tag, SENTINEL, tag, SENTINEL))
            # the other mode's enable stays low through the whole read
            lines.append("let other_%s = 10" % tag)
            lines.append("meas tran other_%s max %s from=%.7gn to=%.7gn" % (tag, other, edge, end))
            lines.append("let errors = errors + (other_%s gt half)" % tag)
            lines.append("let settled_%s = 0" % tag)
            for bit in range(BITS):
                level = (expected >> bit) & 1
                name = "%s_%d" % (tag, bit)
                lines.append("let q_%s = -1" % name)
                lines.append("meas tran q_%s find v(q%d) at=%.7gn" % (name, bit, sample))
                lines.append("let errors = errors + (abs(q_%s - %d * vdd) gt half)" % (name, level))
                lines.append("let dl_%s = 100" % name)
                lines.append("let dlb_%s = 100" % name)
                lines.append("meas tran dl_%s find v(xdut.xbit%d.dl) at=$&tsae_%s" % (name, bit, tag))
                lines.append("meas tran dlb_%s find v(xdut.xbit%d.dlb) at=$&tsae_%s" % (name, bit, tag))
                lines.append("let errors = errors + (dl_%s eq 100) + (dlb_%s eq 100)" % (name, name))
                lines.append("let differential = %d * (dl_%s - dlb_%s)" % (1 if level else -1, name, name))
                lines.append("if differential lt smallest_%s" % mode)
                lines.append("  let smallest_%s = differential" % mode)
                lines.append("end")
                lines.append("if differential gt largest_%s" % mode)
                lines.append("  let largest_%s = differential" % mode)
                lines.append("end")
                if index in skip_access:
                    continue
                lines.append("let tq_%s = %d" % (name, SENTINEL))
                lines.append("meas tran tq_%s when v(q%d)=$&half cross=1 td=$&tclk_%s" % (name, bit, tag))
                lines.append("if tq_%s - tclk_%s gt slowest_%s" % (name, tag, mode))
                lines.append("  let slowest_%s = tq_%s - tclk_%s" % (mode, name, tag))
                lines.append("end")
                lines.append("if tq_%s gt settled_%s" % (name, tag))
                lines.append("  let settled_%s = tq_%s" % (tag, name))
                lines.append("end")
            if index not in skip_access:
                lines.append("if tlat_%s - settled_%s lt margin_%s" % (tag, tag, mode))
                lines.append("  let margin_%s = tlat_%s - settled_%s" % (mode, tag, tag))
                lines.append("end")
        self.checks.append("\n".join(lines))

    def check_departures(self, first_edge):
        """Largest departure of VPRE and of each tail line from its level just before `first_edge`."""
        self.saves += ["v(xdut.vpre)", "v(xdut.vbnf)", "v(xdut.vbnl)"]
        before = self.clock.rise(first_edge) - 1.0
        lines = ["* VPRE and the tail lines against their levels before the first access"]
        for node, figure in (("vpre", "vpre_error_mv"), ("vbnf", "tail_departure_fast_mv"),
                             ("vbnl", "tail_departure_lowpower_mv")):
            lines += [
                "let rest_%s = -1" % node,
                "let top_%s = 10" % node,
                "let bottom_%s = -10" % node,
                "meas tran rest_%s find v(xdut.%s) at=%.7gn" % (node, node, before),
                "meas tran top_%s max v(xdut.%s) from=%.7gn" % (node, node, before),
                "meas tran bottom_%s min v(xdut.%s) from=%.7gn" % (node, node, before),
                "let errors = errors + (rest_%s lt 0)" % node,
                "let %s = 1000 * max(top_%s - rest_%s, rest_%s - bottom_%s)" % (figure, node, node, node, node),
            ]
            self.figures.append(figure)
        self.checks.append("\n".join(lines))

    def check_swing(self, column, start_ns, end_ns, figure="unselected_swing_mv"):
        """Largest fall of either bitline of an array column below VPRE at `start_ns`, up to `end_ns`."""
        self.saves += ["v(xdut.vpre)", "v(xdut.bl%d)" % column, "v(xdut.blb%d)" % column]
        lines = ["* bitline swing of array column %d" % column, "let swing_vpre = -1",
                 "meas tran swing_vpre find v(xdut.vpre) at=%.7gn" % start_ns,
                 "let errors = errors + (swing_vpre lt 0)"]
        for line in ("bl", "blb"):
            lines += ["let swing_%s = 10" % line,
                      "meas tran swing_%s min v(xdut.%s%d) from=%.7gn to=%.7gn" % (line, line, column, start_ns, end_ns),
                      "let errors = errors + (swing_%s eq 10)" % line]
        lines.append("let %s = 1000 * (swing_vpre - min(swing_bl, swing_blb))" % figure)
        self.checks.append("\n".join(lines))
        self.figures.append(figure)

    def check_cells(self, at_ns, counter="errors"):
        """Every cell's stored node against what it must hold."""
        self.saves += ["v(%s.q)" % cell_name(r, c) for r in range(ROWS) for c in range(COLUMNS)]
        lines = ["* every cell at %.7g ns" % at_ns]
        for row in range(ROWS):
            for column in range(COLUMNS):
                name = "c_%d_%d" % (row, column)
                lines.append("let %s = -1" % name)
                lines.append("meas tran %s find v(%s.q) at=%.7gn" % (name, cell_name(row, column), at_ns))
                lines.append("let %s = %s + (abs(%s - %d * vdd) gt half)"
                             % (counter, counter, name, self.state[row][column]))
        self.checks.append("\n".join(lines))

    def deck(self, stop_ns):
        parts = [
            "* " + self.title,
            "* generated by bench/gen_benches.py; edit the generator, not this file",
            "",
            self.includes,
            ".option " + self.options,
            ".csparam vdd={vdd}",
            "",
            "Vdd vdd 0 {vdd}",
            "Xdut " + " ".join(PINS) + " pomra",
            "\n".join("C%s %s 0 %s" % (pin, pin, PIN_LOAD) for pin in ["q0", "q1", "q2", "q3", "ready"]),
            "",
            "* clock and inputs, each through its source resistance",
            self.clock.source(),
            pwl_lines("rst_n", steps(self.rst_n)),
            pwl_lines("sleep", steps(self.sleep)),
        ]
        parts += [pwl_lines(name, steps(self.levels[name])) for name in INPUTS]
        if self.fine or self.coarse:
            # A source of breakpoints alone, which keeps the step short where the macro reads
            # and long through sleep and wake.
            times = set()
            windows = [(start, end, FINE_STEP) for start, end in merged(self.fine)] + self.coarse
            for start, end, step in windows:
                spacing = GRID_SPACING * step
                count = int(round((end - start) / spacing))
                times.update(round(start + index * spacing, 4) for index in range(count + 1))
            corners = [(time, index % 2) for index, time in enumerate(sorted(times))]
            text = " ".join("%.7gn %d" % corner for corner in corners)
            parts += ["", "* step grid", wrap("Vgrid grid 0 pwl(%s)" % text), "Rgrid grid 0 1meg"]
        # Only Q is held. Holding both storage nodes of every cell kept the operating point from
        # converging at ss and ff (over half an hour of gmin stepping), while QB follows Q.
        parts += ["", "* array contents at the start"]
        for row in range(ROWS):
            for column in range(COLUMNS):
                bit = self.contents[row][column]
                parts.append(".ic v(%s.q)=%s" % (cell_name(row, column), "{vdd}" if bit else "0"))
        if self.sleep[0][1] == 0:
            # Rough levels of the bias and regulator nodes, a starting guess only. Without them
            # the operating point fell into gmin stepping for minutes at every corner.
            parts += ["", "* starting guess for the bias and VPRE loops",
                      ".nodeset v(xdut.vbo)=0.27 v(xdut.xbias.pref)={vdd-0.48} v(xdut.vbnf)=0.3"
                      " v(xdut.vbnl)=0.2 v(xdut.vbc)=0.48 v(xdut.vpre)={vdd-0.25}",
                      ".nodeset v(xdut.xvpre.nr)={vdd-0.5} v(xdut.xvpre.vr)={vdd-0.25}"
                      " v(xdut.xvpre.pg)={vdd-0.45} v(xdut.vddp)={vdd}"]
        parts += [""] + self.extra_netlist + [
            "",
            ".control",
            "set num_threads=1",
            wrap("save " + " ".join(dict.fromkeys(self.saves))),
            "tran %.7gn %.7gn" % (self.max_step, stop_ns),
            "let half = vdd / 2",
            "let errors = 0",
            "let slowest_fast = 0",
            "let slowest_lowpower = 0",
            "let smallest_fast = 10",
            "let smallest_lowpower = 10",
            "let largest_fast = -10",
            "let largest_lowpower = -10",
            "let margin_fast = 1",
            "let margin_lowpower = 1",
        ]
        parts += self.checks
        parts += self.finals
        parts += ['echo "%s = $&%s"' % (figure, figure) for figure in self.figures]
        parts += [".endc", ".end"]
        return "\n".join(parts) + "\n"


def mode_figures(bench):
    bench.finals += [
        "let access_fast_ns = slowest_fast * 1e9",
        "let access_lowpower_ns = slowest_lowpower * 1e9",
        "let bitline_differential_fast_mv = smallest_fast * 1e3",
        "let bitline_differential_lowpower_mv = smallest_lowpower * 1e3",
        "let largest_differential_fast_mv = largest_fast * 1e3",
        "let largest_differential_lowpower_mv = largest_lowpower * 1e3",
        "let resolve_margin_fast_ns = margin_fast * 1e9",
        "let resolve_margin_lowpower_ns = margin_lowpower * 1e9",
    ]
    bench.figures += ["access_fast_ns", "access_lowpower_ns", "bitline_differential_fast_mv",
                      "bitline_differential_lowpower_mv", "largest_differential_fast_mv",
                      "largest_differential_lowpower_mv", "resolve_margin_fast_ns",
                      "resolve_margin_lowpower_ns"]


def read_back(bench, edge):
    """Every read timed but the first, VPRE and the tail lines, and every cell after the last edge."""
    stop = bench.clock.rise(edge) + 1.0
    first_read = next(i for i, op in enumerate(bench.ops) if op.kind == "r")
    bench.check_reads(skip_access={first_read})
    bench.check_departures(bench.ops[0].edge)
    bench.check_cells(stop - 0.1)
    mode_figures(bench)
    return bench.deck(stop)


# The first fast read is of word 3, in the mux column of the last write, so a read follows a
# write on the same data lines. Reads alternate odd and even rows, so every Q bit changes.
FAST_READ_ORDER = [3, 0, 1, 2, 5, 4, 7, 6, 9, 8, 11, 10, 13, 12, 15, 14]
PATTERN_GROUPS = [("w", False, False, range(16)), ("r", False, False, FAST_READ_ORDER),
                  ("r", True, False, [*range(1, 16), 0]), ("w", True, True, range(16)),
                  ("r", True, True, [*range(1, 16), 0]), ("r", False, True, [*range(1, 16), 0])]


def pattern(second=False):
    """Checkerboard and inverse on 16 words (row r, mux column r mod 4), both modes, in two runs.

    The first run writes the checkerboard in fast mode, reads it fast, then low-power; the second
    starts from the checkerboard, writes the inverse in low-power mode, reads it low-power, then
    fast. Every other cell is preset at random and must keep its value, and each addressed word
    starts opposite to its first write. In the first run LP rises just after the edge that
    accepts the last fast read, which must stay a fast read.
    """
    contents = random_contents(seed=5)
    words = [(row, row & 3) for row in range(ROWS)]
    for row, column in words:
        store(contents, row, column, checkerboard(row) ^ (0 if second else 0xF))
    title = ("Pomra pattern, inverse: the inverse written and read, low-power then fast" if second
             else "Pomra pattern: checkerboard written and read, fast then low-power")
    bench = Bench(title, Clock([PERIOD] * 200), contents)
    bench.rst_n = [(0.0, 0), (7.5, 1)]
    edge = 6
    # the inverse is read from word 1 on, so every read flips every Q bit
    groups = PATTERN_GROUPS[3:] if second else PATTERN_GROUPS[:3]
    for group, (kind, lowpower, inverse, order) in enumerate(groups):
        for position, index in enumerate(order):
            row, column = words[index]
            late = not second and group == 1 and position == len(order) - 1
            op = bench.request(kind, row, column, checkerboard(row, inverse), lowpower, edge, late)
            edge += op.cycles
    return read_back(bench, edge)


def energy():
    """Two writes, then reads of two words whose every bit differs: fast and low-power, 200 and 20 MHz.

    Each group's first two reads settle the latches and the lines, and the rest are measured over
    whole read cycles, so every group's energy includes its idle current.
    """
    contents = random_contents(seed=7)
    slow = 10 * PERIOD
    groups = [("read_energy_pj", False, PERIOD, 6), ("read_energy_lowpower_pj", True, PERIOD, 6),
              ("read_energy_20mhz_pj", False, slow, 4), ("read_energy_lowpower_20mhz_pj", True, slow, 4)]
    # each group's first read follows writes or the other mode
    def cycles(lowpower, period, index):
        return read_cycles(lowpower, index == 0) if period == PERIOD else 2

    periods = [PERIOD] * 10
    for _, lowpower, period, reads in groups:
        periods += [period] * sum(cycles(lowpower, period, index) for index in range(reads))
    periods += [PERIOD] * 4
    bench = Bench("Pomra energy: reads that change every Q bit, both modes, 200 and 20 MHz",
                  Clock(periods), contents)
    bench.rst_n = [(0.0, 0), (7.5, 1)]
    words = [(0, 0, checkerboard(0)), (1, 1, checkerboard(1))]
    edge = 6
    for row, column, data in words:
        bench.request("w", row, column, data, False, edge)
        edge += 2
    windows = []
    for figure, lowpower, period, reads in groups:
        for index in range(reads):
            row, column, _ = words[index % 2]
            op = bench.request("r", row, column, 0, lowpower, edge)
            op.length = cycles(lowpower, period, index)
            if index == 2:
                start = bench.clock.rise(edge)
            edge += op.cycles
        windows.append((figure, start, bench.clock.rise(edge), reads - 2))
    # levels only: the first read starts from the latches' state after reset
    bench.check_reads(skip_access=set(range(len(bench.ops))))
    # array column 9 is in mux column 2, which neither measured word selects
    _, start, end, _ = windows[0]
    bench.check_swing(9, start, end)
    bench.extra_netlist += [
        "* twin sequencer on its own supply, loaded like the macro's lines, for its share",
        "Vseq vseq 0 {vdd}",
        "Xtwin clk rst_n ce we lp a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 xdut.resolved tra0 tra1 tra2 tra3",
        "+ tca0 tca1 tdw0 tdw1 tdw2 tdw3 tpre_b twl_en twde tsaef tsael tlat_en tready vseq 0 sequencer",
        "Ctwin_pre_b tpre_b 0 130f",
        "Ctwin_saef tsaef 0 40f",
        "Ctwin_sael tsael 0 40f",
        "Ctwin_lat_en tlat_en 0 20f",
        "Ctwin_wde twde 0 20f",
        "Ctwin_wl_en twl_en 0 15f",
        "Ctwin_ready tready 0 10f",
        "\n".join("Ctwin_ra%d tra%d 0 15f" % (bit, bit) for bit in range(4)),
        "\n".join("Ctwin_ca%d tca%d 0 15f" % (bit, bit) for bit in range(2)),
        "\n".join("Ctwin_dw%d tdw%d 0 10f" % (bit, bit) for bit in range(4)),
    ]
    bench.saves += ["i(vseq)", "v(xdut.wl0)", "v(xdut.wl1)", "v(xdut.pre_b)"]
    # waveforms of the reads, for the datasheet's plot
    bench.finals.append("wrdata read_wave.txt v(clk) v(xdut.pre_b) v(xdut.wl0) v(xdut.wl1)"
                        " v(xdut.saef) v(xdut.sael) v(xdut.lat_en) v(xdut.xbit0.dl)"
                        " v(xdut.xbit0.dlb) v(q0)")
    for figure, start, end, count in windows:
        share = figure.replace("read_energy", "sequencer_energy")
        bench.finals += [
            "let charge = 1",
            "let sequencer_charge = 1",
            "meas tran charge integ i(vdd) from=%.7gn to=%.7gn" % (start, end),
            "meas tran sequencer_charge integ i(vseq) from=%.7gn to=%.7gn" % (start, end),
            "let errors = errors + (charge gt 0) + (sequencer_charge gt 0)",
            "let %s = -charge * vdd / %d * 1e12" % (figure, count),
            "let %s = -sequencer_charge * vdd / %d * 1e12" % (share, count),
        ]
        bench.figures += [figure, share]
    return bench.deck(windows[-1][2] + 0.5)


# two-word reads ahead of the pattern's words: the first reads of a burst take part of their
# bitline restore from VPRE's decap, so the energy a read rises for about eight reads
SETTLE_READS = 8


def energy_stream():
    """Fast reads at 200 MHz: the two-word stream until the energy a read has settled, then the pattern's words.

    The 16 words (row r, mux column r mod 4) hold the checkerboard, so every read changes every Q
    bit, and each is measured from its capturing edge to the next one. A read of word 0 follows
    word 15, so the last of them also carries the pattern's wrap to the first address.
    """
    contents = random_contents(seed=7)
    pattern_words = [(row, row & 3) for row in range(ROWS)]
    for row, column in pattern_words:
        store(contents, row, column, checkerboard(row))
    stream = [(0, 0), (1, 1)] * (SETTLE_READS // 2) + pattern_words + [(0, 0)]
    cycles = [read_cycles(False, index == 0) for index in range(len(stream))]
    bench = Bench("Pomra energy stream: settled fast reads of the pattern's words at 200 MHz",
                  Clock([PERIOD] * (6 + sum(cycles) + 1)), contents)
    bench.rst_n = [(0.0, 0), (7.5, 1)]
    edge = 6
    rises = []
    for (row, column), length in zip(stream, cycles):
        op = bench.request("r", row, column, 0, False, edge)
        op.length = length
        rises.append(bench.clock.rise(edge))
        edge += length
    # levels only: the first read starts from the latches' state after reset
    bench.check_reads(skip_access=set(range(len(bench.ops))))
    lines = ["* the pattern's words, each from its capturing edge to the next one",
             "let total = 0", "let worst = 0"]
    for index in range(SETTLE_READS, SETTLE_READS + ROWS):
        lines += [
            "let charge = 1",
            "meas tran charge integ i(vdd) from=%.7gn to=%.7gn" % (rises[index], rises[index + 1]),
            "let errors = errors + (charge gt 0)",
            "let total = total + charge",
            "let worst = min(worst, charge)",
        ]
    lines += ["let read_energy_pj = -total * vdd / %d * 1e12" % ROWS,
              "let read_energy_worst_pj = -worst * vdd * 1e12"]
    bench.finals.append("\n".join(lines))
    bench.figures += ["read_energy_pj", "read_energy_worst_pj"]
    return bench.deck(bench.clock.rise(edge) + 1.0)


def standby():
    """Sleep with the array preset, then wake: RST_N rises exactly 1 us after SLEEP falls.

    The clock is held low through sleep and wake, since nothing is clocked there, and runs at
    200 MHz from shortly before RST_N rises.
    """
    contents = random_contents(seed=11)
    sleep_end = 302.5
    wake = sleep_end + 1000.0
    first = wake - 2.5
    bench = Bench("Pomra standby and wake: current in sleep, then reads from the first accepted edge",
                  Clock([PERIOD] * 40, first=first), contents)
    bench.sleep = [(0.0, 1), (sleep_end, 0)]
    # 1 ns stopped the ss run 32 ns into the wake, and at 0.5 ns the ss and ff runs stopped in
    # the first reads. The wake's first 200 ns are held under 0.5 ns and the reads under the
    # pattern's step, both through grids of breakpoints, and the quiet spans between take 2 ns.
    bench.max_step = 2.0
    bench.coarse = [(sleep_end - 5.0, sleep_end + 200.0, 0.5)]
    bench.rst_n = [(0.0, 0), (wake, 1)]
    # four reads, one in each mux column, from the first accepted edge
    edge = RESET_LATENCY
    for row in (0, 5, 10, 15):
        op = bench.request("r", row, row & 3, 0, False, edge)
        edge += op.cycles
    stop = bench.clock.rise(edge) + 1.0
    bench.fine = [(wake - 5.0, stop)]
    # neighbouring words may hold equal bits, so Q need not move: no access times here
    bench.check_reads(skip_access=set(range(len(bench.ops))))
    bench.check_cells(stop - 0.1)
    bench.finals += [
        "let sleep_current = 1",
        "meas tran sleep_current avg i(vdd) from=200n to=%.7gn" % (sleep_end - 2.5),
        "let errors = errors + (sleep_current gt 0)",
        "let standby_ua = -sleep_current * 1e6",
        "let retention_errors = errors",
    ]
    bench.figures = ["standby_ua", "retention_errors"]
    return bench.deck(stop)


def slow_read():
    """One read with a 32 kHz cycle, each addressed bit opposite to the other 15 cells of its column.

    A fast read of a neighbouring word in the same columns comes first, so every Q bit changes and
    the slow read is timed. The clock runs at 200 MHz around the slow cycle.
    """
    contents = [[0] * COLUMNS for _ in range(ROWS)]
    row, column, data = 5, 1, 0xA
    for bit in range(BITS):
        value = (data >> bit) & 1
        for other in range(ROWS):
            contents[other][array_column(column, bit)] = 1 - value
        contents[row][array_column(column, bit)] = value
    slow = 31250.0
    fast_cycles = 12
    bench = Bench("Pomra slow-clock read: one 32 kHz cycle, opposing column neighbours",
                  Clock([PERIOD] * fast_cycles + [slow] + [PERIOD] * 3), contents)
    bench.rst_n = [(0.0, 0), (7.5, 1)]
    bench.max_step = 100.0
    bench.request("r", 6, column, 0, False, fast_cycles - FAST_COLD_READ_CYCLES)
    op = bench.request("r", row, column, 0, False, fast_cycles)
    stop = bench.clock.rise(fast_cycles + 3) + 1.0
    # The long step of the slow cycle stopped the run in its first read at ff, so both reads
    # and the cycles after the slow one get the pattern's step through breakpoints.
    bench.fine = [(0.0, bench.clock.rise(fast_cycles) + 20.0),
                  (bench.clock.rise(fast_cycles + 1) - 1.0, stop)]
    bench.check_reads(skip_access={0})
    # Q still holds the word just before the edge that ends the slow cycle
    late = bench.clock.rise(op.edge + 1) - 5.0
    lines = []
    for bit in range(BITS):
        name = "late_%d" % bit
        lines.append("let %s = -1" % name)
        lines.append("meas tran %s find v(q%d) at=%.7gn" % (name, bit, late))
        lines.append("let errors = errors + (abs(%s - %d * vdd) gt half)" % (name, (data >> bit) & 1))
    bench.checks.append("\n".join(lines))
    bench.check_cells(stop - 0.1)
    bench.finals.append("let access_ns = slowest_fast * 1e9")
    bench.figures.append("access_ns")
    return bench.deck(stop)


def read_write():
    """Two writes and six reads in both modes: the shortest run of the whole macro, for crossings.

    Every read after the first changes every Q bit.
    """
    contents = random_contents(seed=5)
    bench = Bench("Pomra read and write: two words written, then read in both modes",
                  Clock([PERIOD] * 40), contents)
    bench.rst_n = [(0.0, 0), (7.5, 1)]
    edge = 6
    steps_ = [("w", False, 3, 3, 0x5), ("w", False, 4, 0, 0xA), ("r", False, 3, 3, 0),
              ("r", False, 4, 0, 0), ("r", False, 3, 3, 0), ("r", True, 4, 0, 0),
              ("r", True, 3, 3, 0), ("r", False, 4, 0, 0)]
    for kind, lowpower, row, column, data in steps_:
        op = bench.request(kind, row, column, data, lowpower, edge)
        edge += op.cycles
    return read_back(bench, edge)


BENCHES = {"pattern": pattern, "pattern_inverse": lambda: pattern(second=True), "energy": energy,
           "energy_stream": energy_stream,
           "standby": standby, "slow_read": slow_read, "read_write": read_write}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("-o", "--output", type=Path, help="write here instead of stdout")
    args = parser.parse_args()
    text = BENCHES[args.bench]()
    if args.output:
        args.output.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
