"""Disturbances in track around the control RTL"""
import json
import os

import cocotb

from harness import Loop
from model.params import Params

F_REF = 150e6
LOCK_ERROR_S = 20e-12
SETTLE = 200
AFTER = 300


async def locked_loop(dut):
    loop = Loop(dut, Params.load(os.environ["MEGDEL_PARAMS"]), F_REF)
    await loop.start()
    await loop.wait_for(lambda l: l.first_lock is not None, 400)
    assert loop.first_lock is not None, "no lock before the step"
    await loop.wait_cycles(SETTLE)
    return loop


def report(dut, loop, case, step_at, shift):
    record = {"case": case, "f_ref_hz": F_REF, "shift_s": shift,
              "closed": loop.last_exceed(step_at, LOCK_ERROR_S), "lock_drops": loop.lock_drops}
    with open(os.environ["MEGDEL_RESULT"], "a") as f:
        f.write(json.dumps(record) + "\n")
    dut._log.info("%s step: %s", case, record)


@cocotb.test()
async def supply_step(dut):
    """A supply step that moves the lock point by MEGDEL_SHIFT of T."""
    loop = await locked_loop(dut)
    before = loop.plant.d_s
    step_at = len(loop.errors)
    loop.plant.step_supply(float(os.environ["MEGDEL_SUPPLY_STEP_V"]))
    shift = loop.plant.d_s - before
    await loop.wait_cycles(AFTER)
    report(dut, loop, "supply", step_at, shift)


@cocotb.test()
async def reference_step(dut):
    """A reference period step of MEGDEL_SHIFT."""
    loop = await locked_loop(dut)
    step_at = len(loop.errors)
    shift = float(os.environ["MEGDEL_SHIFT"])
    loop.plant.set_ref(F_REF / (1 + shift))
    await loop.wait_cycles(AFTER)
    report(dut, loop, "reference", step_at, shift / F_REF)
