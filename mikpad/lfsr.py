"""Sensor data pattern: 4-bit Fibonacci LFSR, x^4 + x^3 + 1, seed 0001."""


def lfsr_bits(count, seed=0b0001):
    if not 0 < seed < 16:
        raise ValueError("an LFSR seed must be a non-zero 4-bit value")
    state = seed
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        feedback = ((state >> 0) ^ (state >> 1)) & 1
        state = (state >> 1) | (feedback << 3)
    return bits
