# unit sources of each steering source of the DAC, unary first
SOURCES = {**{f"U{index}": 8 for index in range(1, 8)}, "B2": 4, "B1": 2, "B0": 1}
UNITS = sum(SOURCES.values())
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
    """Positions of the DAC's 63 unit sources in an 8 x 8 array, rows from the bottom up. Each unary
    source takes four units in a row and four in the row mirrored about the middle, on the outer or the
    inner columns, so its centroid is the array's centre. The binary sources share the inner columns of
    the two middle rows, B2 and B1 about the centre as well, and one position is left as a dummy."""
    size = 8
    grid = [[None] * size for _ in range(size)]
    outer, inner = (0, 1, 6, 7), (2, 3, 4, 5)
    slots = [(row, columns) for row in range(size // 2) for columns in (outer, inner)]
    for (row, columns), name in zip(slots, [f"U{index}" for index in range(1, 8)]):
        for column in columns:
            grid[row][column] = grid[size - 1 - row][column] = name
    middle = size // 2
    for row, column, name in ((middle - 1, 2, "B2"), (middle - 1, 5, "B2"), (middle, 2, "B2"), (middle, 5, "B2"),
                              (middle - 1, 3, "B1"), (middle, 4, "B1"), (middle - 1, 4, "B0")):
        grid[row][column] = name
    return grid
