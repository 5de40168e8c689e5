"""Delay line and band search"""
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


class Line:
    """D(v) of each band between v_slow and v_fast, and nothing outside.

    The curves come from single edges. A running line's gain differs from their slope by the
    measured ratio running_gain at running_pivot_v, so vctrl is scaled about that pivot by the
    ratio before the curve is read: D is unchanged at the pivot and its slope there is the running
    line's."""

    def __init__(self, params):
        self.p = params
        if params.line_d is None:
            raise ValueError("the parameter set holds no line run")
        self.curves = [None if row is None else PchipInterpolator(params.line_v, row)
                       for row in params.line_d]
        self.slopes = [None if c is None else c.derivative() for c in self.curves]
        self.gain = getattr(params, "running_gain", 1.0)
        self.pivot = getattr(params, "running_pivot_v", 0.0)

    def _along(self, v):
        return self.pivot + self.gain * (self.clip(v) - self.pivot)

    def _curve(self, curves, band):
        if curves[band] is None:
            raise ValueError("band %d was not measured in this parameter set" % band)
        return curves[band]

    def clip(self, v):
        return min(max(v, self.p.line_v[0]), self.p.line_v[-1])

    def delay(self, band, v):
        return float(self._curve(self.curves, band)(self._along(v)))

    def kdl(self, band, v):
        """Line gain |dD/dv| in s/V."""
        return abs(self.gain * float(self._curve(self.slopes, band)(self._along(v))))

    def lock_point(self, band, period):
        """vctrl where D = T, or None when the band cannot reach T."""
        lo, hi = self.p.line_v[0], self.p.line_v[-1]
        f = lambda v: self.delay(band, v) - period
        if f(lo) < 0 or f(hi) > 0:
            return None
        return brentq(f, lo, hi, xtol=1e-7)

    def search(self, period):
        """The search's rule: the slowest band with D(v_mid) < T, else band 0."""
        band = 0
        for bit in (2, 1, 0):
            trial = band | (1 << bit)
            if self.delay(trial, self.p.v_mid) < period:
                band = trial
        return band
