"""The whole-ADC bench's split record: each part's sine stands where the whole record's does."""
import importlib.util
import math

import pytest
from pathlib import Path

spec = importlib.util.spec_from_file_location("adc_bench", Path(__file__).resolve().parents[1] / "benches" / "adc_bench.py")
adc_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc_bench)

PERIOD = 12.5e-9
F_IN = adc_bench.CYCLES / adc_bench.SAMPLES / PERIOD


def value(phase_deg, time):
    return math.sin(2 * math.pi * F_IN * time + math.radians(phase_deg))


def test_second_part_samples_the_whole_record_s_values():
    whole = adc_bench.part_phase(0, adc_bench.WARM, F_IN, PERIOD)
    first = adc_bench.SAMPLES // 2
    part = adc_bench.part_phase(first, adc_bench.WARM, F_IN, PERIOD)
    for m in range(first, adc_bench.SAMPLES):
        local = (m - first + adc_bench.WARM) * PERIOD + 0.3 * PERIOD
        assert value(part, local) == pytest.approx(value(whole, (m + adc_bench.WARM) * PERIOD + 0.3 * PERIOD), abs=1e-9)


def test_a_shift_of_one_cycle_either_way_is_caught():
    first = adc_bench.SAMPLES // 2
    whole = adc_bench.part_phase(0, adc_bench.WARM, F_IN, PERIOD)
    for wrong in (first - 1, first + 1):
        part = adc_bench.part_phase(wrong, adc_bench.WARM, F_IN, PERIOD)
        local = adc_bench.WARM * PERIOD
        assert abs(value(part, local) - value(whole, (first + adc_bench.WARM) * PERIOD)) > 0.1


def test_parts_cover_the_record_once():
    covered = []
    for _, first, count in adc_bench.PARTS:
        covered += range(first, first + count)
    assert covered == list(range(adc_bench.SAMPLES))
