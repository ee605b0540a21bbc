# ============================================================================
# arrays.py   placement patterns as lists of unit slots
# ============================================================================

from dataclasses import dataclass
from fractions import Fraction

DUMMY = "dummy"


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Slot:
    row: int
    column: int
    device: str


@dataclass(frozen=True)
class Pattern:
    """Rows of unit slots; row 0 is the bottom row and column 0 the left end."""

    rows: tuple

    @property
    def columns(self):
        return len(self.rows[0]) if self.rows else 0

    def slots(self):
        return [Slot(r, c, name) for r, row in enumerate(self.rows) for c, name in enumerate(row)]

    def devices(self):
        names = []
        for slot in self.slots():
            if slot.device != DUMMY and slot.device not in names:
                names.append(slot.device)
        return names

    def count(self, device):
        return sum(1 for slot in self.slots() if slot.device == device)

    def dummies(self):
        return self.count(DUMMY)

    def centroid(self, device):
        """Mean (column, row) of a device's slots, in slot units."""
        places = [(s.column, s.row) for s in self.slots() if s.device == device]
        if not places:
            raise PatternError(f"device '{device}' has no slot in the pattern")
        return (Fraction(sum(p[0] for p in places), len(places)),
                Fraction(sum(p[1] for p in places), len(places)))

    def centre(self):
        return (Fraction(self.columns - 1, 2), Fraction(len(self.rows) - 1, 2))

    def text(self):
        return "\n".join(" ".join(row) for row in reversed(self.rows))


def _check_units(units):
    if not units:
        raise PatternError("a pattern needs at least one device")
    for name, count in units.items():
        if name == DUMMY:
            raise PatternError(f"'{DUMMY}' is reserved for dummy slots")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise PatternError(f"device '{name}' needs a whole number of units of at least 1, not {count!r}")


# ----------------------------------------------------------------------------
# One-dimensional patterns
# ----------------------------------------------------------------------------

def interdigitated(units, reverse=False):
    """One row with each device's units spread evenly along it (A B A B, or B A B B A B for 1:2)."""
    _check_units(units)
    keyed = []
    for order, (name, count) in enumerate(units.items()):
        for index in range(count):
            keyed.append((Fraction(2 * index + 1, 2 * count), order, name))
    row = [name for _, _, name in sorted(keyed)]
    if reverse:
        row.reverse()
    return Pattern((tuple(row),))


def _mirrored_half(units):
    half = {}
    middle = None
    for name, count in units.items():
        if count % 2:
            if middle is not None:
                raise PatternError(
                    f"a common-centroid row can hold one device with an odd unit count, "
                    f"not both '{middle}' and '{name}'")
            middle = name
        if count // 2:
            half[name] = count // 2
    left = list(interdigitated(half).rows[0]) if half else []
    return left, middle


def common_centroid(units):
    """One row, mirror-symmetric about its middle, so every device's centroid is the row's centre."""
    _check_units(units)
    left, middle = _mirrored_half(units)
    row = left + ([middle] if middle else []) + list(reversed(left))
    return Pattern((tuple(row),))


