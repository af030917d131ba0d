"""Switched-capacitor common-mode feedback of scia: sense and refresh capacitors.

Each output drives VCMFB through a sense capacitor Cs. Each period a refresh capacitor Cr,
charged to VCM less the bias of VCMFB in the other phase, is put in parallel with Cs, so the
charge on Cs moves toward its target by Cr/(Cs + Cr) and the error left is Cs/(Cs + Cr) of the
one before (*High Precision Analog Circuits Using MOS VLSI Technology*, section 4.4.1, on the
common-mode loop of a fully differential amplifier).
"""
import math


class CmfbError(ValueError):
    pass


class Cmfb:
    def __init__(self, cs_f, cr_f):
        for name, value in (("cs_f", cs_f), ("cr_f", cr_f)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise CmfbError(f"{name} = {value!r} is not a positive capacitance")
        self.cs_f, self.cr_f = cs_f, cr_f

    def decay_per_period(self):
        """Fraction of the common-mode error left after one refresh."""
        return self.cs_f / (self.cs_f + self.cr_f)

    def periods_to(self, start_v, end_v):
        """Whole periods for an error of START_V to fall to END_V."""
        if not 0 < end_v < start_v:
            raise CmfbError(f"the error must fall, from {start_v!r} V to {end_v!r} V")
        return math.ceil(math.log(end_v / start_v) / math.log(self.decay_per_period()))

    def output_load_f(self):
        """Load on each output: its sense capacitor, whose far plate VCMFB hardly moves."""
        return self.cs_f

    def loop_gain(self, gm9_s, rout_ohm, c_gate_f):
        """Common-mode loop gain: Cs of both sides against the sink gates, through gm9 Rout."""
        divider = 2 * self.cs_f / (2 * self.cs_f + self.cr_f + c_gate_f)
        return divider * gm9_s * rout_ohm
