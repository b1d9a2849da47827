#!/usr/bin/env python3
"""Stimulus of the convert bench: writes benches/convert.sp and gives convert_post.py the expected codes."""
import random
import sys
from pathlib import Path

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
RESET_NS = 12.0
LEADING_CYCLES = 2
LSB_MV = {0: 12.5, 1: 25.0}
CODES = 32
EDGE_NS = 0.1
STEP_NS = 0.2
HOLD_AFTER_EDGE_NS = 1.0
SOURCE_OHM = 50
READ_AFTER_EDGE_NS = 1.5 * PERIOD_NS

# Range toggles in order, with the pin change timed from the sampling edge of the last sample in the old
# range. Just after that edge and just before the falling edge that decides it, the pin changes while
# the old sample is still being converted. Late in the track phase before that edge, range_q has already
# loaded the old range for it, so the pin changes one whole sample ahead of the new range.
TOGGLES = (
    ("after_sampling_edge", 0.3),
    ("after_sampling_edge", 0.3),
    ("before_falling_edge", PERIOD_NS / 2 - 0.3),
    ("before_falling_edge", PERIOD_NS / 2 - 0.3),
    ("late_in_track", -1.0),
    ("late_in_track", -1.0),
)
NARROW_CHUNKS = 4
WIDE_CHUNKS = 3


