#!/usr/bin/env python3
"""Whole transistor ADC: characterise the stages and comparators at the run's corner, set the
weights from them (a foreground trim; the LMS engine on the model replaces it), then convert a
near-Nyquist sine through the transistor ADC with the correction logic in Icarus under d_cosim."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import spectrum, weights  # noqa: E402
from measure.chain import code0_common_mode, crossings, fit_stage, nearest, read_table, rtl_words  # noqa: E402

R = 0.975
SCALES = [R ** k for k in range(7)]
LEAF_CELLS = ["comparator", "stage_encoder", "flash3", "stage1_residue",
              "residue_stage", "ladder", "bias_gen", "clock_gen"]
PARENTS = ["stage1", "stage", "adc"]


class Corner:
    def __init__(self, seed=None):
        self.name = os.environ.get("SIGNOFF_CORNER", "tt") + (f"_seed{seed}" if seed else "")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "adc_run" / self.name))
        self.folder.mkdir(parents=True, exist_ok=True)
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if header and netlist:
            self.header = Path(header).read_text()
            self.netlist = f".include {netlist}\n"
            if seed:
                raise SystemExit("adc_bench: --seed is for runs outside the sign-off, which sets its own")
        elif header or netlist:
            raise SystemExit("adc_bench: SIGNOFF_HEADER and SIGNOFF_NETLIST come together")
        else:
            # outside the sign-off (make demo, make mismatch): typical models, with mismatch on a
            # fixed seed if one is given, and the cells as written
            pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
            section = f"tt_mm\n.option seed={seed}" if seed else "tt"
            self.header = (f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {section}\n"
                           f".temp 27\n.param vdd={self.vdd}\n")
            self.netlist = "".join(f".include {ROOT}/cells/{cell}.spice\n" for cell in LEAF_CELLS)
            # the sign-off's start-up settings: hsa parameter handling parses the kit 10x faster
            (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                                    "set numdgt=10\nset ngbehavior=hsa\n")
        self.parents = "".join(f".include {ROOT}/cells/{cell}.spice\n" for cell in PARENTS)
        self.vcm = 0.55 * self.vdd
        self.full = 0.1755 * self.vdd  # differential peak of full scale
        self.lsb = 2 * self.full / 128


def ngspice(corner, name, body):
    """A deck on the run's models and cells."""
    return run_deck(corner, name, f"* {name} at {corner.name}\n{corner.header}{corner.netlist}{corner.parents}{body}\n.end\n")


def run_deck(corner, name, text):
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    log = corner.folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!?$", line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"adc_bench: ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0]}; see {log}")
    return text


def values(text, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not match:
            raise SystemExit(f"adc_bench: no value of {name} in the log")
        found[name] = float(match[1])
    return found


def run_statistics(corner, name):
    """Accepted time points and seconds of a deck's transient, from its rusage report."""
    text = (corner.folder / f"{name}.log").read_text(errors="replace")
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"Total elapsed time \(seconds\)\s*=\s*(\S+)", text)
    if not points or not seconds:
        raise SystemExit(f"adc_bench: {name}.log has no rusage report")
    return int(points[1]), float(seconds[1])


def print_statistics(corner, names):
    for name in names:
        points, seconds = run_statistics(corner, name)
        print(f"{name}_points = {points}")
        print(f"{name}_seconds = {seconds:.1f}")


def clock_source(corner, period, name="vclk", node="clk"):
    edge = 100e-12
    high = period / 2 - edge
    return (f"{name} {node}_src 0 PULSE(0 {{vdd}} 0 {edge} {edge} {high} {period})\n"
            f"r{name} {node}_src {node} 50\n")


# ---- stage characterisation: gain, DAC steps, offset and hold common mode, in the chain ----

CALIBRATION = 32
WARM = 4