def common_centroid_2d(units, rows=2):
    """Rows that are point-symmetric about the array's centre (A B / B A for two rows)."""
    _check_units(units)
    if not isinstance(rows, int) or rows < 2:
        raise PatternError(f"a two-dimensional pattern needs at least 2 rows, not {rows!r}")
    total = sum(units.values())
    if total % rows:
        raise PatternError(f"{total} units do not fill {rows} equal rows")
    per_row = total // rows

    # fill the lower half row by row, then turn it through 180 degrees
    half_rows = rows // 2
    odd_middle = rows % 2
    middle_units = {}
    lower_units = {}
    for name, count in units.items():
        if odd_middle:
            share = count // rows
            middle_units[name] = count - 2 * half_rows * share
            lower_units[name] = half_rows * share
        else:
            if count % 2:
                raise PatternError(f"device '{name}' has an odd unit count, which {rows} rows cannot centre")
            lower_units[name] = count // 2
    lower = list(interdigitated({k: v for k, v in lower_units.items() if v}).rows[0]) if any(lower_units.values()) else []
    if len(lower) != half_rows * per_row:
        raise PatternError(f"units of {dict(units)} do not split evenly into {rows} rows of {per_row}")
    bottom = [tuple(lower[r * per_row:(r + 1) * per_row]) for r in range(half_rows)]
    # alternate the direction of the lower rows so that neighbouring rows differ
    bottom = [row if r % 2 == 0 else tuple(reversed(row)) for r, row in enumerate(bottom)]
    top = [tuple(reversed(row)) for row in reversed(bottom)]
    middle = []
    if odd_middle:
        middle_row = common_centroid({k: v for k, v in middle_units.items() if v}).rows[0]
        if len(middle_row) != per_row:
            raise PatternError(f"units of {dict(units)} do not split evenly into {rows} rows of {per_row}")
        middle = [middle_row]
    return Pattern(tuple(bottom + middle + top))


def _odd_grid(units, rows):
    """Odd rows and odd columns that hold the units, the squarest first and then the fewest slots."""
    def columns_for(count):
        columns = -(-units // count)
        return columns + 1 - columns % 2

    if rows is None:
        candidates = [count for count in range(1, units + 1, 2) if count <= columns_for(count)]
        rows = min(candidates, key=lambda count: (columns_for(count) - count, count * columns_for(count)))
    if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1 or rows % 2 == 0:
        raise PatternError(f"a binary-weighted array needs an odd row count, not {rows!r}")
    return rows, columns_for(rows)


def binary_centroid(bits, rows=None, prefix="U"):
    """An odd grid with the one-unit group at its centre and the groups of 2, 4, ... units on
    pairs of slots point-symmetric about the centre, so every group's centroid is the centre.

    Group k is named prefix + k and holds 2**k units. Slots left over are dummies, also in
    symmetric pairs. The pairs are dealt out from the centre outwards to the group that has the
    largest share of its pairs still to come, so every group spans the whole array.
    """
    if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
        raise PatternError(f"a binary-weighted array needs at least 1 bit, not {bits!r}")
    units = 2 ** bits - 1
    rows, columns = _odd_grid(units, rows)
    centre = (rows // 2, columns // 2)

    # point-symmetric pairs, nearest the centre first
    pairs = []
    for r in range(rows):
        for c in range(columns):
            mirror = (rows - 1 - r, columns - 1 - c)
            if (r, c) < mirror:
                distance = (2 * r - rows + 1) ** 2 + (2 * c - columns + 1) ** 2
                pairs.append((distance, (r, c), mirror))
    pairs.sort()

    # deal the pairs
    needs = {f"{prefix}{k}": 2 ** (k - 1) for k in range(1, bits)}
    spare = (rows * columns - units) // 2
    if spare:
        needs[DUMMY] = spare
    left = dict(needs)
    grid = [[None] * columns for _ in range(rows)]
    grid[centre[0]][centre[1]] = f"{prefix}0"
    for _, first, second in pairs:
        group = max(left, key=lambda name: (Fraction(left[name], needs[name]), needs[name]))
        left[group] -= 1
        if not left[group]:
            del left[group]
        for r, c in (first, second):
            grid[r][c] = group
    return Pattern(tuple(tuple(row) for row in grid))


# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------

def dummy_flanked(pattern, columns=1, rows=0):
    """Add dummy columns at both ends of every row, and dummy rows above and below."""
    for what, value in (("columns", columns), ("rows", rows)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise PatternError(f"dummy {what} must be a whole number of at least 0, not {value!r}")
    side = (DUMMY,) * columns
    body = [side + tuple(row) + side for row in pattern.rows]
    blank = (DUMMY,) * (pattern.columns + 2 * columns)
    return Pattern(tuple([blank] * rows + body + [blank] * rows))
