"""Hadtick, an RC frequency reference and its layout primitives."""
