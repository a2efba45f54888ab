#!/usr/bin/env python3
"""Whole transistor ADC: characterise the stages and comparators at the run's corner (the
characterisation decks), set the weights from them (a foreground trim; the LMS engine on the
model replaces it), then convert a near-Nyquist sine through the transistor ADC with the
correction logic in Icarus under d_cosim."""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from characterise import (BITS, DECKS, WARM, WEIGHT_DECKS, Corner, adc_instance, characterise, clock_source,  # noqa: E402
                          ngspice, print_stages, print_statistics, run_deck, sample, values)
from measure import spectrum, weights  # noqa: E402
from measure.chain import read_table, rtl_words  # noqa: E402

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


PROCESSES = 3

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
    parser.add_argument("--characterise-only", action="store_true",
                        help="the characterisation decks only: stage and comparator figures, no conversion")
    parser.add_argument("--weights-decks-only", action="store_true",
                        help="of the characterisation, only the decks that the weights need (the calibration "
                             "record and the trip points), without the stage-dynamics decks")
    args = parser.parse_args()
    corner = Corner(args.seed)
    period = 1 / args.rate
    parts_to_run = () if args.characterise_only else PARTS
    decks = WEIGHT_DECKS if args.weights_decks_only else DECKS
    # at most PROCESSES ngspice runs at once: each takes about 1 GB, and the sign-off runs five
    # whole-ADC benches together with its block decks on a 24 GB machine (20 runs of these
    # benches left about 1 GB free); the calibration, the trip points and the conversion's first
    # part start first, its second part as the trip points finish, the dynamics decks after
    part_jobs = []
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        def submit_parts():
            part_jobs.extend(pool.submit(convert_part, corner, period, name, first, count)
                             for name, first, count in parts_to_run)
        collect = characterise(corner, period, pool, with_dynamics=not args.weights_decks_only,
                               before_dynamics=submit_parts)
        stages, trips, expected = collect()
        parts = [job.result() for job in part_jobs]
    print_stages(corner, stages, trips)
    flash = [trips[f"f{i}"] for i in range(1, 8)]
    flash_step = (flash[-1] - flash[0]) / 6
    flash_centre = sum(flash) / len(flash)
    table = weights.weights([stage["trim"] for stage in stages], flash_step, flash_centre, corner.lsb)
    for name, value in table.items():
        print(f"coef_{name} = {value:.4f}")
    decks = (*decks, *(name for name, _, _ in parts_to_run))
    if args.characterise_only:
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
