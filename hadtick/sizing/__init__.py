"""Resistor temperature coefficients and the timing resistor mix."""
