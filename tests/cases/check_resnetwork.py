"""Resistor networks for the array check, as unit lists on a grid of common-centroid rows."""

from hadtick.check.arrays import Unit
from hadtick.check.netlist import DeclaredArray

# One letter per unit type: T's groups in capitals, R's in lower case, D a dummy. Q and q are
# units of the parallel type that a faulty layout wires elsewhere, and E a series unit of the
# parallel unit's size.
kinds = {
    "X": ("res_xhigh_po", 2.85, 30.0),
    "P": ("res_high_po", 0.69, 20.0),
    "Q": ("res_high_po", 0.69, 20.0),
    "S": ("res_high_po", 1.41, 20.0),
    "E": ("res_high_po", 0.69, 20.0),
    "D": ("res_high_po", 1.41, 20.0),
}
pins = ["RP", "RN", "TP", "TN", "VSS"]
ports = {"T": ("TP", "TN"), "R": ("RP", "RN")}

# Each group point-symmetric about the centre of the middle row: T holds X 2, P 4, S 4 and
# R holds x 2, p 6, s 6
clean = ["DXPSxpspsD", "DPSpsspSPD", "DspspxSPXD"]

# A string is a series of segments from its P port to its N port, a segment a list of
# branches, and a branch the letters whose units it puts in series in row order
network = {"T": [["X", "P"], ["S"]], "R": [["x", "p"], ["s"]]}

column_pitch = 4.0
row_pitch = 36.0


def kind(letter):
    return kinds[letter.upper()]


def placed(rows):
    """(letter, centre) of every unit, in row order."""
    found = []
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            if letter != ".":
                found.append((letter, (column * column_pitch, (len(rows) - 1 - row) * row_pitch)))
    return found


def wiring(network, counts):
    """(letter, first net, second net) for every active unit, branch by branch, each letter's
    units in row order."""
    found = []
    for string, segments in network.items():
        first_port, last_port = ports[string]
        for number, branches in enumerate(segments):
            start = first_port if number == 0 else f"{string}{number}"
            stop = last_port if number + 1 == len(segments) else f"{string}{number + 1}"
            for place, letters in enumerate(branches):
                series = [letter for letter in letters for _ in range(counts.get(letter, 0))]
                for index, letter in enumerate(series):
                    first = start if index == 0 else f"{string}.{number}.{place}.{index}"
                    second = stop if index + 1 == len(series) else f"{string}.{number}.{place}.{index + 1}"
                    found.append((letter, first, second))
    return found


def counts_of(rows):
    found = {}
    for letter, _ in placed(rows):
        found[letter] = found.get(letter, 0) + 1
    return found


def layout_units(rows=clean, wired=network):
    """Units as the GDS reader gives them: nets as ids of their own, dummies shorted on VSS."""
    centres = {}
    for letter, centre in placed(rows):
        centres.setdefault(letter, []).append(centre)
    units = []
    for letter, first, second in wiring(wired, counts_of(rows)):
        units.append(unit(letter, centres[letter].pop(0), (f"n:{first}", f"n:{second}")))
    for centre in centres.get("D", []):
        units.append(unit("D", centre, ("n:VSS", "n:VSS"), tied=True))
    leftover = [letter for letter, left in centres.items() if left and letter != "D"]
    assert not leftover, f"letters {leftover} placed but wired in no branch"
    return units


def unit(letter, centre, terminals, tied=False):
    kind_name, width, length = kind(letter)
    x, y = centre
    outline = (x - width / 2, y - length / 2, x + width / 2, y + length / 2)
    return Unit(kind_name, width, length, terminals, centre=centre, outline=outline, tied=tied)


def names(labelled=True):
    if not labelled:
        return {}
    return {f"n:{pin}": {pin} for pin in pins}


def declared(rows=clean, wired=network, order=1):
    """The schematic's array, its active units in the order given and then its dummies."""
    units = [Unit(*kind(letter), (first, second), name=f"XR{index}")
             for index, (letter, first, second) in enumerate(wiring(wired, counts_of(rows)), start=1)]
    units = units[::order]
    dummies = counts_of(rows).get("D", 0)
    units += [Unit(*kind("D"), ("VSS", "VSS"), name=f"XD{index}", tied=True) for index in range(dummies)]
    return DeclaredArray("/", "resarray_timing", list(pins), units)
