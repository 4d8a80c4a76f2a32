"""Clock, code and record timing shared by the bench generator and the post scripts."""

import math

PERIOD = 5e-9

# The logic's outputs are recorded before the analog run and defined from its first operating point,
# so ten quiet periods ahead of the first code are enough for the converter.
CLOCK_DELAY = 20e-9
CAL_CLOCK_DELAY = 10e-9
CAL_CLOCK_PERIOD = 80e-9
CLOCK_EDGE = 100e-12
CLOCK_HIGH = PERIOD / 2 - CLOCK_EDGE
RESET_RELEASE = 2e-9

# Code k is first registered at clk rise FIRST_RISE + k. The decoder adds one
# more cycle, and the latches open on the falling edge after that.
FIRST_RISE = 10
CODE_CHANGE = 0.3e-9
CODE_EDGE = 100e-12

SFDR_SETTLE = 10
SFDR_RECORD = 128
SFDR_BIN = 41
FULL_SCALE = 1023


def rise(m):
    """50% point of the m-th rising clk edge at the source."""
    return CLOCK_DELAY + m * PERIOD + CLOCK_EDGE / 2


def fall(m):
    """50% point of the m-th falling clk edge at the source."""
    return CLOCK_DELAY + CLOCK_EDGE + CLOCK_HIGH + m * PERIOD + CLOCK_EDGE / 2


def code_change(k):
    """Instant at which the bench puts code k on the pins, after the previous falling edge."""
    return fall(FIRST_RISE + k - 1) + CODE_CHANGE


def t0(k):
    """Falling clk edge at which the latches open on code k."""
    return fall(FIRST_RISE + k + 1)


def tone_codes(tone_bin=SFDR_BIN):
    """Full-scale tone in bin 41 (or tone_bin) of 128, with the settling periods in front."""
    middle = FULL_SCALE / 2
    count = SFDR_SETTLE + SFDR_RECORD
    return [
        int(round(middle + middle * math.sin(2 * math.pi * tone_bin * (n - SFDR_SETTLE) / SFDR_RECORD)))
        for n in range(count)
    ]


def function_codes():
    """Every binary bit alone, the binary segment full, then each unary cell added in turn."""
    binary = [0, 1, 2, 4, 8, 16, 31]
    unary = [32 * k for k in range(1, 32)]
    return binary + unary + [FULL_SCALE]


STEP_BEFORE = 2
STEP_AFTER = 8


def step_codes():
    return [0] * STEP_BEFORE + [FULL_SCALE] * STEP_AFTER
