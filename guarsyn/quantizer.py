import numpy as np

from guarsyn import qtables

# FIXED POINT
FRAC_BITS = 24
ONE = 1 << FRAC_BITS
HALF = ONE >> 1
LEVEL_MIN = -2
LEVEL_MAX = 2
CLIP = ONE + HALF - (ONE >> 5)           # loop target limit, 1.5 - 1/32
POLE_SHIFT = 2                           # pole of the shaping loop at 1/4
BREAK_SHIFT = FRAC_BITS - 5              # breakpoint code in 1/32 period
BIN_SHIFT = FRAC_BITS - 5                # 32 phase bins
SPREAD_BITS = 10                         # spread probability in 1/1024

# LFSR
LFSR_BITS = 63
LFSR_MASK = (1 << LFSR_BITS) - 1
LFSR_SEED = 0x1D3A_5C7E_91B2_46F8 & LFSR_MASK


def wrap32(value):
    return ((value + (1 << 31)) & 0xFFFF_FFFF) - (1 << 31)


def lfsr_step(state):
    """Advance x^63 + x^62 + 1 by 32 bits and return (state, fresh bits)."""
    fresh = ((state >> 31) ^ (state >> 30)) & 0xFFFF_FFFF
    state = ((state << 32) | fresh) & LFSR_MASK
    return state, fresh


def lfsr_step_serial(state):
    """Reference one bit at a time, for the test of lfsr_step."""
    fresh = 0
    for _ in range(32):
        bit = ((state >> 62) ^ (state >> 61)) & 1
        state = ((state << 1) | bit) & LFSR_MASK
        fresh = (fresh << 1) | bit
    return state, fresh


def spread_code(table, theta, bin_shift=BIN_SHIFT):
    """Spread probability at phase theta, linear between the phase nodes."""
    bins = len(table)
    index = theta >> bin_shift
    offset = (theta >> (bin_shift - 8)) & 0xFF
    low = table[index]
    high = table[(index + 1) % bins]
    return low + (((high - low) * offset) >> 8)


class Quantizer:
    """Bit-true model of rtl/quantizer.sv."""

    def __init__(self, frac, breakpoint=0, seed=LFSR_SEED, spread=None):
        if not 0 <= frac < ONE:
            raise ValueError(f"frac must be a 24-bit word, got {frac!r}")
        if breakpoint not in qtables.SPREAD:
            raise ValueError(f"breakpoint code {breakpoint} is outside the table grid "
                             f"{min(qtables.SPREAD)}..{max(qtables.SPREAD)}")
        if not 0 < seed <= LFSR_MASK:
            raise ValueError("seed must be a nonzero 63-bit word")
        self.frac = frac
        self.breakpoint = breakpoint
        self.spread = spread if spread is not None else qtables.SPREAD[breakpoint]
        self.lfsr = seed
        self.theta = 0
        self.level = 0
        self.err1 = 0
        self.err2 = 0
        self.acc1 = 0

    def step(self):
        # PHASE ACCUMULATOR
        total = self.theta + self.frac
        carry = total >> FRAC_BITS
        theta = total & (ONE - 1)

        # LOOP TARGET
        target = wrap32((self.acc1 >> POLE_SHIFT) - wrap32(2 * self.err1) + self.err2)
        clipped = min(max(target, -CLIP), CLIP)

        # RANDOM ROUNDING
        self.lfsr, fresh = lfsr_step(self.lfsr)
        dither = (fresh & 0xFFFF) << (FRAC_BITS - 16)
        level = (clipped + theta - HALF + dither) >> FRAC_BITS
        level = min(max(level, LEVEL_MIN), LEVEL_MAX)

        # SPREAD ACROSS THE BREAKPOINT
        accumulated = (level << FRAC_BITS) + HALF - theta
        distance = accumulated - (self.breakpoint << BREAK_SHIFT)
        if -ONE < distance < ONE:
            chance = (fresh >> 16) & ((1 << SPREAD_BITS) - 1)
            if chance < spread_code(self.spread, theta):
                moved = level + (1 if (fresh >> 26) & 1 else -1)
                if LEVEL_MIN <= moved <= LEVEL_MAX:
                    level = moved
                    accumulated = (level << FRAC_BITS) + HALF - theta

        # STATE
        output = level - self.level + carry
        self.err2 = self.err1
        self.err1 = wrap32(accumulated - target)
        self.acc1 = accumulated
        self.level = level
        self.theta = theta
        return output, accumulated, theta

    def run(self, count):
        outputs = np.empty(count, dtype=np.int64)
        accumulated = np.empty(count, dtype=np.int64)
        phase = np.empty(count, dtype=np.int64)
        for n in range(count):
            outputs[n], accumulated[n], phase[n] = self.step()
        return outputs, accumulated / ONE, phase / ONE
