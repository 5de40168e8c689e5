"""Control logic around the loop model"""
import copy
import json
import math
import os

import cocotb
import numpy as np

from harness import Loop
from model.bandwidth import at_reference
from model.line import Line
from model.loop import Plant
from model.params import Params

# the specification's cold-start limit
COLD_START_CYCLES = 200
# the specification's lock test: |D - T| below this over the last 32 cycles
LOCK_ERROR_S = 20e-12

ADDR_BAND, ADDR_ICP, ADDR_DIV, ADDR_TEST, ADDR_STATUS = range(5)
STATE_TRACK = 4


def parameter_tree():
    path = os.environ.get("MEGDEL_PARAMS")
    if not path:
        raise RuntimeError("MEGDEL_PARAMS names no parameter file")
    with open(path) as f:
        return json.load(f)


def load_params(scale=1.0):
    """The bench's parameter set, with every band's delay scaled (fast or slow silicon)."""
    tree = parameter_tree()
    if scale != 1.0:
        tree = copy.deepcopy(tree)
        tree["line"]["delay_s"] = [[d * scale for d in row] for row in tree["line"]["delay_s"]]
    return Params.load(tree)


def reach(params):
    """Lowest and highest reference the line reaches (band 7 at v_slow, band 0 at v_fast)."""
    line = Line(params)
    return 1.0 / line.delay(7, params.v_slow), 1.0 / line.delay(0, params.v_fast)


def search_band(params, period):
    """The slowest band shorter than T where the v_mid preset settles, else band 0."""
    line = Line(params)
    shorter = [b for b in range(8) if line.delay(b, params.preset_mid) < period]
    return max(shorter, default=0)


async def cold_start(dut, f_ref, **options):
    params = options.pop("params", None) or load_params()
    loop = Loop(dut, params, f_ref, **options)
    await loop.start()
    await loop.wait_for(lambda l: l.first_lock is not None, 2 * COLD_START_CYCLES)
    return loop


async def check_cold_start(dut, f_ref, **options):
    loop = await cold_start(dut, f_ref, **options)
    assert loop.first_lock is not None, "no lock within %d reference cycles" % (2 * COLD_START_CYCLES)
    assert loop.first_lock <= COLD_START_CYCLES, "lock after %d reference cycles" % loop.first_lock
    await loop.wait_cycles(400)
    assert loop.lock_drops == 0, "lock dropped %d times" % loop.lock_drops
    assert loop.settled(32, LOCK_ERROR_S), "not settled: worst |e| %.1f ps over 32 cycles" % (
        loop.worst_error(-32) * 1e12)
    assert loop.range_err_at is None
    dut._log.info("cold start %.1f MHz: lock after %d reference cycles, |e| <= %.1f ps over the last 32",
                  f_ref / 1e6, loop.first_lock, loop.worst_error(-32) * 1e12)
    return loop


# ---- cold start over the range

async def check_nominal_start(dut, f_ref):
    # The search reads the line at the preset's settled level (v_mid plus the follower's own
    # offset), never the line still starting up, so the band must be the one shorter than T there.
    loop = await check_cold_start(dut, f_ref)
    want = search_band(loop.params, 1 / f_ref)
    assert loop.codes[2] == want, "locked in band %d, the search should give %d" % (loop.codes[2], want)


@cocotb.test()
async def cold_start_75(dut):
    await check_nominal_start(dut, 75e6)


@cocotb.test()
async def cold_start_100(dut):
    await check_nominal_start(dut, 100e6)


@cocotb.test()
async def cold_start_125(dut):
    await check_nominal_start(dut, 125e6)


@cocotb.test()
async def cold_start_150(dut):
    await check_nominal_start(dut, 150e6)


