#!/usr/bin/env python3
"""Block characterisation at the run's corner and seed, for the weights of the whole-ADC bench
and the parameters of the model: every stage's gain, DAC steps, offset and code-0 hold common
mode from a calibration record through the whole converter; all 21 trip points; and each
stage's third-order term, memory, settling error and follower headroom from two decks that
drive the stages one by one, each loaded by a copy of the next stage."""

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

from measure.chain import (code0_common_mode, crossings, fit_dynamics, fit_stage, memory_pct, nearest,  # noqa: E402
                           read_table, settling_pct)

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
                raise SystemExit("characterise: --seed is for runs outside the sign-off, which sets its own")
        elif header or netlist:
            raise SystemExit("characterise: SIGNOFF_HEADER and SIGNOFF_NETLIST come together")
        else:
            # outside the sign-off (make demo, make mismatch): typical models, with mismatch on a
            # fixed seed if one is given, and the cells as written
            pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
            section = f"tt_mm\n.option seed={seed}" if seed else "tt"
            # the integration method of signoff/adc.toml's [spice] options, which the sign-off
            # writes into its own header: the trapezoidal default read other figures
            self.header = (f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {section}\n"
                           f".temp 27\n.param vdd={self.vdd}\n.option method=gear\n")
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
        raise SystemExit(f"characterise: ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0]}; see {log}")
    return text


def values(text, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if not match:
            raise SystemExit(f"characterise: no value of {name} in the log")
        found[name] = float(match[1])
    return found


def run_statistics(corner, name):
    """Accepted time points and seconds of a deck's transient, from its rusage report."""
    text = (corner.folder / f"{name}.log").read_text(errors="replace")
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"Total elapsed time \(seconds\)\s*=\s*(\S+)", text)
    if not points or not seconds:
        raise SystemExit(f"characterise: {name}.log has no rusage report")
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
        raise SystemExit(f"characterise: {when:.4e} s lies outside the run")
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
            end = nearest(falls[hold], guess, period / 4)
            # stage 7 is read as the flash decides on it: its strobe's last rise in that hold
            read = (end if k < 7 else flash_strobes[flash_strobes < end][-1]) - 30e-12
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
                raise SystemExit(f"characterise: stage {k} gave both codes in conversion {m}")
            inputs.append(v)
            residues.append(p - n)
            cms.append((p + n) / 2)
            codes.append(1 if up else -1 if down else 0)
        records.append((np.array(inputs), np.array(residues), np.array(codes), cms))
        previous = residues
    # the next stage's comparators decide on this residue before it is sampled, and their
    # kick-back leaves a step on it that goes with the next stage's code: the stage's gain and
    # DAC steps, and the weights, come from the fit that takes that step apart ("trim"); the
    # plain fit, which lumps the step into the gain, is printed beside it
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




# ---- stage dynamics: each stage driven alone, loaded by a copy of the next stage ----

# levels in units of the stage's full-scale differential peak, none within 0.1 of a threshold
# (+-0.25); the first four give memory (0.06 after +0.9 and after -0.9), the last two the
# settling step (+0.9 after -0.9) that SLOW repeats at half the rate
LEVELS = [0.9, 0.06, -0.9, 0.06, -0.62, 0.38, -0.15, 0.75, -0.45, 0.15,
          -0.75, 0.45, 0.62, -0.38, -0.06, 0.0, 0.52, -0.52, -0.9, 0.9]
SLOW = [-0.9, 0.9]
DYNAMICS_WARM = 6
# the two decks: odd stages and even stages under test, so each bias generator carries seven
# residue stages or six, as in the converter
GROUPS = {"dynamics_odd": (1, 3, 5, 7), "dynamics_even": (2, 4, 6)}
FOLLOWERS = (("xmfnp", "nfet_01v8_lvt", "p"), ("xmfnn", "nfet_01v8_lvt", "n"),
             ("xmfpp", "pfet_01v8", "p"), ("xmfpn", "pfet_01v8", "n"))


def cycle_starts(period):
    """Rising clock edges of every cycle: warm and level conversions at the run's period, the
    SLOW ones and two closing cycles at twice it; the last entry is the end of the run."""
    periods = [period] * (DYNAMICS_WARM + len(LEVELS)) + [2 * period] * (len(SLOW) + 2)
    return np.concatenate([[0.0], np.cumsum(periods)]), periods


