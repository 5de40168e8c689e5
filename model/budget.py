"""Output jitter budget"""
import math

# Q of the dual-Dirac model at the datasheet's bit error ratio
BER = 1e-12


def q_factor(ber):
    """Q with 0.5 erfc(Q / sqrt 2) = ber, by bisection."""
    if not 0 < ber < 0.5:
        raise ValueError("bit error ratio must lie between 0 and 0.5, got %r" % (ber,))
    low, high = 0.0, 40.0
    for _ in range(200):
        mid = 0.5 * (low + high)
        if 0.5 * math.erfc(mid / math.sqrt(2)) > ber:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def _figure(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError("%s must be a finite number, got %r" % (name, value))
    if value < 0:
        raise ValueError("%s must not be negative, got %r" % (name, value))
    return float(value)


def jitter_budget(f_ref_hz, spe_ps, spacing_err_pct, rj_ps, ber=BER):
    """600 MHz output jitter from the static phase error, the tap spacing and random jitter.

    The output's four edges of a reference cycle come from taps 0, 2, 4 and 6. A delay error
    D - T = spe places edge j at j spe / 4 from its ideal time, so the edges spread by 3 spe / 4.
    Tap spacing errors of at most s each, summing to D - T over the eight stages, move tap k by
    the sum of the first k errors, and taps 0 to 6 then spread by at most 4 s. Deterministic terms
    add; random jitter adds as 2 Q rj at the bit error ratio (dual-Dirac).
    """
    f_ref_hz = _figure("reference frequency", f_ref_hz)
    if f_ref_hz == 0:
        raise ValueError("reference frequency must be positive")
    spe_ps = _figure("static phase error", spe_ps)
    spacing_err_pct = _figure("tap spacing error", spacing_err_pct)
    rj_ps = _figure("random jitter", rj_ps)

    stage_ps = 1e12 / f_ref_hz / 8
    dj_spe = 0.75 * spe_ps
    dj_taps = 4 * spacing_err_pct / 100 * stage_ps
    dj = dj_spe + dj_taps
    q = q_factor(ber)
    return {"dj_spe_ps": dj_spe, "dj_taps_ps": dj_taps, "dj_ps": dj, "rj_ps": rj_ps, "q": q,
            "tj_ps": dj + 2 * q * rj_ps}