@cocotb.test()
async def cold_start_spread(dut):
    # Every delay scaled for fast and slow silicon, at each reference and duty. The case at
    # x1.25, 75 MHz and 60 % duty settles into a two-cycle limit cycle at gear 32.
    worst = (0, None)
    misses = []
    for scale in (0.8, 1.0, 1.25):
        params = load_params(scale)
        for f_ref in (75e6, 100e6, 125e6, 150e6):
            for duty in (0.4, 0.5, 0.6):
                loop = Loop(dut, params, f_ref, duty=duty, seed=5)
                await loop.start()
                await loop.wait_for(lambda l: l.first_lock is not None, 2 * COLD_START_CYCLES)
                loop.stop()
                cycles = loop.first_lock
                if cycles is None or cycles > COLD_START_CYCLES:
                    misses.append((scale, f_ref / 1e6, duty, cycles))
                elif cycles > worst[0]:
                    worst = (cycles, (scale, f_ref / 1e6, duty))
    dut._log.info("cold start over delays x0.8 to x1.25, 75 to 150 MHz, 40 to 60 %% duty: worst %d cycles at %s",
                  *worst)
    assert not misses, "lock late or missing (scale, MHz, duty, cycles): %s" % misses


# ---- out of range (DR7, DR16)

async def check_out_of_range(dut, f_ref, duty, band):
    loop = Loop(dut, load_params(), f_ref, duty=duty)
    await loop.start()
    await loop.wait_cycles(3000)
    assert loop.range_err_at is not None, "range_err never set"
    assert loop.range_err_band == band, "range_err set in band %d" % loop.range_err_band
    assert not any(loop.lock_trace), "lock was set"
    assert int(dut.range_err.value) == 1, "range_err cleared again"
    status = await loop.read(ADDR_STATUS)
    assert status & 0b101 == 0b100, "STATUS reads %s" % bin(status)
    dut._log.info("%.2f MHz at %.0f %% duty: range_err after %d reference cycles in band %d, lock never set",
                  f_ref / 1e6, duty * 100, loop.range_err_at - loop.released_at, loop.range_err_band)


@cocotb.test()
async def below_range_half_rate(dut):
    await check_out_of_range(dut, 37.5e6, 0.5, 7)


@cocotb.test()
async def below_range_edge(dut):
    f_low, _ = reach(load_params())
    await check_out_of_range(dut, 0.97 * f_low, 0.6, 7)


@cocotb.test()
async def below_range_both_outputs(dut):
    # A reference below range at 40 % duty can leave band 7 where tap0 falls before tap8 rises,
    # so both detector outputs pulse in every cycle. Here the samplers see su and sd set in every
    # cycle with shl and shs clear: the logic must read that as one sign, so that its stall and
    # failure rules end the acquisition with range_err instead of holding gear 32 for ever.
    loop = Loop(dut, load_params(), 60e6, duty=0.4)
    cycle = loop.plant.cycle

    def both_outputs(*codes):
        cycle(*codes)
        return True, True

    loop.plant.cycle = both_outputs
    loop.plant.harmonic = lambda: (False, False)
    await loop.start()
    await loop.wait_cycles(3000)
    assert loop.range_err_at is not None, "range_err never set"
    assert loop.range_err_band == 7, "range_err set in band %d" % loop.range_err_band
    assert not any(loop.lock_trace), "lock was set"
    dut._log.info("both outputs in every cycle at 60 MHz, 40 %% duty: range_err after %d reference cycles in band 7",
                  loop.range_err_at - loop.released_at)


@cocotb.test()
async def bottom_of_reach_60(dut):
    # Band 7 just inside its reach at 60 % duty: gear 32 starts from D(v_mid) < 4dT/3, where
    # shs is set, and must not read it as below range.
    params = load_params()
    f_low, _ = reach(params)
    line = Line(params)
    f_ref = 1.02 * f_low
    assert line.delay(7, params.v_mid) < 0.8 / f_ref, "case not met: shs clear at the release"
    loop = await check_cold_start(dut, f_ref, params=params, duty=0.6)
    assert loop.codes[2] == 7


@cocotb.test()
async def above_range_edge(dut):
    _, f_high = reach(load_params())
    await check_out_of_range(dut, 1.03 * f_high, 0.5, 0)


# ---- reference stopped (DR6, second review case 5)