def adc_instance(inputs=("vinp", "vinn")):
    bits = " ".join(f"dp{k}" for k in range(1, 8)) + " " + " ".join(f"dm{k}" for k in range(1, 8))
    return f"xadc {inputs[0]} {inputs[1]} clk vdda 0 vcm {bits} " + " ".join(f"f{i}" for i in range(1, 8)) + " adc"


BITS = [f"dp{k}" for k in range(1, 8)] + [f"dm{k}" for k in range(1, 8)] + [f"f{i}" for i in range(1, 8)]
RESIDUES = [f"xadc.a{k}{side}" for k in range(1, 8) for side in "pn"]
NODES = ["vinp", "vinn", "xadc.p1", "xadc.p2", "xadc.se", *RESIDUES, *BITS]


def sample(time, trace, when):
    if when < time[0] or when > time[-1]:
        raise SystemExit(f"adc_bench: {when:.4e} s lies outside the run")
    return float(np.interp(when, time, trace))


def calibrate(corner, period):
    """A shuffled staircase of CALIBRATION levels over +-0.9 of full scale through the whole
    converter. Stage k's residue is read at the end of its hold phase, its input is the previous
    stage's residue (or the bench input), its code its latched decision pair; a least-squares
    fit of r = G v - D+ [d = +1] + D- [d = -1] + o gives each stage's parameters."""
    order = np.random.default_rng(7).permutation(CALIBRATION)
    levels = (order / (CALIBRATION - 1) * 2 - 1) * 0.9 * corner.full
    points = [(0.0, 0.0)]
    for m, level in enumerate(levels):
        change = (WARM + m) * period + 0.12 * period  # in the middle of p1, before stage 1 samples
        points += [(change, points[-1][1]), (change + 100e-12, level)]
    pwl = lambda sign: " ".join(f"{time:.5e} {corner.vcm + sign * value / 2:.6f}" for time, value in points)
    stop = (WARM + CALIBRATION + 5) * period
    lines = [clock_source(corner, period), "vdda vdda_src 0 {vdd}", "rdda vdda_src vdda 0.1",
             f"vsp sp 0 PWL({pwl(1)})", f"vsn sn 0 PWL({pwl(-1)})",
             "rsp sp vinp 500", "rsn sn vinn 500", "cpp vinp 0 100f", "cpn vinn 0 100f",
             adc_instance(), *[f"cl{b} {b} 0 10f" for b in BITS],
             ".save " + " ".join(f"v({node})" for node in NODES),
             ".options klu", f".tran 100p {stop:.5e}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "run", "rusage everything", "wrdata calibration.txt " + " ".join(f"v({node})" for node in NODES),
             ".endc"]
    ngspice(corner, "calibrate", "\n".join(lines))
    time, trace = read_table(corner.folder / "calibration.txt", NODES)
    return fit_record(corner, period, time, trace)


def fit_record(corner, period, time, trace):
    half = corner.vdd / 2
    # each stage hands on its residue as its hold phase falls; the flash decides as se rises
    falls = {phase: crossings(time, trace[f"xadc.{phase}"], half, rising=False) for phase in ("p1", "p2")}
    flash_strobes = crossings(time, trace["xadc.se"], half, rising=True)
    records, previous = [], None
    for k in range(1, 8):
        inputs, residues, codes, cms = [], [], [], []
        hold = "p2" if k % 2 else "p1"
        for m in range(CALIBRATION):
            base = (WARM + m) * period
            guess = base + (k + 1) * period / 2 + 1e-9
            if k < 7:
                read = nearest(falls[hold], guess, period / 4) - 30e-12
            else:
                read = nearest(flash_strobes, guess - 1e-9, period / 4) - 30e-12
            decided = base + (k + 1) * period / 2 - 0.2e-9
            if k == 1:
                sampled = nearest(falls["p1"], base + period / 2 + 1e-9, period / 4)
                v = sample(time, trace["vinp"], sampled) - sample(time, trace["vinn"], sampled)
            else:
                v = previous[m]
            p, n = sample(time, trace[f"xadc.a{k}p"], read), sample(time, trace[f"xadc.a{k}n"], read)
            up = sample(time, trace[f"dp{k}"], decided) > half
            down = sample(time, trace[f"dm{k}"], decided) > half
            if up and down:
                raise SystemExit(f"adc_bench: stage {k} gave both codes in conversion {m}")
            inputs.append(v)
            residues.append(p - n)
            cms.append((p + n) / 2)
            codes.append(1 if up else -1 if down else 0)
        records.append((np.array(inputs), np.array(residues), np.array(codes), cms))
        previous = residues
    # the next stage's comparators decide on this residue before it is sampled, and their
    # kick-back leaves a step on it: the weights come from a fit that takes that step apart,
    # the printed gain and steps from the plain stage fit
    stages = []
    for k, (inputs, residues, codes, cms) in enumerate(records, 1):
        stage = fit_stage(inputs, residues, codes, k)
        stage["trim"] = fit_stage(inputs, residues, codes, k, records[k][2]) if k < 7 else dict(stage)
        stage["hold_cm"] = code0_common_mode(cms, codes, k)
        stages.append(stage)
    return stages


