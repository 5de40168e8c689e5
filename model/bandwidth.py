"""Small-signal loop bandwidth"""
import math

from .detector import Detector
from .line import Line

REFERENCES_HZ = (75e6, 100e6, 125e6, 150e6)


def loop_gain(delta, sigma, w0):
    """K = delta*sqrt(2/pi)/sigma + delta/W0 per cycle."""
    if sigma <= 0:
        raise ValueError("the bandwidth needs the detector's jitter (sigma > 0)")
    return delta * math.sqrt(2 / math.pi) / sigma + delta / w0


def bandwidth_hz(k, f_ref):
    """f_bw = -ln(1 - K) f_ref / 2 pi; a relay gain of 1 or more has no small-signal bandwidth."""
    if k >= 1:
        return math.inf
    return -math.log(1 - k) * f_ref / (2 * math.pi)


def at_reference(params, f_ref, icp=1, duty=0.5, sigma_s=None):
    """The tracking loop at one reference: the search's band, its lock point and the bandwidth."""
    line = Line(params)
    period = 1.0 / f_ref
    band = line.search(period)
    v_lock = line.lock_point(band, period)
    if v_lock is None:
        return {"f_ref": f_ref, "band": band, "v_lock": None}
    sigma = params.sigma_at(f_ref) if sigma_s is None else sigma_s
    w0 = Detector(params, duty).w0 * period
    kdl = line.kdl(band, v_lock)
    current = params.i_pump(0, band, icp)
    # the pump's charge per pulse beyond I*W adds to the relay step
    delta = (current * w0 + params.q_pulse) * kdl / params.c_loop
    k = loop_gain(delta, sigma, w0)
    f_bw = bandwidth_hz(k, f_ref)
    return {"f_ref": f_ref, "band": band, "v_lock": v_lock, "kdl": kdl, "i_track": current,
            "w0": w0, "delta": delta, "sigma": sigma, "k": k, "f_bw": f_bw,
            "bw_pct": 100 * f_bw / f_ref}