async def check_reference_stop(dut, level):
    loop = await cold_start(dut, 125e6)
    assert loop.first_lock is not None
    await loop.write(ADDR_DIV, 0b10)
    await loop.wait_cycles(40)
    assert int(dut.div.value) == 0b10, "divide by 4 not applied"

    divs = []
    loop.hooks.append(lambda l: divs.append(int(l.dut.div.value)))
    await loop.stop_reference(2e-6, level)
    assert not loop.locked or int(dut.lock.value) == 0, "lock held through the gap"
    restored = loop.cycles
    loop.first_lock = None
    loop.released_at = restored
    await loop.wait_for(lambda l: l.first_lock is not None, 2 * COLD_START_CYCLES)
    assert loop.first_lock is not None, "no relock"
    assert loop.first_lock <= COLD_START_CYCLES, "relock after %d reference cycles" % loop.first_lock
    assert all(d == 0b10 for d in divs) and int(dut.div.value) == 0b10, "divide ratio lost"
    assert await loop.read(ADDR_DIV) == 0b10
    assert await loop.read(ADDR_ICP) == 0b01
    dut._log.info("reference stopped %s for 2 us: relock after %d reference cycles, /4 kept",
                  "high" if level else "low", loop.first_lock)


@cocotb.test()
async def reference_stopped_high(dut):
    await check_reference_stop(dut, 1)


@cocotb.test()
async def reference_stopped_low(dut):
    await check_reference_stop(dut, 0)


# ---- harmonic detector (DR4)

async def check_duty_lock(dut, duty):
    loop = await cold_start(dut, 150e6, duty=duty, sampling_jitter_s=150e-12)
    assert loop.first_lock is not None and loop.first_lock <= COLD_START_CYCLES, "no lock in time"
    await loop.wait_cycles(4000)
    assert loop.lock_drops == 0, "lock dropped %d times" % loop.lock_drops
    assert loop.settled(32, LOCK_ERROR_S)
    dut._log.info("150 MHz at %.0f %% duty with 150 ps sampling jitter: lock after %d cycles, held 4000",
                  duty * 100, loop.first_lock)


@cocotb.test()
async def harmonic_duty_40(dut):
    await check_duty_lock(dut, 0.4)


@cocotb.test()
async def harmonic_duty_60(dut):
    await check_duty_lock(dut, 0.6)


@cocotb.test()
async def harmonic_start_2t(dut):
    params = load_params()
    f_ref = 150e6
    line = Line(params)
    band = max(b for b in range(8) if line.lock_point(b, 2 / f_ref) is not None)
    v_2t = line.lock_point(band, 2 / f_ref)
    loop = Loop(dut, params, f_ref, sampling_jitter_s=150e-12)
    state = {"started": False, "cycle": None}

    def start_at_2t(l):
        # Start the line at D = 2T on the release from the forced band.
        if not state["started"] and l.codes[0] == 0 and l.codes[2] == band:
            state["started"] = True
            state["cycle"] = l.cycles
            l.plant = Plant(params, f_ref, seed=3, vctrl0=v_2t)
            dut._log.info("loop: line restarted at D = %.2f ns (2T) in band %d", line.delay(band, v_2t) * 1e9, band)

    loop.hooks.append(start_at_2t)
    await loop.start()
    await loop.write(ADDR_BAND, 0b1000 | band)
    await loop.write(ADDR_TEST, 0b100)
    await loop.wait_for(lambda l: state["started"], 100)
    assert state["started"], "no release from the forced band"
    await loop.write(ADDR_TEST, 0)
    await loop.write(ADDR_BAND, 0)

    start = state["cycle"]
    loop.released_at = start
    await loop.wait_for(lambda l: l.first_lock is not None, 2 * COLD_START_CYCLES)
    assert loop.first_lock is not None, "no lock after a start at 2T"
    at_lock = loop.cycles - 1
    assert abs(loop.errors[at_lock]) < 0.1 / f_ref, "locked at D = %.2f T" % (1 + loop.errors[at_lock] * f_ref)
    await loop.wait_cycles(400)
    assert loop.settled(32, LOCK_ERROR_S)
    false_lock = [k for k in range(start, at_lock) if loop.lock_trace[k] and abs(loop.errors[k]) > 0.5 / f_ref]
    assert not false_lock, "lock set at the harmonic"
    dut._log.info("start at 2T: lock at D = T after %d reference cycles", loop.first_lock)


