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
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import spectrum, weights  # noqa: E402

R = 0.975
SCALES = [R ** k for k in range(7)]
LEAF_CELLS = ["comparator", "stage_encoder", "flash3", "bootstrap_switch", "stage1_residue",
              "residue_stage", "ladder", "bias_gen", "clock_gen"]
PARENTS = ["stage1", "stage", "adc"]


class Corner:
    def __init__(self):
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "adc_run" / self.name))
        self.folder.mkdir(parents=True, exist_ok=True)
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if header and netlist:
            self.header = Path(header).read_text()
            self.netlist = f".include {netlist}\n"
        elif header or netlist:
            raise SystemExit("adc_bench: SIGNOFF_HEADER and SIGNOFF_NETLIST come together")
        else:
            # outside the sign-off (make demo): typical models and the cells as written
            pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
            self.header = (f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                           f".temp 27\n.param vdd={self.vdd}\n")
            self.netlist = "".join(f".include {ROOT}/cells/{cell}.spice\n" for cell in LEAF_CELLS)
        self.parents = "".join(f".include {ROOT}/cells/{cell}.spice\n" for cell in PARENTS)
        self.vcm = 0.55 * self.vdd
        self.full = 0.1755 * self.vdd  # differential peak of full scale
        self.lsb = 2 * self.full / 128


def ngspice(corner, name, body):
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner.name}\n{corner.header}{corner.netlist}{corner.parents}{body}\n.end\n")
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


def clock_source(corner, period, name="vclk", node="clk"):
    edge = 100e-12
    high = period / 2 - edge
    return (f"{name} {node}_src 0 PULSE(0 {{vdd}} 0 {edge} {edge} {high} {period})\n"
            f"r{name} {node}_src {node} 50\n")


# ---- stage characterisation: gain, DAC steps, offset and hold common mode of every stage ----

CONDITIONS = [("minus", -1, 0), ("plus", 1, 0), ("zero", 0, 0), ("up", 0, 1), ("down", 0, -1)]
WARM = 10
PER = 3


def characterise(corner, period):
    """Each stage alone from a stiff bench input, its code forced through its own encoder, loaded
    by a copy of the next stage; five conditions of PER cycles each after WARM cycles.
    Odd stages sample in p1 (clk high, ending 1 ns after clk falls) and hold in p2 (ending 1 ns
    after clk rises); inputs and codes change in the middle of the stage's sampling phase."""
    lines = [clock_source(corner, period),
             "vdda vdda 0 {vdd}",
             "xclk clk p1 p2 p1r p2r s1 so se vdda 0 clock_gen",
             "xlad vdda 0 vcm r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n r6p r6n r7p r7n fp1 fp2 fp3 fn1 fn2 fn3 ladder",
             "xbias vdda 0 vcm vg vbp vbn vb bias_gen"]
    t0 = WARM * period
    measures = []
    pwl = lambda points: " ".join(f"{t:.5e} {v:.6g}" for t, v in points)
    for k in range(1, 8):
        odd = k % 2 == 1
        ps, ph, pr = ("p1", "p2", "p1r") if odd else ("p2", "p1", "p2r")
        amplitude = 0.1755 * corner.vdd * SCALES[k - 1] / 8
        shift = period / 4 if odd else 3 * period / 4
        vp, cp, cm = [], [], []
        for index, (_, sign, code) in enumerate(CONDITIONS):
            levels = ((vp, sign * amplitude / 2), (cp, corner.vdd * (code == 1)), (cm, corner.vdd * (code == -1)))
            for points, value in levels:
                if not points:
                    points.append((0.0, value))
                else:
                    change = t0 + index * PER * period + shift
                    points += [(change, points[-1][1]), (change + 100e-12, value)]
        lines += [f"vip{k} ip{k}s 0 PWL({pwl([(t, corner.vcm + v) for t, v in vp])})",
                  f"vin{k} in{k}s 0 PWL({pwl([(t, corner.vcm - v) for t, v in vp])})",
                  f"rip{k} ip{k}s ip{k} 500", f"rin{k} in{k}s in{k} 500",
                  f"cip{k} ip{k} 0 100f", f"cin{k} in{k} 0 100f",
                  f"vcp{k} cp{k} 0 PWL({pwl(cp)})", f"vcm{k} cm{k} 0 PWL({pwl(cm)})",
                  f"xenc{k} cp{k} cm{k} cp{k} cm{k} {ph} dp{k} dm{k} dap{k} dan{k} vdda 0 stage_encoder",
                  f"cdp{k} dp{k} 0 10f", f"cdm{k} dm{k} 0 10f"]
        residue = "stage1_residue" if k == 1 else f"residue_stage scale={SCALES[k - 1]:.6f}"
        lines.append(f"xres{k} ip{k} in{k} op{k} on{k} dap{k} dan{k} {ps} {ph} {pr} vg vbp vbn vb vdda 0 {residue}")
        # load: a copy of the next stage, its own residue on a stage-input-like load
        nxt = min(k + 1, 7)
        lines += [f"xload{k} op{k} on{k} lp{k} ln{k} {ph} {ps} {'p2r' if odd else 'p1r'} {'se' if odd else 'so'} "
                  f"r{nxt}p r{nxt}n ldp{k} ldm{k} vg vbp vbn vb vdda 0 stage scale={SCALES[nxt - 1]:.6f}",
                  f"clp{k} lp{k} 0 400f", f"cln{k} ln{k} 0 400f", f"cldp{k} ldp{k} 0 10f", f"cldm{k} ldm{k} 0 10f"]
        for index, (label, _, _) in enumerate(CONDITIONS):
            # 0.35 ns before the end of the block's last hold phase
            end = t0 + (index + 1) * PER * period + (1e-9 if odd else 1e-9 - period / 2)
            for side in "pn":
                measures.append(f"meas tran s{k}{side}_{label} find v(o{side}{k}) at={end - 0.35e-9:.5e}")
    stop = t0 + (len(CONDITIONS) * PER + 1) * period
    lines += [".option method=gear", f".tran 20p {stop:.5e}",
              ".control", "set num_threads=1", "run", *measures, ".endc"]
    text = ngspice(corner, "characterise", "\n".join(lines))
    names = [f"s{k}{side}_{label}" for k in range(1, 8) for label, _, _ in CONDITIONS for side in "pn"]
    found = values(text, names)
    stages = []
    for k in range(1, 8):
        amplitude = 0.1755 * corner.vdd * SCALES[k - 1] / 8
        diff = lambda label: found[f"s{k}p_{label}"] - found[f"s{k}n_{label}"]
        stage = weights.stage_parameters(diff("minus"), diff("plus"), diff("zero"), diff("up"), diff("down"), amplitude)
        stage["hold_cm"] = (found[f"s{k}p_zero"] + found[f"s{k}n_zero"]) / 2
        stages.append(stage)
    return stages


