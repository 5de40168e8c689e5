"""Sampled loop plant"""
import math

import numpy as np

from .detector import DN, HELD, NONE, UP, Detector
from .line import Line


class Plant:
    """The analog loop, one reference cycle a step, around the control logic's codes.

    Per cycle n the detector judges D[n] against T (plus the detector's random jitter), the
    pump moves vctrl by -+ (I*W + q_pulse)/C plus its signed charge per cycle q/C, and the
    line's bias follows vctrl through two first-order lags, so D[n+1] sees the correction one
    cycle later at the earliest. The logic's own sampling latency is the logic's: the plant returns each cycle's
    decision at once.
    """

    def __init__(self, params, f_ref_hz, duty=0.5, sigma_s=None, seed=1, vctrl0=None):
        self.p = params
        self.line = Line(params)
        self.detector = Detector(params, duty)
        self.duty = duty
        self.period = 1.0 / f_ref_hz
        self.sigma = params.sigma_at(f_ref_hz) if sigma_s is None else float(sigma_s)
        self.rng = np.random.default_rng(seed)
        self.vctrl = 0.0 if vctrl0 is None else float(vctrl0)
        # time since the supply came up; a loop started from a given vctrl is long powered
        self.age = 0.0 if vctrl0 is None else math.inf
        self.v_inner = self.vctrl
        self.v_bias = self.vctrl
        self.dv_supply = 0.0
        self.band = 0
        self.codes = (1, 0, 0, 1)
        self.last = NONE
        self.width = 0.0

    # present state
    @property
    def d_s(self):
        d = self.line.delay(self.band, self.v_bias)
        if self.dv_supply:
            self.p.need("supply")
            d *= 1.0 + self.p.supply_rel_per_v * self.dv_supply
        return d

    @property
    def running(self):
        """The line passes edges, so clk_ctl runs: its bias is inside the benched window."""
        return self.v_bias >= self.p.v_slow

    @property
    def e_s(self):
        return self.d_s - self.period

    # reference and supply
    def set_ref(self, f_ref_hz):
        """A new reference period; the detector's jitter stays as it was."""
        self.period = 1.0 / f_ref_hz

    def step_supply(self, dv):
        self.dv_supply += dv

    # one reference cycle
    def cycle(self, preset, gear, band, icp):
        self.codes = (preset, gear, band, icp)
        self.band = band

        # decide on this cycle's delay
        jitter = self.rng.normal(0.0, self.sigma) if self.sigma > 0 else 0.0
        sign, width, both = self.detector.decide(self.d_s + jitter, self.period)
        if sign == HELD:
            sign = self.last
        self.last, self.width = sign, width

        # pump or preset over this cycle
        if preset:
            self._preset(preset, self.period)
        else:
            self._pump(sign, width, gear, band, icp, self.period)

        # bias lines follow vctrl
        self._lag(self.period)
        self.age += self.period
        # the samplers see each output that pulsed; the pump sees their net time
        return sign == UP or both, sign == DN or both

    def _preset(self, preset, duration):
        # the bias starts this long after power-up, and the preset with it
        idle = min(duration, max(0.0, self.p.preset_delay - self.age))
        target = self.p.preset_mid if preset == 2 else self.p.preset_fast
        step = self.p.preset_slew * (duration - idle)
        self.vctrl += max(-step, min(step, target - self.vctrl))

    def _pump(self, sign, width, gear, band, icp, duration):
        charge = self.p.i_pump(gear, band, icp) * width + self.p.q_pulse
        dv = self.p.q_cycle / self.p.c_loop * duration / self.period
        if sign == UP:
            dv -= charge / self.p.c_loop
        elif sign == DN:
            dv += charge / self.p.c_loop
        v = self.vctrl + dv

        # up stops at v_slow and dn at v_fast
        if sign == UP:
            v = max(v, min(self.vctrl, self.p.v_slow))
        elif sign == DN:
            v = min(v, max(self.vctrl, self.p.v_fast))
        self.vctrl = v

    def _lag(self, duration):
        """Both lags over DURATION with vctrl held, solved exactly."""
        t1, t2, u = self.p.bias_lag_s, self.p.bias_lag2_s, self.vctrl
        x1, x2 = self.v_inner - u, self.v_bias - u
        a = math.exp(-duration / t1) if t1 > 0 else 0.0
        b = math.exp(-duration / t2) if t2 > 0 else 0.0

        # the inner pole's own decay reaches the bias through the outer one
        if t2 <= 0:
            coupled = x1 * a
        elif t1 <= 0:
            coupled = 0.0
        elif abs(t1 - t2) < 1e-6 * t1:
            coupled = x1 * duration / t1 * a
        else:
            coupled = x1 * t1 / (t1 - t2) * (a - b)
        self.v_inner = u + x1 * a
        self.v_bias = u + x2 * b + coupled

    # reference stopped
    def hold(self, duration_s, level, preset=None):
        """Reference stopped high (1) or low (0) for a time.

        Stopped high, the last pulse is never reset, so the pump runs on in the last gear;
        stopped low, both inputs are low and only leakage moves vctrl. A preset (the
        asynchronous reset or `lost` while the reference is away) overrides both."""
        preset_code, gear, band, icp = self.codes
        if preset is not None:
            preset_code = preset
        if preset_code:
            self._preset(preset_code, duration_s)
        elif level:
            current = self.p.i_pump(gear, band, icp)
            sign = self.last
            v = self.vctrl + self.p.i_leak * duration_s / self.p.c_loop
            if sign == UP:
                v = max(v - current * duration_s / self.p.c_loop, min(self.vctrl, self.p.v_slow))
            elif sign == DN:
                v = min(v + current * duration_s / self.p.c_loop, max(self.vctrl, self.p.v_fast))
            self.vctrl = v
        else:
            self.vctrl += self.p.i_leak * duration_s / self.p.c_loop
            self.last = NONE
        self._lag(duration_s)
        self.age += duration_s

    # harmonic bits
    def harmonic(self):
        """tsamp's shl and shs for the present D, edges stationary.

        tap0 rises at k*T and tap6 at k*T + 6D/8; clk_ctl samples at 2D/8 plus the sampler's
        clock delay after a tap0 edge. shl: the last of those rising edges before the sample is
        tap6's. shs: tap0 was high (duty d) at the last tap6 edge before the sample, or tap6 was
        low at the last tap0 edge before it (every tap keeps the duty d)."""
        period, delay = self.period, self.d_s
        t_sample = 2 * delay / 8 + self.p.tsamp_delay_s
        last_tap0 = math.floor(t_sample / period) * period
        k6 = math.floor((t_sample - 6 * delay / 8) / period)
        last_tap6 = k6 * period + 6 * delay / 8
        shl = last_tap6 > last_tap0
        tap0_high = (last_tap6 / period) % 1.0 < self.duty
        tap6_low = ((last_tap0 - 6 * delay / 8) / period) % 1.0 >= self.duty
        return bool(shl), bool(tap0_high or tap6_low)