# ---- second review cases 2 and 4

@cocotb.test()
async def case2_search_below_dt(dut):
    # Fast silicon at 75 MHz and 60 % duty: the first trial band sits below d T, where the
    # detector says dn, and only shs reads it too short. Scale every delay so that band 4 at
    # v_mid lies below d T while band 7 still reaches T.
    f_ref, duty = 75e6, 0.6
    line = Line(load_params())
    low = 1.02 / (f_ref * line.delay(7, line.p.v_slow))
    high = 0.98 * duty / (f_ref * line.delay(4, line.p.v_mid))
    assert low < high, "case not met: no scale puts band 4 below d T with band 7 reaching T"
    params = load_params(scale=math.sqrt(low * high))
    line = Line(params)
    want = line.search(1 / f_ref)
    loop = await check_cold_start(dut, f_ref, params=params, duty=duty)
    assert loop.steps[-1][1][2] == want, "search chose band %d, the rule gives %d" % (loop.steps[-1][1][2], want)


@cocotb.test()
async def search_both_outputs_40(dut):
    # Fast silicon at 75 MHz and 40 % duty: the first trial band sits between d T and (1 - d) T,
    # where tap0 falls before tap8 rises and both detector outputs pulse, so su and sd are set
    # together. Above 4/3 d T tap0 is low at tap6's rise, so only su and sd and tap6's level at
    # tap0's rise (the second half of shs) speak for the band. Scale every
    # delay so that band 4 at v_mid lies midway between 4/3 d T and the end of the span where
    # the detector bench saw both outputs (half way to its next point), while band 7 still
    # reaches T.
    f_ref, duty = 75e6, 0.4
    base = load_params()
    x = list(base.pd_x)
    both = [r for r, b in zip(x, base.pd_both[duty]) if b and r < 1]
    assert both, "case not met: the detector bench saw both outputs at no D/T below 1 at 40 % duty"
    top = 0.5 * (max(both) + x[x.index(max(both)) + 1])
    low = max(4 * duty / 3, min(both))
    assert low < top, "case not met: no D/T with both outputs lies above 4/3 d"
    line = Line(base)
    params = load_params(scale=0.5 * (low + top) / (f_ref * line.delay(4, line.p.v_mid)))
    line = Line(params)
    assert line.delay(7, params.v_slow) > 1.02 / f_ref, "case not met: band 7 does not reach T"
    want = line.search(1 / f_ref)
    loop = await check_cold_start(dut, f_ref, params=params, duty=duty)
    assert loop.steps[-1][1][2] == want, "search chose band %d, the rule gives %d" % (loop.steps[-1][1][2], want)


@cocotb.test()
async def case4_band0_long_at_mid(dut):
    # Slow silicon at 150 MHz: every delay scaled so that band 0 is 4 % too long at v_mid yet
    # reaches T towards v_fast.
    f_ref = 150e6
    line = Line(load_params())
    params = load_params(scale=1.04 / (f_ref * line.delay(0, line.p.v_mid)))
    line = Line(params)
    assert line.delay(0, params.v_mid) > 1 / f_ref > line.delay(0, params.v_fast), "case not met"
    loop = await check_cold_start(dut, f_ref, params=params)
    assert loop.steps[-1][1][2] == 0


# ---- lock held with noisy signs (second review case 1)