def order(seed):
    """Every code once, scrambled, alternating between the lower and upper half so that each step is
    large, and starting with a full-scale step from code 0 to code 31."""
    draw = random.Random(seed)
    lower, upper = list(range(1, CODES // 2)), list(range(CODES // 2, CODES - 1))
    draw.shuffle(lower)
    draw.shuffle(upper)
    lower, upper = [0] + lower, [CODES - 1] + upper
    return [code for pair in zip(lower, upper) for code in pair]


def code_of(millivolts, range_pin):
    """Ideal code of an input; thresholds sit at (j - 16) LSB."""
    level = millivolts / LSB_MV[range_pin] + CODES // 2
    return min(CODES - 1, max(0, int(level // 1)))


def centre(code, range_pin):
    return (code - 15.5) * LSB_MV[range_pin]


def telling(code, range_pin):
    """A code whose centre would read as another code in the other range. Wide centres sit exactly on
    fine-range thresholds, so both neighbours of that threshold are ruled out."""
    millivolts = centre(code, range_pin)
    other = 1 - range_pin
    readings = {code_of(millivolts - 0.01, other), code_of(millivolts + 0.01, other)}
    return code not in readings


def split(codes, parts):
    size, extra = divmod(len(codes), parts)
    chunks, start = [], 0
    for index in range(parts):
        stop = start + size + (1 if index < extra else 0)
        chunks.append(codes[start:stop])
        start = stop
    return chunks


def rotated(chunk, range_pin):
    """The chunk turned so that its first and last codes both tell the ranges apart."""
    for shift in range(len(chunk)):
        turned = chunk[shift:] + chunk[:shift]
        if telling(turned[0], range_pin) and telling(turned[-1], range_pin):
            return turned
    raise ValueError(f"no rotation of {chunk} starts and ends with a code that tells the ranges apart")


def segments():
    """(range pin, codes) in order: fine, wide, fine, ... with a toggle between each pair. The first
    segment keeps its full-scale step from code 0 to code 31."""
    narrow = split(order(11), NARROW_CHUNKS)
    wide = split(order(23), WIDE_CHUNKS)
    result = [(0, narrow[0][:2] + rotated(narrow[0][2:], 0))]
    for index in range(1, NARROW_CHUNKS + WIDE_CHUNKS):
        range_pin = index % 2
        chunk = wide[index // 2] if range_pin else narrow[index // 2]
        result.append((range_pin, rotated(chunk, range_pin)))
    return result


def samples():
    """(edge time in ns, range, input in mV differential, expected code), one per checked sample."""
    result = []
    index = 0
    for range_pin, codes in segments():
        for code in codes:
            edge = FIRST_EDGE_NS + (LEADING_CYCLES + index) * PERIOD_NS
            result.append((edge, range_pin, centre(code, range_pin), code))
            index += 1
    return result


def toggle_times():
    """(time in ns, new pin level, phase name) of each range change."""
    result = []
    edges = [edge for edge, _, _, _ in samples()]
    first = 0
    for number, (range_pin, codes) in enumerate(segments()[:-1]):
        first += len(codes)
        name, offset = TOGGLES[number]
        result.append((edges[first - 1] + offset, 1 - range_pin, name))
    return result


def stop_ns():
    return samples()[-1][0] + READ_AFTER_EDGE_NS + 1.0


def check_times():
    """Sample k is registered at edge k + 1 with its range; both are read half a period later."""
    return [(edge + READ_AFTER_EDGE_NS, code, range_pin) for edge, range_pin, _, code in samples()]


def input_pwl():
    """Differential input: each value is applied one ns after the previous sampling edge."""
    points = [(0.0, samples()[0][2])]
    for index, (edge, _, millivolts, _) in enumerate(samples()):
        if index == 0:
            continue
        start = edge - PERIOD_NS + HOLD_AFTER_EDGE_NS
        points += [(start, points[-1][1]), (start + STEP_NS, millivolts)]
    return points


def range_pwl():
    points = [(0.0, 0)]
    for time, level, _ in toggle_times():
        points += [(time, 1 - level), (time + EDGE_NS, level)]
    return points


def pwl_text(name, points, scale, plus, minus):
    rows = " ".join(f"{time:g}n {value * scale:.6g}" for time, value in points)
    return f"{name} {plus} {minus} pwl({rows})"


def deck():
    input_points = input_pwl()
    half = [(time, value / 2) for time, value in input_points]
    negative = [(time, -value / 2) for time, value in input_points]
    stop = stop_ns()
    source = "\n".join([
        pwl_text("vdiffp", half, 1e-3, "srcp", "vcm"),
        pwl_text("vdiffn", negative, 1e-3, "srcn", "vcm"),
    ])
    range_source = " ".join(f"{time:g}n {'{vddd}' if value else 0}" for time, value in range_pwl())
    return f"""flash_adc convert bench
* generated by benches/convert_stimulus.py; edit that file, not this one

.include $ROOT/spice/flash_adc.spice

* supplies and references
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vrefp vrefp 0 1.1
vrefn vrefn 0 0.7
vbiassup biassup 0 {{vdd}}
ibias biassup ibias 20u

* input through 50 ohm
vcm vcm 0 0.9
{source}
rsrcp srcp vinp {SOURCE_OHM}
rsrcn srcn vinn {SOURCE_OHM}

* clock, reset and range through 50 ohm
vclk clk_src 0 pulse(0 {{vddd}} {FIRST_EDGE_NS:g}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)
vrst rst_src 0 pwl(0 0 {RESET_NS:g}n 0 {RESET_NS + EDGE_NS:g}n {{vddd}})
vrange range_src 0 pwl({range_source})
rclk clk_src clk {SOURCE_OHM}
rrst rst_src rst_n {SOURCE_OHM}
rrange range_src range {SOURCE_OHM}

.csparam supply_a={{vdd}}
.csparam supply_d={{vddd}}

xadc vinp vinn vrefp vrefn ibias clk range rst_n code4 code3 code2 code1 code0 code_range vdda 0 vddd 0 flash_adc

.control
set num_threads=1

* The d_cosim instances make ngspice cut trtol from 7 to 1 for the whole circuit. A 161 ns piece at tt
* took 188 CPU-s that way and 100 s at the default of 7, with the same codes and power within 0.01 %.
set xtrtol=7

* With the extracted array KLU takes 592 CPU-s at tt against 978 s for the default solver, with the
* same codes and power.
option klu
save code4 code3 code2 code1 code0 code_range i(vdda) i(vddd) i(vrefp) i(vrefn) i(vbiassup)
tran 0.1n {stop:g}n 0 1n
meas tran idda avg i(vdda) from=20n to={stop:g}n
meas tran iddd avg i(vddd) from=20n to={stop:g}n
meas tran irefp avg i(vrefp) from=20n to={stop:g}n
meas tran irefn avg i(vrefn) from=20n to={stop:g}n
meas tran ibiassup avg i(vbiassup) from=20n to={stop:g}n
let power = -(idda * supply_a + iddd * supply_d + irefp * 1.1 + irefn * 0.7 + ibiassup * supply_a) * 1000
echo power_mw = $&power

* power by supply
let power_vdda = -idda * supply_a * 1000
let power_vddd = -iddd * supply_d * 1000
let power_ladder = -(irefp * 1.1 + irefn * 0.7) * 1000
let power_bias = -ibiassup * supply_a * 1000
echo power_vdda_mw = $&power_vdda
echo power_vddd_mw = $&power_vddd
echo power_ladder_mw = $&power_ladder
echo power_bias_mw = $&power_bias
wrdata codes.txt code4 code3 code2 code1 code0 code_range
.endc
.end
"""


def main():
    Path(__file__).with_name("convert.sp").write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