# ---- comparator trip points: all 21 together, a staircase of strobes ----

def trip_points(corner, steps=100, window=0.05):
    period = 2.5e-9
    lines = ["vdda vdda 0 {vdd}",
             "xlad vdda 0 vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder",
             f"vstb stb_src 0 PULSE(0 {{vdd}} {period / 2} 50p 50p {period / 2 - 50e-12} {period})",
             "rstb stb_src stb 50"]
    expected, start = {}, period / 2
    stop = period * (steps + 1)
    for k in range(1, 8):
        quarter = 0.1755 * corner.vdd * SCALES[k - 1] / 4
        for side, taps, sign in (("u", (f"r{k}p", f"r{k}n"), 1), ("l", (f"r{k}n", f"r{k}p"), -1)):
            name = f"t{k}{side}"
            expected[name] = sign * quarter
            lo, hi = sign * quarter - window, sign * quarter + window
            lines += [f"v{name}p {name}ps 0 PWL(0 {corner.vcm + lo / 2:.6f} {stop:.4e} {corner.vcm + hi / 2:.6f})",
                      f"v{name}n {name}ns 0 PWL(0 {corner.vcm - lo / 2:.6f} {stop:.4e} {corner.vcm - hi / 2:.6f})",
                      f"r{name}p {name}ps {name}i 800", f"r{name}n {name}ns {name}j 800",
                      f"c{name}i {name}i 0 400f", f"c{name}j {name}j 0 400f",
                      f"x{name} {name}i {name}j {taps[0]} {taps[1]} stb {name}op {name}on {name}q {name}qb vdda 0 comparator",
                      f"c{name}q {name}q 0 10f", f"c{name}qb {name}qb 0 10f"]
    range8 = 0.1755 * corner.vdd * R ** 7
    flash_inputs = []
    for i in range(1, 8):
        name = f"f{i}"
        expected[name] = (i - 4) * range8 / 4
    lo, hi = -1.6 * range8, 1.6 * range8
    lines += [f"vfp ffps 0 PWL(0 {corner.vcm + lo / 2:.6f} {stop:.4e} {corner.vcm + hi / 2:.6f})",
              f"vfn ffns 0 PWL(0 {corner.vcm - lo / 2:.6f} {stop:.4e} {corner.vcm - hi / 2:.6f})",
              "rfp ffps ffi 800", "rfn ffns ffj 800", "cffi ffi 0 400f", "cffj ffj 0 400f",
              "xfl ffi ffj vcm fp1 fp2 fp3 fn1 fn2 fn3 stb f1 f2 f3 f4 f5 f6 f7 vdda 0 flash3"]
    lines += [".option method=gear", ".options klu", f".tran 100p {stop:.4e}", ".control", "set num_threads=1", "run", "rusage everything"]
    # each trip point: the input at the first strobe whose latched decision is positive; the latch
    # starts undecided, so the search begins once the first strobe has set it low
    for name in expected:
        node = f"{name}q" if name.startswith("t") else name
        lines.append(f"meas tran x_{name} when v({node})={corner.vdd / 2:.4f} rise=1 td={period:.4e}")
    lines.append(".endc")
    text = ngspice(corner, "trip_points", "\n".join(lines))
    found = values(text, [f"x_{name}" for name in expected])
    trips = {}
    for name, centre in expected.items():
        if name.startswith("t"):
            lo, hi = centre - window, centre + window
        else:
            lo, hi = -1.6 * range8, 1.6 * range8
        # the decision that flipped was taken at the strobe before the latch moved
        strobe = math.floor((found[f"x_{name}"] - start) / period) * period + start
        trips[name] = lo + (hi - lo) * strobe / stop
    return trips, expected