def stage_phases(k):
    """Sampling phase, hold phase, reset phase and strobe of stage k in the converter."""
    if k % 2:
        return "p1", "p2", "p1r", "s1" if k == 1 else "so"
    return "p2", "p1", "p2r", "se"


def input_step(starts, periods, period, c, k):
    """When stage k's driven input steps in cycle c: 0.12 T after its sampling phase's clock edge,
    in the slow cycles too, as the previous stage's residue, which appears as that phase starts,
    and before the stage's own comparators are strobed 2-3.7 ns into it."""
    return starts[c] + (0 if k % 2 else periods[c] / 2) + 0.12 * period


def schematic_followers(corner):
    """Stage-1 follower devices can be read by name only on the schematic cell: the extracted
    netlist renumbers them."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace") if os.environ.get("SIGNOFF_NETLIST") else \
        (ROOT / "cells" / "stage1_residue.spice").read_text()
    match = re.search(r"(?ims)^\.subckt\s+stage1_residue\b(.*?)^\.ends", text)
    if not match:
        raise SystemExit("characterise: no stage1_residue subcircuit in the netlist")
    return re.search(r"(?im)^xmfnp\s", match[1]) is not None


def dynamics_deck(corner, period, stages, readable):
    starts, periods = cycle_starts(period)
    levels = [0.0] * DYNAMICS_WARM + LEVELS + SLOW + [0.0]
    edge = 100e-12
    clock = ["0 0"]
    for start, length in zip(starts[:-1], periods):
        clock += [f"{start + edge:.5e} {{vdd}}", f"{start + length / 2:.5e} {{vdd}}",
                  f"{start + length / 2 + edge:.5e} 0", f"{start + length:.5e} 0"]
    lines = [f"vclk clk_src 0 PWL({' '.join(clock)})", "rvclk clk_src clk 50",
             "vdda vdda_src 0 {vdd}", "rdda vdda_src vdda 0.1",
             "xclk clk p1 p2 p1r p2r s1 so se vdda 0 clock_gen",
             "xlad vdda 0 vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder",
             "xbias vdda 0 vcm vg vbp vbn vb bias_gen"]
    bias = "vg vbp vbn vb vdda 0"
    saves = ["p1", "p2", "se"]
    for k in stages:
        full = 0.1755 * corner.vdd * SCALES[k - 1]
        sampling, hold, reset, strobe = stage_phases(k)
        points = [(0.0, 0.0)]
        for c, x in enumerate(levels):
            change = input_step(starts, periods, period, c, k)
            points += [(change, points[-1][1]), (change + 100e-12, x * full)]
        pwl = lambda sign: " ".join(f"{time:.5e} {corner.vcm + sign * value / 2:.6f}" for time, value in points)
        source = ("500", "100f") if k == 1 else ("800", "8f")
        cell = "stage1" if k == 1 else f"stage scale={SCALES[k - 1]:.6f}"
        lines += [f"* stage {k} under test", f"vs{k}p s{k}p 0 PWL({pwl(1)})", f"vs{k}n s{k}n 0 PWL({pwl(-1)})",
                  f"rs{k}p s{k}p i{k}p {source[0]}", f"rs{k}n s{k}n i{k}n {source[0]}",
                  f"ci{k}p i{k}p 0 {source[1]}", f"ci{k}n i{k}n 0 {source[1]}",
                  f"xd{k} i{k}p i{k}n o{k}p o{k}n {sampling} {hold} {reset} {strobe} r{k}p r{k}n d{k}p d{k}m {bias} {cell}",
                  f"cd{k}p d{k}p 0 10f", f"cd{k}m d{k}m 0 10f", f"cw{k}p o{k}p 0 8f", f"cw{k}n o{k}n 0 8f"]
        saves += [f"i{k}p", f"i{k}n", f"o{k}p", f"o{k}n", f"d{k}p", f"d{k}m"]
        if k < 7:
            j = k + 1
            sampling, hold, reset, strobe = stage_phases(j)
            lines += [f"xl{k} o{k}p o{k}n l{k}p l{k}n {sampling} {hold} {reset} {strobe} r{j}p r{j}n n{k}p n{k}m {bias} "
                      f"stage scale={SCALES[j - 1]:.6f}",
                      f"cn{k}p n{k}p 0 10f", f"cn{k}m n{k}m 0 10f", f"cwl{k}p l{k}p 0 8f", f"cwl{k}n l{k}n 0 8f",
                      f"xll{k}p l{k}p 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7", f"xll{k}n l{k}n 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7",
                      f"ccl{k}p l{k}p 0 10f", f"ccl{k}n l{k}n 0 10f"]
            saves += [f"n{k}p", f"n{k}m"]
        else:
            lines += ["xfl o7p o7n vcm fp1 fp2 fp3 fn1 fn2 fn3 se f1 f2 f3 f4 f5 f6 f7 vdda 0 flash3",
                      *[f"cf{i} f{i} 0 10f" for i in range(1, 8)]]
        if k > 1 or readable:
            for device, model, _ in FOLLOWERS:
                saves.append(f"@m.xd{k}.xres.{device}.msky130_fd_pr__{model}[vdsat]")
    saves.append("vdda")
    columns = " ".join(f"v({node})" if not node.startswith("@") else node for node in saves)
    lines += [f".save {columns}", ".options klu", f".tran 100p {starts[-1]:.5e}", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "run", "rusage everything",
              f"wrdata {{name}}.txt {columns}", ".endc"]
    return "\n".join(lines), saves


def read_dynamics(corner, period, name, stages, readable):
    """Each stage's conversions from one dynamics record: the fit, memory, settling error and
    follower headroom."""
    starts, periods = cycle_starts(period)
    _, saves = dynamics_deck(corner, period, stages, readable)
    table = corner.folder / f"{name}.txt"
    with open(table) as handle:
        header = [column.lower() for column in handle.readline().split()]
    names = [node for node in saves if not node.startswith("@")]
    time, trace = read_table(table, names)
    data = np.loadtxt(table, skiprows=1)
    half = corner.vdd / 2
    falls = {phase: crossings(time, trace[phase], half, rising=False) for phase in ("p1", "p2")}
    strobes = crossings(time, trace["se"], half, rising=True)
    levels = [0.0] * DYNAMICS_WARM + LEVELS + SLOW + [0.0]
    results = {}
    for k in stages:
        sampling, hold, _, _ = stage_phases(k)
        inputs, residues, codes, next_codes, holds = [], [], [], [], []
        for c in range(len(levels) - 1):
            change = input_step(starts, periods, period, c, k)
            sampled = falls[sampling][falls[sampling] > change + 0.2e-9][0]
            held = falls[hold][falls[hold] > sampled + 0.2e-9][0]
            read = (strobes[strobes < held][-1] if k == 7 else held) - 30e-12
            v = sample(time, trace[f"i{k}p"], sampled) - sample(time, trace[f"i{k}n"], sampled)
            r = sample(time, trace[f"o{k}p"], read) - sample(time, trace[f"o{k}n"], read)
            up = sample(time, trace[f"d{k}p"], held - 1e-9) > half
            down = sample(time, trace[f"d{k}m"], held - 1e-9) > half
            if up and down:
                raise SystemExit(f"characterise: stage {k} gave both codes in conversion {c} of {name}")
            if k < 7:
                after = falls[sampling][falls[sampling] > held + 0.2e-9][0]
                nup = sample(time, trace[f"n{k}p"], after - 1e-9) > half
                ndown = sample(time, trace[f"n{k}m"], after - 1e-9) > half
            else:
                nup = ndown = False
            inputs.append(v)
            residues.append(r)
            codes.append(1 if up else -1 if down else 0)
            next_codes.append(1 if nup else -1 if ndown else 0)
            holds.append((sampled, held))
        first, last = DYNAMICS_WARM, DYNAMICS_WARM + len(LEVELS)
        stage = fit_dynamics(inputs[first:last], residues[first:last], codes[first:last],
                             residues[first - 1:last - 1], k, next_codes[first:last] if k < 7 else None)
        r = residues
        stage["eps_pct"] = memory_pct(r[first], r[first + 2], r[first + 1], r[first + 3])
        stage["settle_pct"] = settling_pct(r[last - 1], r[last + 1])
        if k > 1 or readable:
            vdda = trace["vdda"]
            margin = math.inf
            for start, end in holds[first:last]:
                window = (time > start + 2e-9) & (time < end - 0.1e-9)
                for device, model, side in FOLLOWERS:
                    vdsat = np.abs(data[window, header.index(f"@m.xd{k}.xres.{device}.msky130_fd_pr__{model}[vdsat]".lower())])
                    out = trace[f"o{k}{side}"][window]
                    headroom = (vdda[window] - out if model.startswith("n") else out) - vdsat
                    margin = min(margin, float(np.min(headroom)))
            stage["headroom_mv"] = margin * 1e3
        results[k] = stage
    return results


def dynamics(corner, period, name, stages):
    readable = schematic_followers(corner)
    text, _ = dynamics_deck(corner, period, stages, readable)
    ngspice(corner, name, text.replace("{name}", name))
    return read_dynamics(corner, period, name, stages, readable)


def characterise(corner, period, pool, with_dynamics=True, before_dynamics=None):
    """Submit the characterisation decks to the pool; returns a function that waits for them
    and gives the in-chain stage fits, the trip points and (unless left out) each stage's
    dynamics. before_dynamics, if given, submits the caller's own decks ahead of the dynamics
    decks, so that a pool of few workers starts those first."""
    groups = GROUPS if with_dynamics else {}
    jobs = {"calibrate": pool.submit(calibrate, corner, period),
            "trip_points": pool.submit(trip_points, corner)}
    if before_dynamics:
        before_dynamics()
    jobs.update({name: pool.submit(dynamics, corner, period, name, stages) for name, stages in groups.items()})

    def collect():
        stages = jobs["calibrate"].result()
        trips, expected = jobs["trip_points"].result()
        for name in groups:
            for k, found in jobs[name].result().items():
                stages[k - 1]["dynamics"] = found
        return stages, trips, expected
    return collect


DECKS = ("calibrate", "trip_points", *GROUPS)
WEIGHT_DECKS = ("calibrate", "trip_points")


def print_stages(corner, stages, trips):
    for k, stage in enumerate(stages, 1):
        fit = stage["trim"]
        print(f"gain{k} = {fit['gain']:.4f}")
        print(f"dplus{k}_mv = {fit['dplus'] * 1e3:.3f}")
        print(f"dminus{k}_mv = {fit['dminus'] * 1e3:.3f}")
        print(f"offset{k}_mv = {fit['offset'] * 1e3:.3f}")
        print(f"misfit{k}_mv = {fit['misfit'] * 1e3:.3f}")
        if "kick_plus" in fit:
            print(f"kick{k}_plus_mv = {fit['kick_plus'] * 1e3:.3f}")
            print(f"kick{k}_minus_mv = {fit['kick_minus'] * 1e3:.3f}")
            print(f"kick{k}_left_out = {fit['kicks_left_out']}")
        print(f"plain_gain{k} = {stage['gain']:.4f}")
        print(f"plain_misfit{k}_mv = {stage['misfit'] * 1e3:.3f}")
        print(f"holdcm{k}_mv = {(stage['hold_cm'] - corner.vcm) * 1e3:.2f}")
        if "dynamics" not in stage:
            continue
        alone = stage["dynamics"]
        print(f"alone_gain{k} = {alone['gain']:.4f}")
        print(f"alone_dplus{k}_mv = {alone['dplus'] * 1e3:.3f}")
        print(f"alone_dminus{k}_mv = {alone['dminus'] * 1e3:.3f}")
        print(f"alone_misfit{k}_mv = {alone['misfit'] * 1e3:.3f}")
        print(f"h3_{k}_per_v2 = {alone['h3']:.4f}")
        print(f"eps{k}_pct = {alone['eps_pct']:.4f}")
        print(f"settle{k}_pct = {alone['settle_pct']:.4f}")
        if "headroom_mv" in alone:
            print(f"headroom{k}_mv = {alone['headroom_mv']:.1f}")
    for name in trips:
        print(f"trip_{name}_mv = {trips[name] * 1e3:.2f}")


def main():
    import argparse
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=float, default=80e6)
    parser.add_argument("--seed", type=int, help="mismatch on this fixed seed (outside the sign-off only)")
    parser.add_argument("--refit", metavar="FOLDER",
                        help="fit the calibration record in FOLDER/calibration.txt again and print its stage "
                             "figures; no deck runs")
    args = parser.parse_args()
    if args.refit:
        os.environ.setdefault("SIGNOFF_DIR", args.refit)
        corner = Corner()
        time, trace = read_table(Path(args.refit) / "calibration.txt", NODES)
        stages = fit_record(corner, 1 / args.rate, time, trace)
        print_stages(corner, stages, {})
        return
    corner = Corner(args.seed)
    with ThreadPoolExecutor(max_workers=len(DECKS)) as pool:
        stages, trips, _ = characterise(corner, 1 / args.rate, pool)()
    print_stages(corner, stages, trips)
    print_statistics(corner, DECKS)


if __name__ == "__main__":
    main()
