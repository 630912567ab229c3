"""Bench timing shared by the decks' generated sources and their measurements."""

PERIOD = 100e-9
FIRST_RISE = 50e-9
RELEASE_AFTER_RISE = 10e-9
SENSOR_AFTER_RISE = 75e-9
SENSOR_EDGE = 2e-9
SENSOR_HIGH = 1.6
LINK_BITS = 60

# the first sensor edge that a receiver released 10 ns after the first rising
# edge can see, with WAKE_CYCLES = 2
FIRST_BIT_RISE = FIRST_RISE + 2 * PERIOD
SAMPLE_AFTER_FALL = 40e-9


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def fall(cycle):
    return rise(cycle) + PERIOD / 2
