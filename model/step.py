"""Reference step in the tracking gear"""
from .line import Line
from .loop import Plant


def step_response(params, f_ref, step=0.01, sigma_s=0.0, settle=200, limit=600, icp=1, band=None):
    """Cycles from a reference period step of STEP until |D - T_new| stays below 10 % of it.

    The pump is held in the tracking gear in BAND (None: the search's band), as the test
    register holds it, so the plant alone is the loop: the logic only sets the codes. The loop
    first dithers at its lock point for SETTLE cycles. Returns the count (None if it never stays
    inside within LIMIT cycles) and the error of every cycle after the step."""
    period = 1.0 / f_ref
    line = Line(params)
    if band is None:
        band = line.search(period)
    v_lock = line.lock_point(band, period)
    if v_lock is None:
        raise ValueError("band %d cannot reach T at %.1f MHz" % (band, f_ref / 1e6))
    plant = Plant(params, f_ref, sigma_s=sigma_s, vctrl0=v_lock)
    for _ in range(settle):
        plant.cycle(0, 0, band, icp)

    # step the period and follow the error
    plant.set_ref(f_ref / (1 + step))
    bound = 0.1 * abs(step) * period
    errors = []
    for _ in range(limit):
        errors.append(plant.e_s)
        plant.cycle(0, 0, band, icp)
    outside = [n for n, e in enumerate(errors) if abs(e) >= bound]
    if not outside:
        return 0, errors
    last = outside[-1] + 1
    if last >= limit:
        return None, errors
    return last, errors
