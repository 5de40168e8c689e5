"""Loop measures on per-cycle records"""
import numpy as np


def settled(errors, ups, dns, cycles, limit_s):
    """Both signs and |D - T| < limit over the last cycles (the specification's lock test)."""
    if cycles <= 0:
        raise ValueError("cycles must be positive")
    if len(errors) < cycles or len(ups) < cycles or len(dns) < cycles:
        return False
    e = np.abs(np.asarray(errors[-cycles:], dtype=float))
    return bool(np.all(e < limit_s) and any(ups[-cycles:]) and any(dns[-cycles:]))


def worst_error(errors, start, stop=None):
    """Largest |D - T| over errors[start:stop]."""
    window = np.asarray(errors[start:stop], dtype=float)
    if window.size == 0:
        raise ValueError("no cycles in the window")
    return float(np.max(np.abs(window)))


def last_exceed(errors, start, limit_s):
    """Cycles from start to the last cycle with |D - T| >= limit, that cycle counted (0: never)."""
    window = np.abs(np.asarray(errors[start:], dtype=float))
    if window.size == 0:
        raise ValueError("no cycles after the start")
    over = np.nonzero(window >= limit_s)[0]
    return 0 if over.size == 0 else int(over[-1]) + 1
