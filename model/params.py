"""Loop model parameters"""
import json
import math

import numpy as np

DUTIES = (0.4, 0.5, 0.6)
GEAR_CODES = ("1", "2", "3")
BANDS = 8


class ParamError(ValueError):
    pass


def _number(tree, path, positive=False):
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ParamError("parameter %s is missing" % path)
        node = node[key]
    if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node):
        raise ParamError("parameter %s is not a finite number: %r" % (path, node))
    if positive and node <= 0:
        raise ParamError("parameter %s must be positive: %r" % (path, node))
    return float(node)


def _vector(tree, path, length=None, positive=False):
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ParamError("parameter %s is missing" % path)
        node = node[key]
    if not isinstance(node, list) or not node:
        raise ParamError("parameter %s is not a list of numbers" % path)
    for x in node:
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ParamError("parameter %s holds a value that is not a finite number: %r" % (path, x))
    if length is not None and len(node) != length:
        raise ParamError("parameter %s has %d values, needs %d" % (path, len(node), length))
    values = np.array(node, dtype=float)
    if positive and np.any(values <= 0):
        raise ParamError("parameter %s must be positive" % path)
    return values


class Params:
    """One corner's measured blocks, checked on loading."""

    def __init__(self, tree):
        if not isinstance(tree, dict):
            raise ParamError("parameters must be a JSON object")
        self.tree = tree
        self.corner = str(tree.get("corner", "unknown"))

        # loop capacitor, jitter, bias lag, supply
        self.c_loop = _number(tree, "c_loop_f", positive=True)
        self.sigma_s = _number(tree, "sigma_s")
        if self.sigma_s < 0:
            raise ParamError("parameter sigma_s must not be negative")
        self.bias_lag_s = _number(tree, "bias_lag_s")
        # a second, shorter pole of the bias lines; a hand-set case may leave it out
        self.bias_lag2_s = _number(tree, "bias_lag2_s") if "bias_lag2_s" in tree else 0.0
        if self.bias_lag_s < 0 or self.bias_lag2_s < 0:
            raise ParamError("the bias lags must not be negative")
        self.supply_rel_per_v = _number(tree, "supply_rel_per_v")
        self.tsamp_delay_s = _number(tree, "tsamp_delay_s")

        # bias levels and preset
        self.v_slow = _number(tree, "levels.v_slow_v", positive=True)
        self.v_mid = _number(tree, "levels.v_mid_v", positive=True)
        self.v_fast = _number(tree, "levels.v_fast_v", positive=True)
        if not self.v_slow < self.v_mid < self.v_fast:
            raise ParamError("levels must keep v_slow < v_mid < v_fast")
        self.preset_slew = _number(tree, "preset.slew_v_per_s", positive=True)
        self.preset_fast = self.v_fast + _number(tree, "preset.fast_offset_v")
        self.preset_mid = self.v_mid + _number(tree, "preset.mid_offset_v")

        # line: D(v) per band, vctrl rising
        self.line_v = _vector(tree, "line.vctrl_v")
        if len(self.line_v) < 3 or np.any(np.diff(self.line_v) <= 0):
            raise ParamError("line.vctrl_v needs three or more rising points")
        rows = tree["line"].get("delay_s")
        if not isinstance(rows, list) or len(rows) != BANDS:
            raise ParamError("line.delay_s needs one row for each of the %d bands" % BANDS)
        self.line_d = np.array([
            _vector({"row": r}, "row", len(self.line_v), positive=True) for r in rows])
        if np.any(np.diff(self.line_d, axis=1) >= 0):
            raise ParamError("line.delay_s must fall as vctrl rises in every band")

        # pump
        self.i_gear = {int(c): _number(tree, "pump.gear_a." + c, positive=True) for c in GEAR_CODES}
        self.i_track = _vector(tree, "pump.track_a", BANDS, positive=True)
        self.icp_scale = _vector(tree, "pump.icp_scale", 4, positive=True)
        self.q_cycle = _number(tree, "pump.q_cycle_c")
        self.i_leak = _number(tree, "pump.leak_a")
        # a hand-set case may leave out the charge per pulse beyond I*W (none then)
        self.q_pulse = _number(tree, "pump.q_pulse_c") if "q_pulse_c" in tree["pump"] else 0.0

        # jitter at the detector per reference, else sigma_s at every reference
        self.jitter_f = self.jitter_sigma = None
        if "jitter" in tree:
            self.jitter_f = _vector(tree, "jitter.f_ref_hz", positive=True)
            self.jitter_sigma = _vector(tree, "jitter.sigma_s", len(self.jitter_f), positive=True)
            if np.any(np.diff(self.jitter_f) <= 0):
                raise ParamError("jitter.f_ref_hz must rise")

        # detector: sign and width over D/T at each duty
        self.pd_x = _vector(tree, "detector.x")
        if np.any(np.diff(self.pd_x) <= 0) or self.pd_x[0] > 0.95 or self.pd_x[-1] < 1.05:
            raise ParamError("detector.x must rise and span D/T = 1")
        self.pd_dead = _number(tree, "detector.dead_zone_s")
        self.pd_sign = {}
        self.pd_width = {}
        for d in DUTIES:
            key = "d%d" % round(d * 100)
            signs = _vector(tree, "detector.sign." + key, len(self.pd_x))
            if not set(signs.tolist()) <= {-1.0, 0.0, 1.0, 2.0}:
                raise ParamError("detector.sign.%s holds a code other than -1, 0, 1, 2" % key)
            self.pd_sign[d] = signs.astype(int)
            self.pd_width[d] = _vector(tree, "detector.width." + key, len(self.pd_x))

    @classmethod
    def load(cls, source):
        """Parameters from a JSON file's path or from a dict."""
        if isinstance(source, dict):
            return cls(source)
        try:
            with open(source) as f:
                tree = json.load(f)
        except OSError as e:
            raise ParamError("cannot read parameters: %s" % e) from e
        except ValueError as e:
            raise ParamError("parameters are not valid JSON: %s" % e) from e
        return cls(tree)

    def sigma_at(self, f_ref):
        """Jitter at the detector for a reference, log-interpolated between measured ones."""
        if self.jitter_f is None:
            return self.sigma_s
        return float(np.exp(np.interp(np.log(f_ref), np.log(self.jitter_f), np.log(self.jitter_sigma))))

    def i_pump(self, gear, band, icp):
        """Pump current of a gear code; the tracking gear follows band and icp."""
        if gear:
            return self.i_gear[gear]
        return self.i_track[band] * self.icp_scale[icp]
