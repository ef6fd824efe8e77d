"""Command bench `model`: offset sigma, bitline differential, noise and read failure rate at one corner."""

import math
import os
import re
import resource
import sys
from pathlib import Path

from . import failure, kit, netlist, noise, offset, spice

MODES = {"fast": 0, "lowpower": 1}
# long enough for the amplifier to resolve at ss
RESOLVE_STOP_NS = {"fast": 8, "lowpower": 25}
ARRAY_BITS = 256
COLUMN_FIGURES = ["bitline_differential_mv", "resolve_ns", "wordline_pulse_ns", "sae_after_wordline_ns"]
OPERATING_FIGURES = ["trip_found", "first_stage_gain", "output_miss_mv", "pair_gm", "pair_id", "diode_gm", "output_gm",
                     "sink_gm", "vpre_v"]
# The noise deck reads the noise at the output, so the output must sit on its trip.
OUTPUT_MISS_MV = 20


class ModelFailed(Exception):
    pass


def conditions():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
             "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelFailed("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def probe_sizes(groups):
    sizes = {}
    for role in ("pair_inp", "diode", "mirror", "output", "sink_fast", "sink_lowpower"):
        group = groups[role]
        name = "pair" if role == "pair_inp" else role
        sizes.update({name + "_w": "%.6gu" % group.width_um, name + "_l": "%.6gu" % group.length_um,
                      name + "_ng": group.fingers})
    return sizes


def bias_resistors(text):
    """Noise names of the rppd resistors in sa_bias, as instanced by the decks (Xbias)."""
    body = re.search(r"(?ims)^\.subckt\s+sa_bias\b(.*?)^\.ends", text)
    if not body:
        raise ModelFailed("no subcircuit sa_bias in the netlist")
    names = re.findall(r"(?im)^(x\S+)\s.*\srppd(?:\s|$)", body[1])
    if not names:
        raise ModelFailed("sa_bias has no rppd resistor")
    return ["n.xbias.%s.nr1" % name.lower() for name in names]


def mismatch_sigmas(groups):
    """Geometry alone: the pair's and the mirror's threshold and current-factor sigmas."""
    return {
        "pair_vth_sigma_mv": offset.pair_threshold_sigma_mv(groups["pair_inp"], groups["pair_inn"], kit.NMOS),
        "mirror_vth_sigma_mv": offset.pair_threshold_sigma_mv(groups["diode"], groups["mirror"], kit.PMOS),
        "pair_beta_sigma_pct": 100 * offset.pair_current_factor_sigma(groups["pair_inp"], groups["pair_inn"], kit.NMOS),
        "mirror_beta_sigma_pct": 100 * offset.pair_current_factor_sigma(groups["diode"], groups["mirror"], kit.PMOS),
    }


def offset_terms(groups, sigmas, point, mode):
    sink = groups["sink_fast" if mode == "fast" else "sink_lowpower"]
    overdrive = offset.overdrive_half_mv(point["pair_id"], point["pair_gm"])
    terms = {
        "pair_term": offset.pair_term_mv(sigmas["pair_vth_sigma_mv"]),
        "mirror_term": offset.mirror_term_mv(point["diode_gm"], point["pair_gm"], sigmas["mirror_vth_sigma_mv"]),
        "current_factor_term": offset.current_factor_term_mv(overdrive, sigmas["pair_beta_sigma_pct"] / 100,
                                                             sigmas["mirror_beta_sigma_pct"] / 100),
        "output_stage_term": offset.output_stage_term_mv(
            offset.threshold_sigma_mv(groups["output"], kit.PMOS), offset.threshold_sigma_mv(sink, kit.NMOS),
            point["output_gm"], point["sink_gm"], point["first_stage_gain"]),
    }
    return terms, overdrive


def spectra(folder, run, part, log):
    if "%s spectra: Noise Spectral Density Curves" % part.replace("_", " ") not in log:
        raise ModelFailed("%s: the %s spectra were not taken from a noise spectrum" % (run, part))
    return noise.read_spectra(Path(folder) / ("%s.%s.txt" % (run, part)))


