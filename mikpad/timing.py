"""Bench timing shared by the decks' generated sources and their measurements."""
from dataclasses import dataclass

from mikpad.lfsr import lfsr_bits

PERIOD = 100e-9
FIRST_RISE = 50e-9
RELEASE_AFTER_RISE = 10e-9
SENSOR_AFTER_RISE = 75e-9
SENSOR_EDGE = 2e-9
SENSOR_HIGH = 1.6
LINK_BITS = 60
LOGIC_EDGE = 0.2e-9
SAMPLE_AFTER_FALL = 40e-9


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def fall(cycle):
    return rise(cycle) + PERIOD / 2


# link
LINK_RELEASE = rise(0) + RELEASE_AFTER_RISE
LINK_FIRST_FALL = fall(3)
LINK_END = fall(2 + LINK_BITS) + SAMPLE_AFTER_FALL + 20e-9

# Power is averaged over whole cycles of steady reception, from the second
# evaluated bit to the last one.
POWER_FROM = rise(4)
POWER_TO = rise(2 + LINK_BITS)


def link_sensor_edges():
    """(time, level) of every sensor edge in the link bench, bit k evaluated at rise(3 + k)."""
    edges = []
    level = 0
    for index, bit in enumerate(lfsr_bits(LINK_BITS)):
        if bit != level:
            edges.append((rise(2 + index) + SENSOR_AFTER_RISE, bit))
            level = bit
    return edges


# wake
@dataclass(frozen=True)
class WakeCase:
    name: str
    release: float
    sleep_after: float
    edges: tuple


def alternate(first_cycle, count, first_level=1):
    """Sensor edges from rise(first_cycle) + 75 ns, one a cycle, alternating from first_level."""
    return tuple((rise(first_cycle + k) + SENSOR_AFTER_RISE, (first_level + k) % 2) for k in range(count))


# Long enough for the taps, pads and replicas to discharge with the clock stopped.
LONG_SLEEP_CYCLES = 28

_STOP = 17
_RESTART = _STOP + LONG_SLEEP_CYCLES
_HIGH_WAKE = _RESTART + 11

WAKE_CASES = (
    # asleep from reset, released 10 ns after a rising edge
    WakeCase("after_rise", rise(0) + RELEASE_AFTER_RISE, rise(7) + RELEASE_AFTER_RISE, alternate(2, 4)),
    # the shortest fast window
    WakeCase("before_rise", rise(11) - 2e-9, rise(_STOP) + RELEASE_AFTER_RISE, alternate(12, 4)),
    # released 40 ns before the first rising edge of the restarted clock, ends with the line high
    WakeCase("stopped_clock", rise(_RESTART) - 40e-9, rise(_RESTART + 7) + RELEASE_AFTER_RISE,
             alternate(_RESTART + 1, 5)),
    # slept with the line high, which stays high for a cycle after ready
    WakeCase("line_high", rise(_HIGH_WAKE) + RELEASE_AFTER_RISE, None, alternate(_HIGH_WAKE + 3, 4, 0)),
)

# the clock stops low after the falling edge that follows the stopped_clock case's sleep,
# and restarts in the low phase before the first rising edge after its release
CLOCK_STOP = fall(_STOP) + 20e-9
CLOCK_RESTART = rise(_RESTART) - 20e-9
WAKE_END = fall(_HIGH_WAKE + 7) + SAMPLE_AFTER_FALL + 20e-9

# tree merge: the run starts in power-down and releases in the high phase of the first cycle;
# cycle k is judged at rise(1 + k)
TREE_RELEASE = rise(0) + RELEASE_AFTER_RISE
TREE_CYCLES = 36
TREE_INPUT_RISE = 4.65e-9
TREE_INPUT_FALL = PERIOD / 2 + 1e-9
TREE_END = rise(1 + TREE_CYCLES) + 5e-9


def tree_patterns(cycle):
    """(UP inputs, DN inputs) of a cycle as 4-bit masks: every UP pattern with DN quiet, every
    DN pattern with UP quiet, then four cycles with one UP and one DN input each."""
    if cycle < 16:
        return cycle, 0
    if cycle < 32:
        return 0, cycle - 16
    single = cycle - 32
    return 1 << single, 1 << (3 - single)
