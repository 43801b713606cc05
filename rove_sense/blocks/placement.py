import math

from ..kernel.errors import DesignError

BUS_WEIGHT = 0.02      # cost of one more bus in a row, against the squared moment error
MAXIMUM_PASSES = 40
TOLERANCE = 1e-9       # least gain that counts as an improvement


def placement(counts, columns=4):
    """Rows of the unit array from the bottom up, each naming the source of every position, or None for
    an inner dummy. Sources are dealt point-symmetric pairs of positions level by level, and pairs are
    then exchanged while that brings the first and second moments of every source along both axes
    closer to the array's, with fewer buses per row as the lesser aim. Only the odd unit of a source
    and the inner dummies leave the pairs."""
    check_counts(counts, columns)
    total = sum(counts.values())
    rows = math.ceil(total / columns)
    names = list(counts)
    sizes = [counts[name] for name in names]
    if rows * columns > total:
        names.append(None)
        sizes.append(rows * columns - total)
    array = Array(rows, columns, names, sizes, spare=len(names) - 1 if names[-1] is None else None)
    array.improve()
    return [[names[array.owner[row * columns + column]] for column in range(columns)] for row in range(rows)]


def check_counts(counts, columns):
    if not isinstance(columns, int) or isinstance(columns, bool) or columns < 1:
        raise DesignError(f"placement: columns must be a whole number of at least 1, not {columns!r}")
    if not isinstance(counts, dict) or not counts:
        raise DesignError(f"placement: counts must map source names to unit counts, not {counts!r}")
    for name, units in counts.items():
        if not isinstance(name, str) or not name:
            raise DesignError(f"placement: {name!r} can't name a source")
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise DesignError(f"placement: {name} needs a whole number of units, not {units!r}")