def noise_shares(log, resistors, folder, run, bandwidth):
    totals = spice.figures(log, ["amplifier_noise", "tail_line_noise"])
    amplifier = spectra(folder, run, "amplifier", log)
    tail_line = spectra(folder, run, "tail_line", log)

    # our integral of each output total against ngspice's, which catches a garbled file
    for columns, total in ((amplifier, totals["amplifier_noise"]), (tail_line, totals["tail_line_noise"])):
        own = noise.integrated_rms(columns["frequency"], columns["onoise_spectrum"])
        if not total > 0 or abs(own / total - 1) > 0.01:
            raise ModelFailed("%s: the output noise integrates to %.4g V, ngspice gives %.4g V" % (run, own, total))

    at_input, on_line = 0.0, 0.0
    for device in resistors:
        name = "onoise_" + device
        if name not in amplifier or name not in tail_line:
            raise ModelFailed("%s: no spectrum of %s" % (run, device))
        referred = noise.referred_to_input(amplifier[name], amplifier["inoise_spectrum"], amplifier["onoise_spectrum"])
        at_input = math.hypot(at_input, noise.integrated_rms(amplifier["frequency"], referred, stop=bandwidth))
        on_line = math.hypot(on_line, noise.integrated_rms(tail_line["frequency"], tail_line[name]))
    if on_line <= 0:
        raise ModelFailed("%s: the rppd reference makes no noise on the tail line, so the noise misses a source" % run)
    at_amplifier = noise.integrated_rms(amplifier["frequency"], amplifier["inoise_spectrum"], stop=bandwidth)
    return {
        "noise_uv": 1e6 * at_amplifier,
        "rppd_noise_uv": 1e6 * at_input,
        "rppd_tail_line_share_pct": 100 * (on_line / totals["tail_line_noise"]) ** 2,
    }


def read_column(mode, folder, substitutions):
    log = spice.run("column.sp", "column_" + mode, folder, substitutions,
                    {"lowpower": MODES[mode], "resolve_stop": "%dn" % RESOLVE_STOP_NS[mode]})
    column = spice.figures(log, COLUMN_FIGURES)
    if column["resolve_ns"] <= 0 or column["bitline_differential_mv"] <= 0:
        raise ModelFailed("%s: the column read the wrong value (differential %.4g mV, resolve %.4g ns)"
                          % (mode, column["bitline_differential_mv"], column["resolve_ns"]))
    return column


def probe_amplifier(mode, groups, resistors, bandwidth, folder, substitutions):
    parameters = {"lowpower": MODES[mode], "noise_low": "%.6g" % noise.LOW_EDGE_HZ, "noise_high": "%.6g" % bandwidth}
    parameters.update(probe_sizes(groups))
    run = "sense_op_" + mode
    spectra_names = " ".join('"onoise_%s"' % device for device in resistors)
    substitutions = dict(substitutions, RUN=run, RPPD_SPECTRA=spectra_names)
    log = spice.run("sense_op.sp", run, folder, substitutions, parameters)
    point = spice.figures(log, OPERATING_FIGURES)
    if point["trip_found"] not in (0, 1):
        raise ModelFailed("%s: trip_found is %g" % (mode, point["trip_found"]))
    if point["trip_found"]:
        point.update(spice.figures(log, ["systematic_offset_mv"]))
        if point["output_miss_mv"] > OUTPUT_MISS_MV:
            raise ModelFailed("%s: the output sits %.4g mV off its trip, so the noise gain is not the amplifier's"
                              % (mode, point["output_miss_mv"]))
    return point, log


