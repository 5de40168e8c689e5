"""Closed loop of the control RTL around the loop model"""
import numpy as np
from cocotb import start_soon
from cocotb.triggers import ClockCycles, Event, FallingEdge, Timer

import measures
from model.loop import Plant

# tsamp's outputs settle this long after clk_ctl rises
SAMPLER_DELAY_PS = 300
# cklos raises `lost` after this long without clk_ctl edges
LOST_AFTER_S = 1e-6
# and lowers it after this many clk_ctl edges once they return
LOST_RECOVER_EDGES = 4
HOST_PERIOD_PS = 21_130
STATE_NAMES = ("v_fast", "v_mid", "search", "acquire", "track")
STATE_SEARCH = 2


def ps(seconds):
    return max(1, int(round(seconds * 1e12)))


class Loop:
    """clk_ctl = f_ref / 2, the plant advanced one reference cycle at a time."""

    def __init__(self, dut, params, f_ref_hz, duty=0.5, sigma_s=None, seed=1, vctrl0=None,
                 sampling_jitter_s=0.0):
        self.dut = dut
        self.params = params
        self.duty = duty
        self.sigma_s = sigma_s
        self.seed = seed
        self.plant = Plant(params, f_ref_hz, duty=duty, sigma_s=sigma_s, seed=seed, vctrl0=vctrl0)
        self.sampling_jitter_s = sampling_jitter_s
        self.rng = np.random.default_rng(seed + 7919)

        self.cycles = 0
        self.released_at = None
        self.sample = (0, 0, 0, 0)
        self.codes = (1, 3, 4, 1)
        self.hooks = []
        self.waiters = []
        self.stop_request = None
        self.stop_done = None
        self.recover_edges = 0
        self.restored_at = None
        self.host_ready = False
        self.tasks = []

        # per reference cycle
        self.errors = []
        self.ups = []
        self.dns = []
        self.lock_trace = []

        # per clk_ctl cycle
        self.steps = []

        # trace of the search and the gear ladder
        self.trace_state = None
        self.search_samples = []
        self.dead_logged = False

        self.first_lock = None
        self.lock_drops = 0
        self.range_err_at = None
        self.range_err_band = None
        self.locked = False

    # clocks and reset
    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 1
        dut.lost.value = 0
        for name in ("su", "sd", "shl", "shs", "host_we"):
            getattr(dut, name).value = 0
        dut.host_addr.value = 0
        dut.host_wdata.value = 0
        dut.clk_ctl.value = 0
        dut.host_clk.value = 0
        await Timer(1, "ns")
        dut.rst_n.value = 0
        self.tasks = [start_soon(self._clock()), start_soon(self._host_clock())]
        await self.wait_cycles(2 * reset_cycles)
        await Timer(ps(self.plant.period / 2), "ps")
        dut.rst_n.value = 1
        self.released_at = self.cycles
        self.host_ready = False
        dut._log.info("loop: reset released at %.1f MHz, duty %.0f %%", 1e-6 / self.plant.period,
                      100 * self.duty)

    def stop(self):
        """Stop both clocks, so another loop can take over the same DUT."""
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    async def _host_clock(self):
        half = HOST_PERIOD_PS // 2
        while True:
            self.dut.host_clk.value = 1
            await Timer(half, "ps")
            self.dut.host_clk.value = 0
            await Timer(HOST_PERIOD_PS - half, "ps")

    async def _clock(self):
        dut = self.dut
        while True:
            if self.stop_request is not None:
                await self._stopped(*self.stop_request)

            period = self.plant.period

            # clk_ctl is tap2 / 2, and the line passes no edge until its bias reaches v_slow
            if not self.plant.running:
                await Timer(ps(period), "ps")
                self._dead_cycle()
                continue

            dut.clk_ctl.value = 1
            await Timer(SAMPLER_DELAY_PS, "ps")
            if self.recover_edges:
                self.recover_edges -= 1
                if self.recover_edges == 0:
                    dut.lost.value = 0
            su, sd, shl, shs = self.sample
            dut.su.value = su
            dut.sd.value = sd
            dut.shl.value = shl
            dut.shs.value = shs
            self._step()
            await Timer(ps(period) - SAMPLER_DELAY_PS, "ps")
            dut.clk_ctl.value = 0
            await Timer(ps(period), "ps")

    def _step(self):
        """Read the codes, advance the plant by the two reference cycles of this clk_ctl cycle."""
        dut = self.dut
        codes = (int(dut.preset.value), int(dut.gear.value), int(dut.band.value), int(dut.icp.value))
        lock = int(dut.lock.value)
        range_err = int(dut.range_err.value)
        self.codes = codes
        self._trace(codes)
        for hook in list(self.hooks):
            hook(self)

        if lock and not self.locked:
            if self.first_lock is None and self.released_at is not None:
                self.first_lock = self.cycles - self.released_at
                dut._log.info("loop: lock after %d reference cycles in band %d", self.first_lock, codes[2])
        if self.locked and not lock:
            self.lock_drops += 1
            dut._log.info("loop: lock dropped at reference cycle %d", self.cycles)
        self.locked = bool(lock)
        if range_err and self.range_err_at is None:
            self.range_err_at = self.cycles
            self.range_err_band = codes[2]
            dut._log.info("loop: range_err at reference cycle %d in band %d", self.cycles, codes[2])

        up = dn = False
        for _ in range(2):
            up, dn = self.plant.cycle(*codes)
            self.cycles += 1
            self.errors.append(self.plant.e_s)
            self.ups.append(up)
            self.dns.append(dn)
            self.lock_trace.append(lock)
        shl, shs = self._harmonic()
        self.sample = (int(up), int(dn), int(shl), int(shs))
        self.steps.append((self.cycles, codes, lock, range_err))
        self._wake()

    def _dead_cycle(self):
        """One reference cycle with the line stopped: the preset acts, the logic sees no edge."""
        dut = self.dut
        codes = (int(dut.preset.value), int(dut.gear.value), int(dut.band.value), int(dut.icp.value))
        if not self.dead_logged:
            self.dead_logged = True
            dut._log.info("loop: line stopped (vctrl %.3f V below v_slow), clk_ctl held", self.plant.vctrl)
        up, dn = self.plant.cycle(*codes)
        self.cycles += 1
        self.errors.append(self.plant.e_s)
        self.ups.append(up)
        self.dns.append(dn)
        self.lock_trace.append(int(dut.lock.value))
        if self.plant.running:
            self.dead_logged = False
            dut._log.info("loop: line runs from reference cycle %d, clk_ctl starts", self.cycles)
        self._wake()

    def _wake(self):
        for waiter in list(self.waiters):
            predicate, limit, event = waiter
            if predicate(self) or self.cycles >= limit:
                self.waiters.remove(waiter)
                event.set()

    def _trace(self, codes):
        """Log each search step with the samples it read, and each change of state or gear."""
        dut = self.dut
        try:
            state = int(dut.sequencer.state.value)
        except (AttributeError, ValueError):
            return
        previous = self.trace_state
        since = self.cycles - (self.released_at or 0)
        step_over = previous is not None and (codes[2] != previous[2] or state != STATE_SEARCH)
        if step_over and previous[0] == STATE_SEARCH:
            self._log_search_step(previous[2], since)
        if state == STATE_SEARCH:
            self.search_samples.append(self.sample)
        if previous is None or (state, codes[1]) != (previous[0], previous[1]):
            name = STATE_NAMES[state] if state < len(STATE_NAMES) else str(state)
            dut._log.info("loop: cycle %d: %s, preset %d, gear %d, band %d, e %.1f ps",
                          since, name, codes[0], codes[1], codes[2], self.plant.e_s * 1e12)
        self.trace_state = (state, codes[1], codes[2])

    def _log_search_step(self, band, since):
        """One search step: the samples of its clk_ctl cycles (the first is the previous band's)."""
        samples = self.search_samples
        self.search_samples = []
        read = " ".join("%d%d%d%d" % s for s in samples)
        votes = samples[-3:]
        self.dut._log.info("loop: cycle %d: search tried band %d, su sd shl shs %s, "
                           "voted su %d sd %d shl %d shs %d", since, band, read,
                           *(sum(s[k] for s in votes) for k in range(4)))

    def _harmonic(self):
        # The model takes the sampler's clock delay as fixed; jitter it for each sample.
        if not self.sampling_jitter_s:
            return self.plant.harmonic()
        p = self.plant.p
        base = p.tsamp_delay_s
        p.tsamp_delay_s = base + self.rng.normal(0.0, self.sampling_jitter_s)
        try:
            return self.plant.harmonic()
        finally:
            p.tsamp_delay_s = base

    # the reference stopped
    async def stop_reference(self, duration_s, level):
        self.stop_done = Event()
        self.stop_request = (duration_s, level)
        await self.stop_done.wait()

    async def _stopped(self, duration_s, level):
        dut = self.dut
        self.stop_request = None
        dut._log.info("loop: reference stopped %s for %.1f us", "high" if level else "low", duration_s * 1e6)
        before = min(duration_s, LOST_AFTER_S)
        await Timer(ps(before), "ps")
        self.plant.hold(before, level)
        if duration_s > LOST_AFTER_S:
            dut.lost.value = 1
            await Timer(1, "ns")
            self.plant.hold(duration_s - LOST_AFTER_S, level, preset=int(dut.preset.value))
            await Timer(ps(duration_s - LOST_AFTER_S) - 1000, "ps")
            self.recover_edges = LOST_RECOVER_EDGES
        self.restored_at = self.cycles
        dut._log.info("loop: reference restored")
        self.stop_done.set()

    # waiting
    async def wait_for(self, predicate, max_cycles):
        """Run until predicate(loop) holds or max_cycles more reference cycles pass."""
        event = Event()
        self.waiters.append((predicate, self.cycles + max_cycles, event))
        await event.wait()
        return predicate(self)

    async def wait_cycles(self, n):
        target = self.cycles + n
        await self.wait_for(lambda loop: loop.cycles >= target, n)

    # host port
    async def _host_reset_done(self):
        # The port's reset releases on the second host_clk edge after rst_n; a write before that is lost.
        if not self.host_ready:
            await ClockCycles(self.dut.host_clk, 3)
            self.host_ready = True

    async def write(self, addr, data):
        dut = self.dut
        await self._host_reset_done()
        await FallingEdge(dut.host_clk)
        dut.host_addr.value = addr
        dut.host_wdata.value = data
        dut.host_we.value = 1
        await FallingEdge(dut.host_clk)
        dut.host_we.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.host_clk)
        dut.host_addr.value = addr
        await Timer(1, "ns")
        return int(dut.host_rdata.value)

    # measures
    def settled(self, cycles=32, limit_s=20e-12):
        return measures.settled(self.errors, self.ups, self.dns, cycles, limit_s)

    def worst_error(self, start, stop=None):
        return measures.worst_error(self.errors, start, stop)

    def last_exceed(self, start, limit_s):
        return measures.last_exceed(self.errors, start, limit_s)
