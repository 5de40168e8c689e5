"""Cold start at each reference for the model bench"""
import json
import os

import cocotb

from harness import Loop
from logic_cases import COLD_START_CYCLES, load_params

REFERENCES_HZ = [float(f) for f in os.environ.get("MEGDEL_REFERENCES", "75e6,100e6,125e6,150e6").split(",")]
DUTIES = [float(d) for d in os.environ.get("MEGDEL_DUTIES", "0.5").split(",")]


@cocotb.test()
@cocotb.parametrize(f_ref=REFERENCES_HZ, duty=DUTIES)
async def cold_start(dut, f_ref, duty):
    """Reset release to lock flag; one JSON line a reference and duty in $MEGDEL_RESULT."""
    loop = Loop(dut, load_params(), f_ref, duty=duty)
    await loop.start()
    await loop.wait_for(lambda l: l.first_lock is not None, 2 * COLD_START_CYCLES)
    record = {"f_ref_hz": f_ref, "duty": duty, "lock_cycles": loop.first_lock, "band": loop.codes[2],
              "range_err": loop.range_err_at is not None}
    result = os.environ.get("MEGDEL_RESULT")
    if result:
        with open(result, "a") as f:
            f.write(json.dumps(record) + "\n")
    dut._log.info("cold start %.1f MHz, duty %.0f %%: %s", f_ref / 1e6, 100 * duty, record)
    assert loop.first_lock is not None, "no lock within %d reference cycles" % (2 * COLD_START_CYCLES)
