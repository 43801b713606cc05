from .placement import placement

# unit sources of each steering source of the DAC, unary first
SOURCES = {**{f"U{index}": 8 for index in range(1, 8)}, "B2": 4, "B1": 2, "B0": 1}
UNITS = sum(SOURCES.values())
REFERENCE = "REF"
REFERENCE_UNITS = 16   # at IREF 2.0 uA, as chosen by dac_sizing
COLUMNS = 4           # of the unit array, so that the whole DAC is about as tall as it is wide
UNIT_WIDTH = 1.0      # pfet_01v8_lvt unit source, as chosen by dac_sizing
UNIT_LENGTH = 16.0
CODES = 64


def sources_on(code):
    """The steering sources that the decoder turns to OUT for a code: the three MSBs in thermometer
    form over U1 to U7, and the three LSBs on B2, B1 and B0."""
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise ValueError(f"no DAC code {code!r}")
    unary = [f"U{index}" for index in range(1, (code >> 3) + 1)]
    return unary + [f"B{bit}" for bit in (2, 1, 0) if code >> bit & 1]


def assignment():
    """Positions of the DAC's 63 unit sources and the 16 units of its reference in a 20 x 4 array,
    rows from the bottom up, one position left as a dummy at a row's end. Each source of eight has two
    units in every column, and every source is balanced about the centre in its first and second
    moments along both axes, so linear and quadratic gradients cancel."""
    return placement({**SOURCES, REFERENCE: REFERENCE_UNITS}, COLUMNS)