# ---- comparator trip points: all 21 together, a staircase of strobes ----

def trip_points(corner, steps=160, window=0.05):
    period = 3e-9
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
                      f"r{name}p {name}ps {name}i 1.5k", f"r{name}n {name}ns {name}j 1.5k",
                      f"x{name} {name}i {name}j {taps[0]} {taps[1]} stb {name}op {name}on {name}q {name}qb vdda 0 comparator",
                      f"c{name}q {name}q 0 10f", f"c{name}qb {name}qb 0 10f"]
    range8 = 0.1755 * corner.vdd * R ** 7
    flash_inputs = []
    for i in range(1, 8):
        name = f"f{i}"
        expected[name] = (i - 4) * range8 / 4
    lo, hi = -range8, range8
    lines += [f"vfp ffps 0 PWL(0 {corner.vcm + lo / 2:.6f} {stop:.4e} {corner.vcm + hi / 2:.6f})",
              f"vfn ffns 0 PWL(0 {corner.vcm - lo / 2:.6f} {stop:.4e} {corner.vcm - hi / 2:.6f})",
              "rfp ffps ffi 1.5k", "rfn ffns ffj 1.5k",
              "xfl ffi ffj vcm fp1 fp2 fp3 fn1 fn2 fn3 stb f1 f2 f3 f4 f5 f6 f7 vdda 0 flash3"]
    lines += [f".tran 20p {stop:.4e}", ".control", "set num_threads=1", "run"]
    # each trip point: the input at the first strobe whose latched decision is positive
    for name in expected:
        node = f"{name}q" if name.startswith("t") else name
        lines.append(f"meas tran x_{name} when v({node})={{vdd/2}} rise=1")
    lines.append(".endc")
    text = ngspice(corner, "trip_points", "\n".join(lines))
    found = values(text, [f"x_{name}" for name in expected])
    trips = {}
    for name, centre in expected.items():
        if name.startswith("t"):
            lo, hi = centre - window, centre + window
        else:
            lo, hi = -range8, range8
        # the decision that flipped was taken at the strobe before the latch moved
        strobe = math.floor((found[f"x_{name}"] - start) / period) * period + start
        trips[name] = lo + (hi - lo) * strobe / stop
    return trips, expected


# ---- the whole converter ----

SAMPLES = 64
CYCLES = 31
LATENCY = 6