class Array:
    """The owner of every position, numbered row by row from the bottom, with the moment sums of every
    source and the units of every source in every row. The inner dummies carry no weight."""

    def __init__(self, rows, columns, names, sizes, spare=None):
        self.rows, self.columns = rows, columns
        self.spare = spare
        self.weights = [0.0 if name is None else 1.0 for name in names]
        self.loose = [name is None or size % 2 == 1 for name, size in zip(names, sizes)]
        self.moments = self.centred_moments()
        self.row_of = [position // columns for position in range(rows * columns)]
        self.owner = self.start(sizes)

        # RUNNING SUMS
        self.sums = [[0.0] * 4 for _ in names]
        self.units = [[0] * len(names) for _ in range(rows)]
        for position, entity in enumerate(self.owner):
            for axis, value in enumerate(self.moments[position]):
                self.sums[entity][axis] += value
            self.units[position // columns][entity] += 1

    def mirror(self, position):
        return self.rows * self.columns - 1 - position

    def centred_moments(self):
        """(y^2, x^2, y, x) of every position, the squares less their mean over the array."""
        def place(index, size):
            return (2 * index - (size - 1)) / (size - 1) if size > 1 else 0.0

        places = [(place(position // self.columns, self.rows), place(position % self.columns, self.columns))
                  for position in range(self.rows * self.columns)]
        mean_y = sum(y * y for y, _ in places) / len(places)
        mean_x = sum(x * x for _, x in places) / len(places)
        return [(y * y - mean_y, x * x - mean_x, y, x) for y, x in places]

    def distance(self, position):
        y_square, x_square = self.moments[position][:2]
        return y_square + x_square, position

    def start(self, sizes):
        """Odd units on the positions nearest the centre, then pairs dealt by level to whoever is
        furthest behind its share."""
        positions = range(self.rows * self.columns)
        pairs = sorted((position for position in positions if position < self.mirror(position)), key=self.distance)
        singles = [position for position in positions if position == self.mirror(position)]
        owner = [None] * len(positions)

        # SPARE POSITIONS AT ROW ENDS
        # The array's gate line runs along a row from its first unit to its last, so a spare stands at an end.
        if self.spare is not None:
            ends = [position for position in pairs if self.at_end(position)]
            count = sizes[self.spare]
            for first in ends[:(count + 1) // 2]:
                pairs.remove(first)
                owner[first] = self.spare
                if count > 1:
                    owner[self.mirror(first)] = self.spare
                    count -= 2
                else:
                    singles.append(self.mirror(first))
            sizes = list(sizes)
            sizes[self.spare] = 0
        odd = [entity for entity, size in enumerate(sizes) if size % 2]
        while len(singles) < len(odd):
            first = pairs.pop(0)
            singles += [first, self.mirror(first)]
        for entity, position in zip(odd, sorted((position for position in singles if owner[position] is None), key=self.distance)):
            owner[position] = entity

        # DEAL PAIRS
        needed = [size // 2 for size in sizes]
        given = [0] * len(sizes)
        pairs = [position for position in pairs if owner[position] is None]
        pairs.sort(key=lambda position: (self.moments[position][:2], position))
        for position in pairs:
            entity = min((entity for entity in range(len(sizes)) if given[entity] < needed[entity] and needed[entity]),
                         key=lambda entity: ((given[entity] + 0.5) / needed[entity], entity))
            given[entity] += 1
            owner[position] = owner[self.mirror(position)] = entity
        return owner

    def at_end(self, position):
        return position % self.columns in (0, self.columns - 1)

    def allowed(self, first, second):
        """A spare may move only to another row end."""
        if self.spare is None:
            return True
        return all(self.at_end(to) for frm, to in ((first, second), (second, first)) if self.owner[frm] == self.spare)

    def change(self, first, second):
        """Change of cost if the owners of two positions were exchanged."""
        owner_first, owner_second = self.owner[first], self.owner[second]
        weight_first, weight_second = self.weights[owner_first], self.weights[owner_second]
        change = 0.0
        for before, after, sum_first, sum_second in zip(self.moments[first], self.moments[second],
                                                        self.sums[owner_first], self.sums[owner_second]):
            step = after - before
            change += (weight_first * (2 * sum_first + step) + weight_second * (step - 2 * sum_second)) * step
        row_first, row_second = self.row_of[first], self.row_of[second]
        if row_first != row_second:
            units_first, units_second = self.units[row_first], self.units[row_second]
            buses = ((units_first[owner_second] == 0) - (units_second[owner_second] == 1)) * weight_second
            buses += ((units_second[owner_first] == 0) - (units_first[owner_first] == 1)) * weight_first
            change += BUS_WEIGHT * buses
        return change

    def swap(self, first, second):
        owner_first, owner_second = self.owner[first], self.owner[second]
        steps = [after - before for before, after in zip(self.moments[first], self.moments[second])]
        self.sums[owner_first] = [value + step for value, step in zip(self.sums[owner_first], steps)]
        self.sums[owner_second] = [value - step for value, step in zip(self.sums[owner_second], steps)]
        units_first, units_second = self.units[self.row_of[first]], self.units[self.row_of[second]]
        units_first[owner_first] -= 1
        units_first[owner_second] += 1
        units_second[owner_second] -= 1
        units_second[owner_first] += 1
        self.owner[first], self.owner[second] = owner_second, owner_first

    def moves(self):
        """Exchanges to try, mirrored pairs of positions first, then single positions."""
        positions = range(self.rows * self.columns)
        paired = {}
        for first in positions:
            for second in range(first + 1, len(positions)):
                if first < self.mirror(first) and second != self.mirror(first):
                    move = ((first, second), (self.mirror(first), self.mirror(second)))
                    paired.setdefault(tuple(sorted(tuple(sorted(swap)) for swap in move)), move)
        return list(paired.values()) + [((first, second),) for first in positions
                                         for second in range(first + 1, len(positions))]

    def improve(self):
        moves = self.moves()
        for _ in range(MAXIMUM_PASSES):
            better = False
            for move in moves:
                first, second = move[0]
                if self.owner[first] == self.owner[second] or not self.allowed(first, second):
                    continue
                if len(move) == 1 and not (self.loose[self.owner[first]] and self.loose[self.owner[second]]):
                    continue
                change = self.change(first, second)
                if len(move) == 1:
                    if change < -TOLERANCE:
                        self.swap(first, second)
                        better = True
                    continue

                # MIRRORED PAIR
                mirror_first, mirror_second = move[1]
                if not self.allowed(mirror_first, mirror_second):
                    continue
                self.swap(first, second)
                change += self.change(mirror_first, mirror_second)
                if change < -TOLERANCE:
                    self.swap(mirror_first, mirror_second)
                    better = True
                else:
                    self.swap(first, second)
            if not better:
                return
