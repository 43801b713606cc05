import math


def fit(span, size, space, rules):
    """Offsets of as many cuts of a size as fit in a span at the given spacing, centred on the grid."""
    count = int(math.floor(round((span + space) / (size + space), 6)))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = math.floor(round((span - used) / 2 / rules.grid, 6)) * rules.grid
    return [rules.snap(start + index * (size + space)) for index in range(count)]


def grow(box, amount):
    x0, y0, x1, y1 = box
    return (x0 - amount, y0 - amount, x1 + amount, y1 + amount)


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
