"""sinc3 decimator of tonebit_dig."""

from .words import FULL_SCALE, Word

RESET_CYCLES = 48
DECIMATOR_DELAY = 8
DECIMATION = 64
FIRST_SETTLED_WORD = 3
WIDTH = 20

RUN_FIRST = RESET_CYCLES + DECIMATOR_DELAY - 1
FIRST_SETTLED_CYCLE = RESET_CYCLES + DECIMATOR_DELAY + FIRST_SETTLED_WORD * DECIMATION


def wrap(value):
    """value in WIDTH-bit two's complement, as the RTL's registers hold it."""
    half = 1 << (WIDTH - 1)
    return ((value + half) & ((1 << WIDTH) - 1)) - half


def decimate(bits, wake=1):
    """Every word of tonebit_dig for the bits it samples at edges 1, 2, ... after pd fell.

    bits holds 1 or 0 (or +1 and -1) per edge. Words are numbered by the edge that makes
    them, as the co-simulation records them: unsettled at 120 and 184, settled from 248.
    """
    wake_count = 0
    integrator1 = integrator2 = integrator3 = 0
    delayed3 = delayed_comb1 = delayed_comb2 = 0
    phase = word_count = 0
    word_ready = False
    found = []

    for cycle, bit in enumerate(bits, 1):
        if bit not in (0, 1, -1):
            raise ValueError(f"bit {bit!r} at edge {cycle} is neither 1 nor 0 (or -1)")

        # Evaluate the combinational logic on the values before the edge
        run = wake_count >= RUN_FIRST
        sample = 1 if bit == 1 else -1
        next1 = wrap(integrator1 + sample)
        next2 = wrap(integrator2 + next1)
        next3 = wrap(integrator3 + next2)
        comb1 = wrap(integrator3 - delayed3)
        comb2 = wrap(comb1 - delayed_comb1)
        comb3 = wrap(comb2 - delayed_comb2)
        settled = word_count >= FIRST_SETTLED_WORD - 1

        # Record the word made at this edge
        if word_ready:
            found.append(Word(wake, cycle, comb3, settled))

        # Clock the registers
        if not run:
            integrator1 = integrator2 = integrator3 = 0
            delayed3 = delayed_comb1 = delayed_comb2 = 0
            phase = word_count = 0
            word_ready = False
        else:
            if word_ready:
                delayed3, delayed_comb1, delayed_comb2 = integrator3, comb1, comb2
                if not settled:
                    word_count += 1
            integrator1, integrator2, integrator3 = next1, next2, next3
            word_ready = phase == DECIMATION - 1
            phase = (phase + 1) % DECIMATION
        wake_count = min(wake_count + 1, 63)

    return found


def first_settled_word(bits):
    """The first settled word as a fraction of full scale."""
    for word in decimate(bits):
        if word.valid:
            return word.value / FULL_SCALE
    raise ValueError(f"{len(bits)} bits end before the first settled word at edge {FIRST_SETTLED_CYCLE}")
