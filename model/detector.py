"""Phase detector response"""
import numpy as np

UP, DN, NONE, HELD = 1, -1, 0, 2


class Detector:
    """Sign, pulse width and whether both outputs pulse, over D/T from the detector bench, at one
    duty.

    Below 50 % duty, for D between d*T and (1 - d)*T after a tap0 edge (and one period later),
    tap0 falls before tap8 rises: the detector re-arms between them and each input wins its own
    edge, so both outputs pulse in every cycle. The pump then sees their net time (sign, width),
    while the samplers see both outputs high."""

    def __init__(self, params, duty):
        self.p = params
        self.x = params.pd_x
        duties = sorted(params.pd_sign)
        if not duties[0] - 1e-9 <= duty <= duties[-1] + 1e-9:
            raise ValueError("duty %.3f outside the benched %.1f-%.1f" % (duty, duties[0], duties[-1]))
        nearest = min(duties, key=lambda d: abs(d - duty))
        self.sign = params.pd_sign[nearest]
        self.both = params.pd_both[nearest]

        # interpolate the width between benched duties
        below = max(d for d in duties if d <= duty + 1e-9)
        above = min(d for d in duties if d >= duty - 1e-9)
        a = 0.0 if above == below else (duty - below) / (above - below)
        self.width = (1 - a) * params.pd_width[below] + a * params.pd_width[above]

        # bracket of D/T = 1, where the sign follows e itself
        self.k_lo = int(np.searchsorted(self.x, 1.0)) - 1
        self.k_hi = self.k_lo + 1
        x0, x1 = self.x[self.k_lo], self.x[self.k_hi]
        self.w0 = 0.5 * ((self.width[self.k_lo] - (1 - x0)) + (self.width[self.k_hi] - (x1 - 1)))

    def fold(self, ratio):
        """Map D/T into the benched span: the inputs are periodic, so only D mod T is seen."""
        while ratio > self.x[-1]:
            ratio -= 1.0
        while ratio < self.x[0]:
            ratio += 1.0
        return ratio

    def decide(self, delay, period):
        """Net sign code, net pulse width (s) and whether both outputs pulse, for one cycle."""
        ratio = self.fold(delay / period)
        if self.x[self.k_lo] < ratio < self.x[self.k_hi]:
            e = (ratio - 1.0) * period
            if abs(e) <= self.p.pd_dead:
                return NONE, 0.0, False
            return (UP if e < 0 else DN), self.w0 * period + abs(e), False
        k = int(np.argmin(np.abs(self.x - ratio)))
        width = float(np.interp(ratio, self.x, self.width)) * period
        return int(self.sign[k]), width, bool(self.both[k])