def one_mode(mode, groups, sigmas, resistors, folder, substitutions):
    column = read_column(mode, folder, substitutions)
    bandwidth = noise.bandwidth_hz(column["resolve_ns"] * 1e-9)
    point, log = probe_amplifier(mode, groups, resistors, bandwidth, folder, substitutions)
    terms, overdrive = offset_terms(groups, sigmas, point, mode)
    sigma_os = offset.offset_sigma_mv(*terms.values())

    results = {"offset_sigma_%s_mv" % mode: sigma_os}
    results.update({"%s_%s_mv" % (name, mode): value for name, value in terms.items()})
    results.update({
        "gm_ratio_%s" % mode: point["diode_gm"] / point["pair_gm"],
        "overdrive_half_%s_mv" % mode: overdrive,
        "first_stage_gain_%s" % mode: point["first_stage_gain"],
        "bitline_differential_%s_mv" % mode: column["bitline_differential_mv"],
        "wordline_pulse_%s_ns" % mode: column["wordline_pulse_ns"],
        "sae_after_wordline_%s_ns" % mode: column["sae_after_wordline_ns"],
        "resolve_%s_ns" % mode: column["resolve_ns"],
        "vpre_%s_v" % mode: point["vpre_v"],
        "trip_found_%s" % mode: point["trip_found"],
    })

    # Without a trip within 300 mV, reads of one value fail whatever the differential.
    if not point["trip_found"]:
        results.update({"read_fail_%s_log10" % mode: 0.0, "array_fail_%s_log10" % mode: 0.0})
        return results

    shares = noise_shares(log, resistors, folder, "sense_op_" + mode, bandwidth)
    noise_mv = shares["noise_uv"] / 1000
    differential, systematic = column["bitline_differential_mv"], point["systematic_offset_mv"]
    single = failure.log10_read_failure(differential, systematic, sigma_os, noise_mv)
    results.update({
        "systematic_offset_%s_mv" % mode: systematic,
        "noise_bandwidth_%s_mhz" % mode: bandwidth / 1e6,
        "noise_%s_uv" % mode: shares["noise_uv"],
        "rppd_noise_%s_uv" % mode: shares["rppd_noise_uv"],
        "rppd_tail_line_share_%s_pct" % mode: shares["rppd_tail_line_share_pct"],
        "margin_%s_sigmas" % mode: failure.sense_margin_sigmas(differential, systematic, sigma_os, noise_mv),
        "read_fail_%s_log10" % mode: single,
        "array_fail_%s_log10" % mode: failure.log10_any_failure(single, ARRAY_BITS),
    })
    return results


NOTES = """\
# offset: sigma_os^2 = sigma(dVth_n)^2 + (gm_p/gm_n)^2 sigma(dVth_p)^2 + (I_D/gm_n)^2 sigma(dbeta/beta)^2
#   + (output stage / first-stage gain)^2, with sigmas from the extracted device areas and the kit's
#   mismatch library, and gm, I_D and the gain from probes at the trip point of each mode
# noise: an estimate from ngspice .noise at the trip point, referred to the bitline differential and
#   integrated from 1 kHz to 1/(2 x resolve time); ngspice has no periodic noise analysis and its
#   devices make no noise in a transient
# differential: one read of a column (row 0 holds 1, the other 15 rows 0), wordline pulse and sense
#   enable from the sequencer's gates, VDDP 30 mV under VDD, VPRE from vpre_gen; no burst or
#   write history, so the pattern bench's smallest differential can be lower
# failure: Gaussian tail of (differential - |systematic offset|) / sqrt(sigma_os^2 + noise^2) per
#   sense; the array figure counts its 256 bits as independent senses, although its four
#   amplifiers share their offsets; an amplifier whose output does not cross half VDDP within
#   300 mV of differential (trip_found = 0) fails reads of one value, shown as log10 = 0, and
#   has no systematic offset or noise figure"""


def main():
    try:
        given = conditions()
        folder = Path(given["SIGNOFF_DIR"])
        text = Path(given["SIGNOFF_NETLIST"]).read_text()
        groups = netlist.sense_amp_groups(netlist.subcircuit(text, "sense_amp"))
        resistors = bias_resistors(text)
        sigmas = mismatch_sigmas(groups)
        fills = spice.paths()
        results = dict(sigmas)
        for mode in MODES:
            results.update(one_mode(mode, groups, sigmas, resistors, folder, fills))
        bad = [name for name, value in results.items() if not math.isfinite(value)]
        if bad:
            raise ModelFailed("not finite: " + ", ".join(bad))
    except (ModelFailed, spice.SimulationFailed, netlist.NetlistProblem, noise.SpectrumProblem, OSError,
            ArithmeticError, ValueError, KeyError) as problem:
        print("model: %s" % problem, file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["ngspice_cpu_s"] = used.ru_utime + used.ru_stime
    print("# model at %s (%s, %s V, %s C)" % (given["SIGNOFF_CORNER"], given["SIGNOFF_PROCESS"], given["SIGNOFF_VDD"],
                                             given["SIGNOFF_TEMP"]))
    for name, value in results.items():
        print("%s = %.5g" % (name, value))
    print(NOTES)
    return 0


if __name__ == "__main__":
    sys.exit(main())