async def check_lock_hold(dut, delta_over_sigma, cycles):
    params = load_params()
    f_ref = 150e6
    delta = at_reference(params, f_ref)["delta"]
    sigma = delta / delta_over_sigma
    loop = await cold_start(dut, f_ref, sigma_s=sigma, seed=11)
    assert loop.first_lock is not None, "no lock"
    start = loop.cycles
    for k in range(cycles // 20000):
        await loop.wait_cycles(20000)
        dut._log.info("lock hold, delta/sigma %.2f: %d of %d cycles, %d drops",
                      delta_over_sigma, loop.cycles - start, cycles, loop.lock_drops)
    await loop.wait_cycles(cycles - (loop.cycles - start))
    gears = [step[1][1] for step in loop.steps if step[0] > start]
    assert loop.lock_drops == 0, "lock dropped %d times" % loop.lock_drops
    assert loop.range_err_at is None
    dut._log.info("lock hold, delta %.2f ps, sigma %.2f ps: %d cycles, no drop, %.2f %% of steps boosted",
                  delta * 1e12, sigma * 1e12, loop.cycles - start, 100 * np.mean(np.array(gears) > 0))


@cocotb.test()
async def lock_hold_sigma_wide(dut):
    await check_lock_hold(dut, 0.13, 100_000)


@cocotb.test()
async def lock_hold_sigma_narrow(dut):
    await check_lock_hold(dut, 0.58, 100_000)


# ---- disturbance in track (DR21) and the test register (DR17)

@cocotb.test()
async def reference_step_in_track(dut):
    f_ref = 150e6
    loop = await cold_start(dut, f_ref)
    assert loop.first_lock is not None
    await loop.wait_cycles(200)
    step_at = len(loop.errors)
    loop.plant.set_ref(f_ref / 1.015)
    await loop.wait_cycles(300)
    closed = loop.last_exceed(step_at, LOCK_ERROR_S)
    assert loop.lock_drops == 0, "lock dropped"
    assert closed <= 60, "|e| >= 20 ps until %d cycles after the step" % closed
    dut._log.info("+1.5 %% period step at 150 MHz: |e| < 20 ps from %d cycles on, lock held", closed)


@cocotb.test()
async def test_register_holds_track(dut):
    f_ref = 150e6
    loop = await cold_start(dut, f_ref)
    assert loop.first_lock is not None
    await loop.wait_cycles(100)
    band = loop.codes[2]
    await loop.write(ADDR_BAND, 0b1000 | band)
    await loop.write(ADDR_TEST, 0b011)
    await loop.wait_cycles(40)
    step_at = loop.cycles
    loop.plant.set_ref(f_ref / 1.01)
    await loop.wait_cycles(400)
    gears = [step[1][1] for step in loop.steps if step[0] > step_at]
    assert set(gears) == {0}, "gear left tracking: %s" % sorted(set(gears))
    assert loop.lock_drops == 0, "lock dropped with loss of lock masked"
    closed = loop.last_exceed(step_at, 0.1 * 0.01 / f_ref)
    dut._log.info("+1 %% period step, tracking gear held: within 10 %% of the step after %d cycles", closed)


# ---- register port

@cocotb.test()
async def registers_read_back(dut):
    loop = await cold_start(dut, 100e6)
    assert loop.first_lock is not None
    assert await loop.read(ADDR_ICP) == 0b01
    assert await loop.read(ADDR_DIV) == 0b00
    await loop.wait_cycles(40)
    status = await loop.read(ADDR_STATUS)
    assert status & 0b111 == 0b001 and (status >> 3) & 0xF == STATE_TRACK, "STATUS %s" % bin(status)
    band = loop.codes[2]
    assert await loop.read(ADDR_BAND) == band

    await loop.write(ADDR_ICP, 0b10)
    await loop.write(ADDR_DIV, 0b01)
    await loop.write(ADDR_TEST, 0b001)
    await loop.wait_cycles(20)
    assert (int(dut.icp.value), int(dut.div.value)) == (0b10, 0b01)
    assert await loop.read(ADDR_ICP) == 0b10
    assert await loop.read(ADDR_DIV) == 0b01
    assert await loop.read(ADDR_TEST) == 0b001
    for addr in (5, 6, 7):
        assert await loop.read(addr) == 0

    forced = (band + 1) % 8
    await loop.write(ADDR_BAND, 0b1000 | forced)
    assert await loop.wait_for(lambda l: int(l.dut.band.value) == forced, 40), "forced band not applied"
    await loop.wait_cycles(40)
    assert await loop.read(ADDR_BAND) == 0b1000 | forced
    dut._log.info("registers: writes reach clk_ctl, read back, forced band %d applied", forced)