# ---- the whole converter ----

SAMPLES = 64
CYCLES = 31
LATENCY = 6
# the logic's input vector, first node to the MSB: {clk, rst_n, dp[7:1], dm[7:1], flash[7:1]}
LOGIC_BITS = [f"dp{k}" for k in range(7, 0, -1)] + [f"dm{k}" for k in range(7, 0, -1)] + [f"f{i}" for i in range(7, 0, -1)]


def decisions_of(time, trace, period, first, count, half):
    """Each conversion's decision pairs and flash count, read just before the logic captures them:
    stage k's pair for the sample of cycle m at m T + (k + 1) T / 2, the flash's at m T + 4.5 T."""
    codes, counts = [], []
    for m in range(first, first + count):
        row = []
        for k in range(1, 8):
            when = m * period + (k + 1) * period / 2 - 0.2e-9
            up = sample(time, trace[f"dp{k}"], when) > half
            down = sample(time, trace[f"dm{k}"], when) > half
            row.append(1 if up else -1 if down else 0)
        codes.append(row)
        when = m * period + 4.5 * period - 0.2e-9
        counts.append(sum(sample(time, trace[f"f{i}"], when) > half for i in range(1, 8)))
    return np.array(codes), np.array(counts)


def part_phase(first, warm, f_in, period):
    """Phase in degrees of a part's sine. The whole record samples sample m in cycle m + WARM,
    with a phase offset so that no sample sits on a zero crossing or the flash's middle
    threshold; a part that samples sample first in its cycle warm starts its sine where the
    whole record stands (first - warm + WARM) cycles in."""
    return 360.0 * 0.37 / SAMPLES + 360.0 * f_in * (first - warm + WARM) * period


def convert_part(corner, period, name, first, count, warm=WARM):
    """Transistors only: the converter digitises samples first .. first + count - 1 of the sine,
    after warm cycles that convert the samples before them, and records its decision bits."""
    amplitude = 10 ** (-1 / 20) * corner.full  # differential peak, -1 dBFS
    f_in = CYCLES / SAMPLES / period
    phase = part_phase(first, warm, f_in, period)
    stop = (warm + count + LATENCY + 1) * period
    lines = [clock_source(corner, period),
             "vdda vdda_src 0 {vdd}", "rdda vdda_src vdda 0.1",
             f"vsp sp 0 SIN({corner.vcm:.5f} {amplitude / 2:.6f} {f_in:.6e} 0 0 {phase:.4f})",
             f"vsn sn 0 SIN({corner.vcm:.5f} {-amplitude / 2:.6f} {f_in:.6e} 0 0 {phase:.4f})",
             "rsp sp vinp 500", "rsn sn vinn 500", "cpp vinp 0 100f", "cpn vinn 0 100f",
             adc_instance(), *[f"cl{b} {b} 0 10f" for b in BITS],
             ".save i(vdda) " + " ".join(f"v({node})" for node in LOGIC_BITS),
             ".options klu", f".tran 100p {stop:.5e}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run", "rusage everything",
             f"meas tran ivdd avg i(vdda) from={warm * period:.5e} to={(warm + count) * period:.5e}",
             f"wrdata {name}.txt " + " ".join(f"v({node})" for node in LOGIC_BITS),
             ".endc"]
    text = ngspice(corner, name, "\n".join(lines))
    power_mw = -values(text, ["ivdd"])["ivdd"] * corner.vdd * 1e3
    time, trace = read_table(corner.folder / f"{name}.txt", LOGIC_BITS)
    codes, counts = decisions_of(time, trace, period, warm, count, corner.vdd / 2)
    ideal = [int(min(127, max(0, round(amplitude / corner.lsb * math.sin(2 * math.pi * f_in * ((m - first + warm) * period + period / 2 + 1.5e-9)
                                                                          + math.radians(phase))) + 64)))
             for m in range(first, first + count)]
    return {"name": name, "warm": warm, "count": count, "stop": stop, "codes": codes, "counts": counts,
            "ideal": ideal, "power_mw": power_mw, "time": time, "trace": trace}


