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


PARTS = ("levels", "line", "detector", "lag", "supply", "jitter", "pump")


class Params:
    """One corner's measured blocks, checked on loading.

    A set may hold only some of the block runs (its "parts" list), for example what a step
    response needs. What a missing run would give is then None, and using it raises ParamError.
    Within such a set a band's line row or tracking current may be null, and the detector may
    lack the 40 and 60 % duties."""

    def __init__(self, tree):
        if not isinstance(tree, dict):
            raise ParamError("parameters must be a JSON object")
        self.tree = tree
        self.corner = str(tree.get("corner", "unknown"))
        self.parts = tuple(tree.get("parts", PARTS))
        unknown = set(self.parts) - set(PARTS)
        if unknown or "levels" not in self.parts:
            raise ParamError("parts must be among %s and hold levels: %r" % (", ".join(PARTS), tree.get("parts")))
        self.partial = set(self.parts) != set(PARTS)
        have = set(self.parts)
        self.tsamp_delay_s = _number(tree, "tsamp_delay_s")

        # bias levels
        self.v_slow = _number(tree, "levels.v_slow_v", positive=True)
        self.v_mid = _number(tree, "levels.v_mid_v", positive=True)
        self.v_fast = _number(tree, "levels.v_fast_v", positive=True)
        if not self.v_slow < self.v_mid < self.v_fast:
            raise ParamError("levels must keep v_slow < v_mid < v_fast")

        # jitter at the detector, per reference if given, else sigma_s at every reference
        self.sigma_s = self.jitter_f = self.jitter_sigma = None
        if "jitter" in have:
            self.sigma_s = _number(tree, "sigma_s")
            if self.sigma_s < 0:
                raise ParamError("parameter sigma_s must not be negative")
            if "jitter" in tree:
                self.jitter_f = _vector(tree, "jitter.f_ref_hz", positive=True)
                self.jitter_sigma = _vector(tree, "jitter.sigma_s", len(self.jitter_f), positive=True)
                if np.any(np.diff(self.jitter_f) <= 0):
                    raise ParamError("jitter.f_ref_hz must rise")

        # bias lag, a second shorter pole optional
        self.bias_lag_s = self.bias_lag2_s = None
        if "lag" in have:
            self.bias_lag_s = _number(tree, "bias_lag_s")
            self.bias_lag2_s = _number(tree, "bias_lag2_s") if "bias_lag2_s" in tree else 0.0
            if self.bias_lag_s < 0 or self.bias_lag2_s < 0:
                raise ParamError("the bias lags must not be negative")

        # supply sensitivity
        self.supply_rel_per_v = _number(tree, "supply_rel_per_v") if "supply" in have else None

        if "pump" in have:
            self._load_pump(tree)
        else:
            self.c_loop = self.preset_slew = self.preset_fast = self.preset_mid = None
            self.preset_delay = 0.0
            self.i_gear = self.i_track = self.icp_scale = None
            self.q_cycle = self.q_pulse = self.i_leak = None
        if "line" in have:
            self._load_line(tree)
        else:
            self.line_v = self.line_d = None
            self.running_gain, self.running_pivot_v = 1.0, 0.0
        if "detector" in have:
            self._load_detector(tree)
        else:
            self.pd_x = self.pd_dead = None
            self.pd_sign = self.pd_width = {}

    def _load_pump(self, tree):
        # loop capacitor and preset
        self.c_loop = _number(tree, "c_loop_f", positive=True)
        self.preset_slew = _number(tree, "preset.slew_v_per_s", positive=True)
        self.preset_fast = self.v_fast + _number(tree, "preset.fast_offset_v")
        self.preset_mid = self.v_mid + _number(tree, "preset.mid_offset_v")
        # the bias's start after power-up; a hand-set or step-only set may leave it out
        self.preset_delay = 0.0
        if "powerup_delay_s" in tree["preset"]:
            self.preset_delay = _number(tree, "preset.powerup_delay_s")
            if self.preset_delay < 0:
                raise ParamError("parameter preset.powerup_delay_s must not be negative")

        # currents and charges
        if "gear_a" in tree["pump"] or not self.partial:
            self.i_gear = {int(c): _number(tree, "pump.gear_a." + c, positive=True) for c in GEAR_CODES}
        else:
            self.i_gear = None
        self.i_track = self._rows(tree, "pump.track_a", lambda r: _number({"x": r}, "x", positive=True))
        if "icp_scale" in tree["pump"] or not self.partial:
            self.icp_scale = _vector(tree, "pump.icp_scale", 4, positive=True)
        else:
            self.icp_scale = None
        self.q_cycle = _number(tree, "pump.q_cycle_c")
        self.i_leak = _number(tree, "pump.leak_a")
        # a hand-set case may leave out the charge per pulse beyond I*W (none then)
        self.q_pulse = _number(tree, "pump.q_pulse_c") if "q_pulse_c" in tree["pump"] else 0.0

    def _load_line(self, tree):
        # D(v) per band, vctrl rising
        self.line_v = _vector(tree, "line.vctrl_v")
        if len(self.line_v) < 3 or np.any(np.diff(self.line_v) <= 0):
            raise ParamError("line.vctrl_v needs three or more rising points")
        rows = self._rows(tree, "line.delay_s",
                          lambda r: _vector({"row": r}, "row", len(self.line_v), positive=True))
        for b, row in enumerate(rows):
            if row is not None and np.any(np.diff(row) >= 0):
                raise ParamError("line.delay_s must fall as vctrl rises (band %d)" % b)
        self.line_d = rows
        # a running line's gain against the curves' slope at a pivot (optional, else the curves)
        self.running_gain, self.running_pivot_v = 1.0, 0.0
        if "running_gain" in tree["line"]:
            self.running_gain = _number(tree, "line.running_gain", positive=True)
            self.running_pivot_v = _number(tree, "line.running_pivot_v", positive=True)
            if not self.line_v[0] < self.running_pivot_v < self.line_v[-1]:
                raise ParamError("line.running_pivot_v must lie inside line.vctrl_v")

    def _load_detector(self, tree):
        # sign and width over D/T at each duty
        self.pd_x = _vector(tree, "detector.x")
        if np.any(np.diff(self.pd_x) <= 0) or self.pd_x[0] > 0.95 or self.pd_x[-1] < 1.05:
            raise ParamError("detector.x must rise and span D/T = 1")
        self.pd_dead = _number(tree, "detector.dead_zone_s")
        self.pd_sign = {}
        self.pd_width = {}
        self.pd_both = {}
        for d in DUTIES:
            key = "d%d" % round(d * 100)
            if self.partial and d != 0.5 and key not in tree["detector"].get("sign", {}):
                continue
            signs = _vector(tree, "detector.sign." + key, len(self.pd_x))
            if not set(signs.tolist()) <= {-1.0, 0.0, 1.0, 2.0}:
                raise ParamError("detector.sign.%s holds a code other than -1, 0, 1, 2" % key)
            self.pd_sign[d] = signs.astype(int)
            self.pd_width[d] = _vector(tree, "detector.width." + key, len(self.pd_x))
            both = _vector(tree, "detector.both." + key, len(self.pd_x))
            if not set(both.tolist()) <= {0.0, 1.0}:
                raise ParamError("detector.both.%s holds a value other than 0 and 1" % key)
            self.pd_both[d] = both.astype(bool)

    def _rows(self, tree, path, check):
        """One checked entry a band; a partial set may leave a band null."""
        node = tree
        for key in path.split("."):
            if not isinstance(node, dict) or key not in node:
                raise ParamError("parameter %s is missing" % path)
            node = node[key]
        if not isinstance(node, list) or len(node) != BANDS:
            raise ParamError("parameter %s needs one entry for each of the %d bands" % (path, BANDS))
        out = []
        for b, entry in enumerate(node):
            if entry is None and self.partial:
                out.append(None)
                continue
            try:
                out.append(check(entry))
            except ParamError as e:
                raise ParamError("parameter %s, band %d: %s" % (path, b, e)) from e
        if all(x is None for x in out):
            raise ParamError("parameter %s holds no band" % path)
        return out

    def need(self, part):
        """Raise unless PART's block run is in this set."""
        if part not in self.parts:
            raise ParamError("this parameter set holds no %s run (parts: %s)" % (part, ", ".join(self.parts)))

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
        self.need("jitter")
        if self.jitter_f is None:
            return self.sigma_s
        return float(np.exp(np.interp(np.log(f_ref), np.log(self.jitter_f), np.log(self.jitter_sigma))))

    def i_pump(self, gear, band, icp):
        """Pump current of a gear code; the tracking gear follows band and icp."""
        self.need("pump")
        if gear:
            if self.i_gear is None:
                raise ParamError("this parameter set holds no gear currents")
            return self.i_gear[gear]
        if self.i_track[band] is None:
            raise ParamError("this parameter set holds no tracking current for band %d" % band)
        # the tracking currents are measured at icp 01
        if icp == 1:
            return self.i_track[band]
        if self.icp_scale is None:
            raise ParamError("this parameter set holds no icp scale")
        return self.i_track[band] * self.icp_scale[icp]
