"""Symmetry check of a compiled capacitor array (placeholder until the check is written)."""


class CheckError(Exception):
    pass


def check(gds_path, design_path, name):
    raise CheckError("the array check is not written yet")