def replay(corner, period, part):
    """The correction logic in Icarus under d_cosim, fed with the bits that a transistor part
    recorded (a file source, linear between its points) and the same clock: its words."""
    name = part["name"]
    outputs = [f"o{i}" for i in range(6, -1, -1)]
    ones = " ".join(["1"] * len(LOGIC_BITS))
    zeros = " ".join(["0"] * len(LOGIC_BITS))
    lines = [f"* {name}: the correction logic on the recorded bits", f".param vdd={corner.vdd}", clock_source(corner, period),
             f"vrst rst 0 PWL(0 0 {2 * period:.4e} 0 {2 * period + 1e-10:.4e} {corner.vdd})",
             "abits %v([" + " ".join(LOGIC_BITS) + "]) recorded",
             f'.model recorded filesource(file="{name}_bits.txt" amploffset=[{zeros}] amplscale=[{ones}] '
             "timeoffset=0 timescale=1 timerelative=false amplstep=false)",
             *[f"rl{b} {b} 0 1meg" for b in LOGIC_BITS],
             "abridge [clk rst " + " ".join(LOGIC_BITS) + "] [dclk drst " + " ".join(f"d_{b}" for b in LOGIC_BITS) + "] tobits",
             f".model tobits adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=10p fall_delay=10p)",
             "alogic [dclk drst " + " ".join(f"d_{b}" for b in LOGIC_BITS) + "] [" + " ".join(f"q{i}" for i in range(6, -1, -1)) + "] logic",
             '.model logic d_cosim simulation="ivlng" sim_args=["./adc_cosim.vvp"]',
             "adout [" + " ".join(f"q{i}" for i in range(6, -1, -1)) + "] [" + " ".join(outputs) + "] toanalog",
             ".model toanalog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)",
             *[f"ro{i} o{i} 0 1meg" for i in range(7)],
             f".tran 100p {part['stop']:.5e}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {name}_words.txt " + " ".join(f"v({node})" for node in outputs),
             ".endc", ".end"]
    time, trace = part["time"], part["trace"]
    with open(corner.folder / f"{name}_bits.txt", "w") as handle:
        for i, when in enumerate(time):
            handle.write(f"{when:.6e} " + " ".join(f"{trace[b][i]:.5f}" for b in LOGIC_BITS) + "\n")
    run_deck(corner, f"{name}_logic", "\n".join(lines) + "\n")
    time, trace = read_table(corner.folder / f"{name}_words.txt", outputs)
    # the word of the sample taken in cycle m leaves with the rising edge of cycle m + LATENCY
    warm = part["warm"]
    return [sum((sample(time, trace[f"o{i}"], (m + LATENCY) * period + 0.75 * period) > 0.5) << i for i in range(7))
            for m in range(warm, warm + part["count"])]


