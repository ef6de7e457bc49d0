"""Layout checks that read the GDS and the schematic netlist."""


class CheckError(Exception):
    """An input that a check cannot read, so the check cannot run."""
