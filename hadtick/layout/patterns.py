"""Placement orders for matched pairs of unit arrays."""


def turn(place, side):
    """A grid place (row, column) turned a quarter clockwise about the centre of a side x side grid."""
    row, column = place
    return column, side - 1 - row


def pinwheel(count, side):
    """A side x side grid of "A", "B" and None (a dummy) holding count units of each capacitor.

    Each capacitor is point-symmetric about the grid's centre, and a quarter turn maps every A
    onto a B and every B onto an A, so the two can be wired alike. The places come in sets of
    four that a quarter turn cycles through, two of each capacitor. The sets nearest the centre
    are used first, and in each set the pair that goes to A is picked to keep the second moments
    of A and B (x² - y² and xy) equal, largest sets first.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
        raise ValueError(f"a pinwheel needs an even number of units per capacitor, at least 2, not {count!r}")
    if isinstance(side, bool) or not isinstance(side, int) or side < 2 or side % 2:
        raise ValueError(f"a pinwheel grid needs an even side, at least 2, not {side!r}")
    if 2 * count > side * side:
        raise ValueError(f"{count} units of each capacitor don't fit in a {side} x {side} grid")

    half = side // 2
    middle = (side - 1) / 2

    def moment(place):
        row, column = place
        return complex(column - middle, middle - row) ** 2

    # one place of every set lies in the top-left quarter
    quarter = [(row, column) for row in range(half) for column in range(half)]
    used = sorted(quarter, key=lambda place: (abs(moment(place)), place))[:count // 2]

    grid = [[None] * side for _ in range(side)]
    balance = 0
    for place in sorted(used, key=lambda place: (-abs(moment(place)), place)):
        sign = 1 if abs(balance + moment(place)) <= abs(balance - moment(place)) else -1
        balance += sign * moment(place)
        first, second = ("A", "B") if sign > 0 else ("B", "A")
        for step in range(4):
            row, column = place
            grid[row][column] = first if step % 2 == 0 else second
            place = turn(place, side)
    return grid


def common_centroid(count):
    """A row of count "A" and count "B" units whose two centroids coincide, as ABBA blocks.

    A row of two groups can only share its centroid when count is even, because each group's
    places must add up to count * (2 * count - 1) / 2.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
        raise ValueError(f"a common-centroid row needs an even number of units per group, at least 2, "
                         f"not {count!r}")
    return ["A", "B", "B", "A"] * (count // 2)


def mirror_row(counts):
    """One row of named groups, each mirror-symmetric about the row's centre.

    counts maps each group to its unit count, in the order that breaks ties: an earlier group
    goes nearer the row's ends. Each half of the row is filled slot by slot, outside in, with the
    group furthest behind its share so far, so a group's units spread over the half. A group with
    an odd count puts its odd unit in the middle, and only one group can.
    """
    if not isinstance(counts, dict) or not counts:
        raise ValueError(f"a mirror row needs at least one group and its count, not {counts!r}")
    for name, count in counts.items():
        if not isinstance(name, str) or not name:
            raise ValueError(f"group names must be non-empty strings, not {name!r}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"group {name} needs a whole count of at least 1, not {count!r}")
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"groups {', '.join(odd)} have odd counts, and only one can take the middle of the row")

    half = {name: count // 2 for name, count in counts.items()}
    size = sum(half.values())
    order = list(counts)
    placed = dict.fromkeys(order, 0)
    row = []
    for slot in range(size):
        def behind(name):
            return (slot + 1) * half[name] / size - placed[name]

        waiting = [name for name in order if placed[name] < half[name]]
        name = max(waiting, key=lambda name: (round(behind(name), 9), half[name], -order.index(name)))
        placed[name] += 1
        row.append(name)
    return row + odd + row[::-1]


def row_lengths(total, rows):
    if rows % 2 == 0 and total % 2:
        raise ValueError(f"{total} units can't sit point-symmetric in {rows} rows")
    side = total // rows
    lengths = [side] * rows
    if rows % 2:
        lengths[rows // 2] = total - side * (rows - 1)
    else:
        spare = (total - side * rows) // 2
        for index in range(spare):
            lengths[index] += 1
            lengths[rows - 1 - index] += 1
    return lengths


def arrangement(counts, rows):
    """Rows of group keys, point-symmetric about the array's centre, a common-centroid array of
    any number of groups.

    Every unit at (row, i) has a twin of its own group at (rows-1-row, len-1-i), and an
    odd group takes the single centre place. Pairs are dealt to the groups by largest
    deficit, so each group is spread over the array instead of clumped.
    """
    total = sum(counts.values())
    odd = [key for key, count in counts.items() if count % 2]
    lengths = row_lengths(total, rows)
    has_centre = rows % 2 == 1 and lengths[rows // 2] % 2 == 1
    if len(odd) > 1 or (len(odd) == 1) != has_centre:
        raise ValueError(f"counts {dict(counts)} can't be laid point-symmetric in {rows} rows: "
                         "at most one group may be odd, and only when the centre place exists")

    grid = [[None] * length for length in lengths]
    if has_centre:
        grid[rows // 2][lengths[rows // 2] // 2] = odd[0]
    slots = [(row, index) for row in range(rows) for index in range(lengths[row])
             if (row, index) < (rows - 1 - row, lengths[row] - 1 - index)]
    pairs = {key: count // 2 for key, count in counts.items()}
    dealt = dict.fromkeys(counts, 0)
    total_pairs = sum(pairs.values())
    for step, (row, index) in enumerate(slots):
        key = max(pairs, key=lambda group: (pairs[group] * (step + 1) / total_pairs - dealt[group])
                  if dealt[group] < pairs[group] else float("-inf"))
        dealt[key] += 1
        grid[row][index] = key
        grid[rows - 1 - row][lengths[row] - 1 - index] = key
    return grid