# the record splits into two parts that run side by side with the calibration: each part's warm
# cycles convert the samples before it, so the pipeline holds the same history as in one record
PARTS = (("convert_a", 0, SAMPLES // 2), ("convert_b", SAMPLES // 2, SAMPLES - SAMPLES // 2))


def convert(corner, period, parts, table):
    """The logic's words of the transistor record, with the weights of the table."""
    (corner.folder / "coeffs.hex").unlink(missing_ok=True)
    weights.write_hex(table, corner.folder / "coeffs.hex")
    subprocess.run(["iverilog", "-g2012", "-o", str(corner.folder / "adc_cosim.vvp"),
                    str(ROOT / "tb/adc_cosim.sv"), str(ROOT / "rtl/adc_correct.sv")], check=True)
    words, ideal, mismatches = [], [], 0
    for part in parts:
        got = replay(corner, period, part)
        expected = rtl_words(part["codes"], part["counts"], table)
        mismatches += sum(a != b for a, b in zip(got, expected))
        words += got
        ideal += part["ideal"]
    power_mw = sum(part["power_mw"] * part["count"] for part in parts) / sum(part["count"] for part in parts)
    return words, ideal, power_mw, mismatches


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=float, default=80e6)
    parser.add_argument("--words", help="write the words beside the ideal ones to this file")
    parser.add_argument("--seed", type=int, help="mismatch on this fixed seed (outside the sign-off only)")
    parser.add_argument("--stages-only", action="store_true",
                        help="the calibration record and the trip points only: stage and comparator figures, no conversion")
    args = parser.parse_args()
    corner = Corner(args.seed)
    period = 1 / args.rate
    parts_to_run = () if args.stages_only else PARTS
    with ThreadPoolExecutor(max_workers=2 + len(parts_to_run)) as pool:
        stages_job = pool.submit(calibrate, corner, period)
        trips_job = pool.submit(trip_points, corner)
        part_jobs = [pool.submit(convert_part, corner, period, name, first, count) for name, first, count in parts_to_run]
        stages = stages_job.result()
        trips, expected = trips_job.result()
        parts = [job.result() for job in part_jobs]
    for k, stage in enumerate(stages, 1):
        print(f"gain{k} = {stage['gain']:.4f}")
        print(f"dplus{k}_mv = {stage['dplus'] * 1e3:.3f}")
        print(f"dminus{k}_mv = {stage['dminus'] * 1e3:.3f}")
        print(f"offset{k}_mv = {stage['offset'] * 1e3:.3f}")
        print(f"misfit{k}_mv = {stage['misfit'] * 1e3:.3f}")
        if "kick_plus" in stage["trim"]:
            print(f"kick{k}_plus_mv = {stage['trim']['kick_plus'] * 1e3:.3f}")
            print(f"kick{k}_minus_mv = {stage['trim']['kick_minus'] * 1e3:.3f}")
        print(f"holdcm{k}_mv = {(stage['hold_cm'] - corner.vcm) * 1e3:.2f}")
    for name in trips:
        print(f"trip_{name}_mv = {trips[name] * 1e3:.2f}")
    flash = [trips[f"f{i}"] for i in range(1, 8)]
    flash_step = (flash[-1] - flash[0]) / 6
    flash_centre = float(np.mean(flash))
    table = weights.weights([stage["trim"] for stage in stages], flash_step, flash_centre, corner.lsb)
    for name, value in table.items():
        print(f"coef_{name} = {value:.4f}")
    decks = ("calibrate", "trip_points", *(name for name, _, _ in parts_to_run))
    if args.stages_only:
        print_statistics(corner, decks)
        return
    words, ideal, power_mw, mismatches = convert(corner, period, parts, table)
    print(f"logic_mismatches = {mismatches}")
    print(f"sndr_db = {spectrum.sndr_db(words, CYCLES):.3f}")
    print(f"power_mw = {power_mw:.4f}")
    print_statistics(corner, decks)
    if args.words:
        with open(args.words, "w") as handle:
            handle.write("# sample word ideal\n")
            for n, (word, want) in enumerate(zip(words, ideal)):
                handle.write(f"{n} {word} {want}\n")


if __name__ == "__main__":
    main()