def convert(corner, period, table, warm=8):
    (corner.folder / "coeffs.hex").unlink(missing_ok=True)
    weights.write_hex(table, corner.folder / "coeffs.hex")
    subprocess.run(["iverilog", "-g2012", "-o", str(corner.folder / "adc_cosim.vvp"),
                    str(ROOT / "tb/adc_cosim.sv"), str(ROOT / "rtl/adc_correct.sv")], check=True)
    amplitude = 10 ** (-1 / 20) * corner.full  # differential peak, -1 dBFS
    f_in = CYCLES / SAMPLES / period
    # phase offset: no sample sits on a zero crossing or a threshold of the flash's middle
    phase = 360.0 * 0.37 / SAMPLES
    total = warm + SAMPLES + LATENCY + 2
    stop = total * period
    bits = [f"dp{k}" for k in range(7, 0, -1)] + [f"dm{k}" for k in range(7, 0, -1)] + [f"f{i}" for i in range(7, 0, -1)]
    lines = [clock_source(corner, period),
             "vdda vdda_src 0 {vdd}", "rdda vdda_src vdda 0.1",
             f"vsp sp 0 SIN({corner.vcm:.5f} {amplitude / 2:.6f} {f_in:.6e} 0 0 {phase:.4f})",
             f"vsn sn 0 SIN({corner.vcm:.5f} {-amplitude / 2:.6f} {f_in:.6e} 0 0 {phase:.4f})",
             "rsp sp vinp 500", "rsn sn vinn 500", "cpp vinp 0 100f", "cpn vinn 0 100f",
             "xadc vinp vinn clk vdda 0 vcm " + " ".join(f"dp{k}" for k in range(1, 8)) + " "
             + " ".join(f"dm{k}" for k in range(1, 8)) + " " + " ".join(f"f{i}" for i in range(1, 8)) + " adc",
             *[f"cl{b} {b} 0 10f" for b in bits],
             f"vrst rst 0 PWL(0 0 {2 * period:.4e} 0 {2 * period + 1e-10:.4e} {{vdd}})",
             "abridge [clk rst " + " ".join(bits) + "] [dclk drst " + " ".join(f"d_{b}" for b in bits) + "] tobits",
             ".model tobits adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
             "alogic [dclk drst " + " ".join(f"d_{b}" for b in bits) + "] [" + " ".join(f"q{i}" for i in range(6, -1, -1)) + "] logic",
             '.model logic d_cosim simulation="ivlng" sim_args=["./adc_cosim.vvp"]',
             "adout [" + " ".join(f"q{i}" for i in range(6, -1, -1)) + "] [" + " ".join(f"o{i}" for i in range(6, -1, -1)) + "] toanalog",
             ".model toanalog dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)",
             *[f"ro{i} o{i} 0 1meg" for i in range(7)],
             f".save i(vdda) v(clk) " + " ".join(f"v(o{i})" for i in range(7)),
             ".option method=gear",
             f".tran 20p {stop:.5e}",
             ".control", "set num_threads=1", "run"]
    first = warm
    last = warm + SAMPLES + LATENCY
    lines.append(f"meas tran ivdd avg i(vdda) from={first * period:.5e} to={last * period:.5e}")
    for n in range(warm, total):
        when = n * period + 0.75 * period  # mid of the low clock, DOUT settled since the rising edge
        for i in range(7):
            lines.append(f"meas tran w{n}_{i} find v(o{i}) at={when:.5e}")
    lines.append(".endc")
    text = ngspice(corner, "convert", "\n".join(lines))
    names = [f"w{n}_{i}" for n in range(warm, total) for i in range(7)]
    found = values(text, names + ["ivdd"])
    words = [sum((found[f"w{n}_{i}"] > 0.5) << i for i in range(7)) for n in range(warm, total)]
    power_mw = -found["ivdd"] * corner.vdd * 1e3
    # the sample taken in cycle n leaves after the rising edge LATENCY cycles later
    times = [(n - LATENCY) * period + period / 2 + 1.2e-9 for n in range(warm, total)]
    ideal = [int(min(127, max(0, round(amplitude / corner.lsb * math.sin(2 * math.pi * f_in * t + math.radians(phase))) + 64)))
             for t in times]
    return words, ideal, power_mw


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=float, default=80e6)
    parser.add_argument("--words", help="write the words beside the ideal ones to this file")
    args = parser.parse_args()
    corner = Corner()
    period = 1 / args.rate
    stages = characterise(corner, period)
    for k, stage in enumerate(stages, 1):
        print(f"gain{k} = {stage['gain']:.4f}")
        print(f"dplus{k}_mv = {stage['dplus'] * 1e3:.3f}")
        print(f"dminus{k}_mv = {stage['dminus'] * 1e3:.3f}")
        print(f"holdcm{k}_mv = {(stage['hold_cm'] - corner.vcm) * 1e3:.2f}")
    trips, expected = trip_points(corner)
    for name in trips:
        print(f"trip_{name}_mv = {trips[name] * 1e3:.2f}")
    flash = [trips[f"f{i}"] for i in range(1, 8)]
    flash_step = (flash[-1] - flash[0]) / 6
    flash_centre = float(np.mean(flash))
    table = weights.weights(stages, flash_step, flash_centre, corner.lsb)
    for name, value in table.items():
        print(f"coef_{name} = {value:.4f}")
    words, ideal, power_mw = convert(corner, period, table)
    record = words[:SAMPLES]
    print(f"sndr_db = {spectrum.sndr_db(record, CYCLES):.3f}")
    print(f"power_mw = {power_mw:.4f}")
    if args.words:
        with open(args.words, "w") as handle:
            handle.write("# sample word ideal\n")
            for n, (word, want) in enumerate(zip(words, ideal)):
                handle.write(f"{n} {word} {want}\n")


if __name__ == "__main__":
    main()
