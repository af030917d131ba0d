"""Checks of compiled cells, read back from their GDS."""
