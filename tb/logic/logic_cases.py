import functools
import json
import os
import random
import sys
import traceback

import cocotb
import numpy as np
from cocotb.triggers import Timer

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
import checks
from model import AnalogSide, cases, load_fit
from model.search import RELEASE_CYCLES, RETRY_CYCLES, run_search, search_rule

CORNERS = [name for name in os.environ.get("LOGIC_CORNERS", "tt,ss_hot,ff_cold").split(",") if name]
RESULTS = os.environ.get("LOGIC_RESULTS", "logic_results.json")
FIT_FOLDER = os.environ.get("LOGIC_FIT_FOLDER")

CTRL, BAND, STATUS, STEP, LANE0 = 0x0, 0x1, 0x2, 0x3, 0x4
ENABLE, HOLD, BYPASS, RESTART, MANUAL = 0x01, 0x02, 0x04, 0x08, 0x10
LOCK, SEARCHING, FAIL_LOW, FAIL_HIGH, FAIL_GAP, FAIL_SEARCH, FALSE_LOCK, LOSS = (1 << n for n in range(8))
FAILURES = FAIL_LOW | FAIL_HIGH | FAIL_GAP | FAIL_SEARCH
FAILURE_BITS = {"FAIL_LOW": FAIL_LOW, "FAIL_HIGH": FAIL_HIGH, "FAIL_GAP": FAIL_GAP, "FAIL_SEARCH": FAIL_SEARCH}
TWO_PASSES = [4, 3, 2, 1, 0, 4, 3, 2, 1, 0]

LOCK_LIMIT_US = 10.0
SETTLED_PS = 5.0
SEARCH_LIMIT_CYCLES = 2000
CHECK_STATE = 3
RATES_MHZ = (400.0, 600.0, 800.0)
NEVER_STAYS_MHZ = 598.0
NEVER_STAYS_CYCLES = 3000
STOP_S = 200e-9
LOW_SUPPLY, HIGH_SUPPLY = 1.71, 1.89
# The cases that need a lower band or a lock at VC_SRCH take a slower input where no rate of the
# range sets them up. At ss_hot band 4 locks the whole range above VC_SRCH, and at tt every lock
# at VC_SRCH at 1.71 V lies below 400 MHz, while these cases test the logic at any rate.
WORKING_RATES_MHZ = (800.0, 700.0, 600.0, 500.0, 400.0)
SLOWER_RATES_MHZ = (350.0, 300.0, 250.0, 200.0)
SLOWEST_MHZ = SLOWER_RATES_MHZ[-1]


class Bench:
    """The logic closed around the model: at every clock the model runs eight input periods
    with the logic's band, preset and pump enable, and its flags drive the logic's inputs."""

    def __init__(self, dut, fit, fin_mhz, vdd=None):
        self.dut = dut
        self.fit = fit
        self.fin_mhz = fin_mhz
        self.analog = AnalogSide(fit, fin_mhz=fin_mhz, vdd=vdd)
        self.force = {}
        self.cycle = 0
        self.time_us = 0.0
        self.misses = []
        self.bands = []
        self.releases = []
        self.lanes = None
        self.lane_changes = [[] for _ in range(4)]
        self.locks = []
        self.losses = []
        self.locked_before = False

    def miss(self, text):
        self.misses.append(f"cycle {self.cycle}: {text}")

    def value(self, name):
        return int(getattr(self.dut, name).value)

    def lane(self, index):
        w = (self.value("w") >> (16 * index)) & 0xFFFF
        return (self.value("sela") >> index) & 1, (self.value("selb") >> index) & 1, w

    async def reset(self):
        for name in ("s_sign", "s_harm", "vlo", "vsrch", "vhi", "we"):
            getattr(self.dut, name).value = 0
        self.dut.addr.value = 0
        self.dut.wdata.value = 0
        self.dut.clk_logic.value = 0
        self.dut.rstn.value = 0
        await Timer(5, unit="ns")
        if self.value("preset") != 1:
            self.miss("preset low in reset")
        await self.run(3)
        self.dut.rstn.value = 1
        self.cycle = 0
        self.time_us = 0.0
        self.lanes = [self.lane(index) for index in range(4)]

        # the reset synchroniser holds the registers for two clocks after release
        await self.run(2)

    async def run(self, cycles=1):
        for _ in range(cycles):
            await self._one_cycle()

    async def _one_cycle(self):
        band, preset, pump_en = self.value("band"), self.value("preset"), self.value("pump_en")
        flags = self.analog.advance(cycles=8, band=band, preset=preset, pump_en=pump_en)
        for name, rule in self.force.items():
            forced = rule(band, flags)
            if forced is not None:
                flags[name] = forced
        for name, level in flags.items():
            getattr(self.dut, name).value = level
        half_ps = round(4 * self.analog.period * 1e12)
        self.dut.clk_logic.value = 1
        await Timer(half_ps, unit="ps")
        self.dut.clk_logic.value = 0
        await Timer(half_ps, unit="ps")
        self.cycle += 1
        self.time_us += 8 / self.fin_mhz
        self._observe(pump_en)

    def _observe(self, pump_before):
        band, preset, pump_en = self.value("band"), self.value("preset"), self.value("pump_en")
        if band > 4:
            self.miss(f"band code {band} above 4")
        if not self.bands or self.bands[-1] != band:
            self.bands.append(band)
        if preset and pump_en:
            self.miss("preset and pump enable both high")
        if self.status() & LOCK and not self.locked_before:
            self.locks.append(self.cycle)
        self.locked_before = bool(self.status() & LOCK)
        if int(self.dut.sequencer.events.value) & 2:
            self.losses.append(self.cycle)

        # every release must leave the line shorter than one period
        if pump_en and not pump_before and self.analog.period:
            self.releases.append((band, self.analog.error_ps))
            if self.analog.error_ps >= 0:
                self.miss(f"released in band {band} with the line {self.analog.error_ps:.0f} ps longer than T")

        # stepper rule on every lane at every clock
        if self.lanes is not None:
            for index in range(4):
                now = self.lane(index)
                for text in checks.step_violations(self.lanes[index], now):
                    self.miss(f"lane {index}: {text}")
                if now != self.lanes[index]:
                    self.lane_changes[index].append(self.cycle)
                self.lanes[index] = now

    async def write(self, address, data):
        self.dut.addr.value = address
        self.dut.wdata.value = data
        self.dut.we.value = 1
        await self.run()
        self.dut.we.value = 0

    async def read(self, address):
        self.dut.addr.value = address
        await self.run()
        return self.value("rdata")

    def status(self):
        """STATUS bits 0 to 5 read from the sequencer itself, with no register access."""
        return int(self.dut.sequencer.status.value)

    def ended(self):
        """Whether the search has locked or reported a failure. A reported failure keeps its
        bit through the retries, which are searches of their own."""
        status = self.status()
        return bool(status & LOCK or (status & FAILURES and not status & SEARCHING))

    async def until(self, condition, limit):
        """Runs until condition() holds, and returns the cycles it took or None at the limit."""
        for count in range(limit):
            if condition():
                return count
            await self.run()
        return None

    async def lock(self, limit=SEARCH_LIMIT_CYCLES, since=None):
        """Runs to a lock that the confirmation window keeps and returns the time from `since`
        (by default now) to its declaration in µs, with a miss if the search fails or takes
        longer than the specification's lock time."""
        start = self.time_us if since is None else since
        while True:
            cycles = await self.until(self.ended, limit)
            status = self.status()
            if cycles is None or not status & LOCK:
                self.miss(f"no lock at {self.fin_mhz:.0f} MHz, status {status:08b}, bands {self.bands}")
                return None
            took = self.time_us - start
            if await self.until(lambda: not self.status() & LOCK, RELEASE_CYCLES) is None:
                break
        if took > LOCK_LIMIT_US:
            self.miss(f"lock after {took:.2f} us")
        return took

    async def ends(self, expected_status, expected_bands=None, limit=SEARCH_LIMIT_CYCLES):
        """Runs until the search locks or reports, and checks STATUS and the bands it took."""
        await self.until(self.ended, limit)
        status = self.status()
        if status != expected_status:
            self.miss(f"status {status:08b}, {expected_status:08b} expected")
        if expected_bands is not None and self.bands != expected_bands:
            self.miss(f"bands {self.bands}, {expected_bands} expected")
        return status

    async def stop_input(self, seconds=STOP_S):
        """Stops the input, and with it clk_logic, for `seconds`, then restarts it."""
        band, preset, pump_en = self.value("band"), self.value("preset"), self.value("pump_en")
        self.analog.set_input(None)
        self.analog.advance_time(seconds, band, preset, pump_en)
        stopped_at = self.analog.vctrl
        self.analog.set_input(self.fin_mhz)
        return stopped_at

    async def settled(self, cycles=64):
        await self.run(cycles)
        if not self.analog.locked_ps(SETTLED_PS):
            self.miss(f"locked with the line {self.analog.error_ps:.1f} ps from T")


def fit_of(corner):
    if FIT_FOLDER:
        return load_fit(os.path.join(FIT_FOLDER, f"{corner}.json"))
    return load_fit(corner)


def preset_level(fit):
    return 0.66 * fit.vdd


def fin_for_delay(delay_s):
    return 1e-6 / delay_s


def working_fin(fit, highest_band=4, rates=WORKING_RATES_MHZ):
    """Highest of the rates at which the search rule locks in highest_band or a longer band,
    released at least 50 ps short of T, for the cases that need a lock and not a particular
    frequency."""
    for fin_mhz in rates:
        rule = search_rule(fit, fin_mhz)
        if (rule.outcome == "LOCK" and rule.band <= highest_band
                and fit.delay(rule.band, preset_level(fit)) <= 1e-6 / fin_mhz - 50e-12):
            return fin_mhz
    return None


def not_run(dut, fit, reason):
    bench = Bench(dut, fit, 800.0)
    bench.miss(reason)
    return bench, "not run"


async def locked_bench(dut, fit, fin_mhz=None, vdd=None, settle=False):
    """A bench reset and locked at fin_mhz, by default the working rate, and with settle
    checked within SETTLED_PS of T 64 cycles on."""
    bench = Bench(dut, fit, fin_mhz or working_fin(fit) or 800.0, vdd)
    await bench.reset()
    await bench.lock()
    if settle:
        await bench.settled()
    return bench


# lock


async def lock_at(dut, fit, fin_mhz):
    rule = search_rule(fit, fin_mhz)
    bench = Bench(dut, fit, fin_mhz)
    await bench.reset()
    if rule.outcome == "LOCK":
        took = await bench.lock(since=0.0)
        if took is not None:
            await bench.settled()
            if bench.value("band") != rule.band:
                bench.miss(f"locked in band {bench.value('band')}, the search rule gives {rule.band}")
        took_text = "none" if took is None else f"{took:.2f} us"
    else:
        bench.miss(f"no band locks {fin_mhz:.0f} MHz on this fit, the search rule gives {rule.outcome} in band {rule.band}")
        await bench.ends(FAILURE_BITS[rule.outcome])
        took_text = "none"
    search = run_search(fit, fin_mhz)
    return bench, (f"lock {took_text} in band {bench.value('band')}, model search {search.outcome} "
                   f"{search.lock_time_s * 1e6:.2f} us in band {search.band}")


async def case_lock_that_never_stays(dut, fit):
    # DR-30: with a steady input a second lock means the first one did not stay, whether it
    # was lost, moved on by the window or followed by a failure and its retry.
    rule = search_rule(fit, NEVER_STAYS_MHZ)
    bench = Bench(dut, fit, NEVER_STAYS_MHZ)
    await bench.reset()
    await bench.run(NEVER_STAYS_CYCLES)
    if len(bench.locks) > 1:
        bench.miss(f"lock declared {len(bench.locks)} times, at cycles {bench.locks[:5]}")
    status = bench.status()
    if rule.outcome == "LOCK":
        if not status & LOCK or bench.value("band") != rule.band:
            bench.miss(f"status {status:08b} in band {bench.value('band')}, a lock in band {rule.band} expected")
    elif not status & FAILURE_BITS[rule.outcome]:
        bench.miss(f"status {status:08b}, the search rule gives {rule.outcome}")
    return bench, (f"{len(bench.locks)} locks and {len(bench.losses)} losses in {NEVER_STAYS_CYCLES} cycles, "
                   f"bands {bench.bands[:12]}, status {status:08b}, the rule gives {rule.outcome} in band {rule.band}")


# inputs outside the bands


async def case_below_every_band(dut, fit):
    bench = Bench(dut, fit, cases.below_every_band_mhz(fit))
    await bench.reset()
    status = await bench.ends(FAIL_LOW, TWO_PASSES)
    await bench.run(50)
    if bench.value("pump_en") or not bench.value("preset") or bench.value("band") != 0:
        bench.miss("the failed search did not stay preset in band 0")
    return bench, f"{bench.fin_mhz:.0f} MHz, bands {bench.bands}, status {status:08b}"


async def case_above_every_band(dut, fit):
    bench = Bench(dut, fit, cases.above_every_band_mhz(fit))
    await bench.reset()
    status = await bench.ends(FAIL_HIGH, [4])
    if bench.releases:
        bench.miss(f"released {bench.releases}")
    return bench, f"{bench.fin_mhz:.0f} MHz, bands {bench.bands}, status {status:08b}"


async def case_band_gap(dut, fit):
    gapped, fin_mhz = cases.with_band_gap(fit, 3)
    bench = Bench(dut, gapped, fin_mhz)
    await bench.reset()
    status = await bench.ends(FAIL_GAP, [4, 3, 2, 4, 3, 2])
    return bench, f"gap between bands 2 and 3 at {fin_mhz:.0f} MHz, bands {bench.bands}, status {status:08b}"


async def case_timeout_in_band_0(dut, fit):
    # Bands 4 to 1 are made to run below VC_SRCH, and band 0 reads harmonic lock throughout.
    bench = Bench(dut, fit, fin_for_delay(1.1 * fit.delay(0, preset_level(fit))))
    bench.force["vsrch"] = lambda band, flags: 1 if band > 0 and bench.value("pump_en") else 0
    bench.force["vlo"] = lambda band, flags: 0
    bench.force["s_harm"] = lambda band, flags: 1 if band == 0 else 0
    await bench.reset()
    status = await bench.ends(FAIL_SEARCH, TWO_PASSES, 4 * SEARCH_LIMIT_CYCLES)
    return bench, f"bands {bench.bands}, status {status:08b}"


async def case_manual_band_above_period(dut, fit):
    for fin_mhz in (800.0, 700.0, 600.0, 500.0, 400.0):
        period = 1e-6 / fin_mhz
        longer = [band for band in range(5) if period < fit.delay(band, preset_level(fit)) < 2 * period]
        if longer:
            break
    else:
        return not_run(dut, fit, "no band is between T and 2T at VC_PRE from 400 to 800 MHz")
    manual_band = max([band for band in longer if band < 4] or longer)
    bench = Bench(dut, fit, fin_mhz)
    await bench.reset()
    await bench.write(BAND, manual_band)
    await bench.write(CTRL, ENABLE | MANUAL)
    await bench.run(2)
    status = await bench.ends(FAIL_HIGH)
    if bench.value("band") != manual_band:
        bench.miss(f"band {bench.value('band')}, manual band {manual_band} expected")
    if any(band == manual_band for band, error in bench.releases):
        bench.miss(f"released in manual band {manual_band}")

    # back to the search, which locks where the fit has a band for the input
    await bench.write(CTRL, ENABLE)
    await bench.run(2)
    if working_fin(fit) == fin_mhz:
        await bench.lock()
    return bench, f"{fin_mhz:.0f} MHz, manual band {manual_band}, status {status:08b}"


async def case_failure_retried(dut, fit):
    # DR-31: a reported failure keeps its status and is retried, so a recovered input locks.
    fin_mhz = working_fin(fit)
    if fin_mhz is None:
        return not_run(dut, fit, "no band locks from 400 to 800 MHz")
    bench = Bench(dut, fit, cases.below_every_band_mhz(fit))
    await bench.reset()
    await bench.ends(FAIL_LOW)
    reported = bench.cycle
    bench.analog.set_input(fin_mhz)
    bench.fin_mhz = fin_mhz
    waited = await bench.until(lambda: bench.value("preset") == 0 or bench.value("band") != 0, 2 * RETRY_CYCLES)
    if waited is None or abs(bench.cycle - reported - RETRY_CYCLES) > 2:
        bench.miss(f"retried {waited} cycles after the report, {RETRY_CYCLES} expected")
    if not bench.status() & FAIL_LOW:
        bench.miss("FAIL_LOW cleared by the retry")
    took = await bench.lock(since=bench.time_us)
    status = await bench.read(STATUS)
    if status & FAILURES:
        bench.miss(f"status {status:08b} after the retry locked")
    return bench, (f"retried {waited} cycles after FAIL_LOW, lock at {fin_mhz:.0f} MHz "
                   f"{took and round(took, 2)} us after the retry began")


# monitor


async def case_forced_harmonic_lock(dut, fit):
    bench = await locked_bench(dut, fit)

    # harmonic reading after lock
    bench.force["s_harm"] = lambda band, flags: 1
    await bench.run(12)
    bench.force.clear()
    if bench.status() & LOCK:
        bench.miss("lock held through 12 cycles of harmonic reading")
    if not await bench.read(STATUS) & LOSS:
        bench.miss("loss of lock not flagged")
    await bench.write(STATUS, LOSS)
    await bench.lock()

    # harmonic reading in the false-lock check
    await bench.write(CTRL, ENABLE | RESTART)
    bench.force["s_harm"] = lambda band, flags: 1 if int(dut.sequencer.state.value) == CHECK_STATE else None
    await bench.until(lambda: bench.value("preset") == 0, SEARCH_LIMIT_CYCLES)
    await bench.until(lambda: int(dut.sequencer.state.value) == CHECK_STATE, SEARCH_LIMIT_CYCLES)
    await bench.run(8)
    bench.force.clear()
    status = await bench.read(STATUS)
    if not status & FALSE_LOCK or status & LOCK:
        bench.miss(f"status {status:08b} after a harmonic reading in the check")
    await bench.lock()
    await bench.settled()
    return bench, f"bands {bench.bands}"


async def case_loss_filter(dut, fit):
    # DR-34: s_harm held for 7 cycles, for 7, 1 clean and 7, and for 8.
    bench = await locked_bench(dut, fit)
    for pattern, lost in (((7,), False), ((7, 1, 7), False), ((8,), True)):
        await bench.write(STATUS, LOSS | FALSE_LOCK)
        for index, cycles in enumerate(pattern):
            level = 1 if index % 2 == 0 else 0
            bench.force["s_harm"] = lambda band, flags, level=level: level
            await bench.run(cycles)
        bench.force.clear()
        await bench.run(4)
        status = await bench.read(STATUS)
        if bool(status & LOSS) != lost or bool(status & LOCK) == lost:
            bench.miss(f"status {status:08b} after s_harm held {pattern} cycles")
        if lost:
            await bench.lock()
        else:
            await bench.run(20)
    return bench, f"bands {bench.bands}, losses at cycles {bench.losses}"


async def case_input_stopped(dut, fit):
    bench = await locked_bench(dut, fit)
    stopped_at = await bench.stop_input()
    restarted = bench.time_us
    if await bench.until(lambda: not bench.status() & LOCK, 20) is None:
        bench.miss("lock held after the input stopped")
    took = await bench.lock(since=restarted)
    if took is not None:
        await bench.settled()
    return bench, f"vctrl {stopped_at:.3f} V after 200 ns stopped, relock {took and round(took, 2)} us"


async def stopped_while_settling(dut, fit, fin_mhz):
    # DR-31: the input stops for 200 ns three cycles after the selected band's release.
    rule = search_rule(fit, fin_mhz)
    if rule.outcome != "LOCK":
        return not_run(dut, fit, f"no band locks {fin_mhz:.0f} MHz on this fit, the search rule gives {rule.outcome}")
    bench = Bench(dut, fit, fin_mhz)
    await bench.reset()
    released = await bench.until(lambda: bench.value("band") == rule.band and bench.value("pump_en"),
                                 SEARCH_LIMIT_CYCLES)
    if released is None:
        bench.miss(f"band {rule.band} never released, bands {bench.bands}")
        return bench, "not stopped"
    await bench.run(3)
    stopped_at = await bench.stop_input()
    restarted = bench.time_us
    took = await bench.lock(since=restarted)
    if took is not None:
        await bench.settled()
    status = await bench.read(STATUS)
    return bench, (f"{fin_mhz:.0f} MHz stopped in band {rule.band}, vctrl {stopped_at:.3f} V, bands {bench.bands}, "
                   f"relock {took and round(took, 2)} us in band {bench.value('band')}, status {status:08b}")


async def supply_moved(dut, fit, fin_mhz, vdd, moved_vdd):
    bench = await locked_bench(dut, fit, fin_mhz, vdd, settle=True)
    locked_at = bench.analog.vctrl
    bench.analog.set_supply(moved_vdd)
    await bench.run(200)
    status = await bench.read(STATUS)
    if status & (LOSS | FALSE_LOCK) or not status & LOCK:
        bench.miss(f"status {status:08b} after the supply moved to {moved_vdd:.2f} V")
    return bench, (f"{bench.fin_mhz:.0f} MHz in band {bench.value('band')}, vctrl {locked_at:.3f} V at lock, "
                   f"{bench.analog.vctrl:.3f} V at {moved_vdd:.2f} V, vlo trip {fit.trip('vlo', moved_vdd):.3f} V")


async def case_supply_step(dut, fit):
    return await supply_moved(dut, fit, None, None, 1.05 * fit.vdd)


async def case_supply_step_at_search_edge(dut, fit):
    # DR-17: a lock 15 mV above VC_SRCH at the corner's supply, then a step of +5 %.
    edge = cases.search_edge_lock_or_slower(fit, above=0.015, slowest=SLOWEST_MHZ)
    if edge is None:
        return not_run(dut, fit, f"no band locks 15 mV above VC_SRCH from {SLOWEST_MHZ:.0f} to 800 MHz")
    return await supply_moved(dut, fit, edge[1], None, 1.05 * fit.vdd)


async def case_supply_drift(dut, fit):
    # DR-37: a lock 1 mV above VC_SRCH at 1.71 V, then the supply moved to 1.89 V.
    edge = cases.search_edge_lock_or_slower(fit, vdd=LOW_SUPPLY, above=0.001, slowest=SLOWEST_MHZ)
    if edge is None:
        return not_run(dut, fit, f"no band locks 1 mV above VC_SRCH at {LOW_SUPPLY} V from {SLOWEST_MHZ:.0f} "
                       "to 800 MHz")
    return await supply_moved(dut, fit, edge[1], LOW_SUPPLY, HIGH_SUPPLY)


# modes and registers


async def case_hold_and_bypass(dut, fit):
    bench = await locked_bench(dut, fit)

    # bypass in and out while locked
    await bench.write(CTRL, ENABLE | BYPASS)
    await bench.run(2)
    if bench.value("byp") != 1:
        bench.miss("byp low with bypass set")
    await bench.write(CTRL, ENABLE)
    await bench.run(2)
    if bench.value("byp") != 0 or not bench.status() & LOCK:
        bench.miss("bypass out disturbed the lock or left byp high")

    await bench.write(CTRL, ENABLE | RESTART)
    held_band = await hold_where(bench, lambda: bench.value("pump_en") == 1)
    return bench, f"held in band {held_band}, bands after hold {bench.bands}"


async def case_hold_in_lower_band(dut, fit):
    # DR-34: hold entered while band 3 or 2 settles.
    fin_mhz = (working_fin(fit, highest_band=2) or working_fin(fit, highest_band=3)
               or working_fin(fit, highest_band=2, rates=SLOWER_RATES_MHZ)
               or working_fin(fit, highest_band=3, rates=SLOWER_RATES_MHZ))
    if fin_mhz is None:
        return not_run(dut, fit, f"no rate from {SLOWEST_MHZ:.0f} to 800 MHz locks in band 3 or lower")
    bench = Bench(dut, fit, fin_mhz)
    await bench.reset()
    held_band = await hold_where(bench, lambda: bench.value("pump_en") == 1 and bench.value("band") in (2, 3))
    if held_band not in (2, 3):
        bench.miss(f"hold entered in band {held_band}")
    return bench, f"{fin_mhz:.0f} MHz, held in band {held_band}, bands after hold {bench.bands}"


async def hold_where(bench, condition):
    """Enters hold where condition() first holds, checks that the band and pump stay frozen
    for 40 cycles, and leaves hold for a full search and a lock."""
    await bench.until(condition, SEARCH_LIMIT_CYCLES)
    await bench.write(CTRL, ENABLE | HOLD)
    held_band = bench.value("band")
    for _ in range(40):
        await bench.run()
        if bench.value("pump_en") or bench.value("band") != held_band:
            bench.miss("pump enabled or band moved in hold")
            break
    bench.bands.clear()
    await bench.write(CTRL, ENABLE)
    await bench.run(2)
    if bench.value("band") != 4 or not bench.value("preset"):
        bench.miss(f"leaving hold gave band {bench.value('band')} preset {bench.value('preset')}")
    await bench.lock()
    await bench.settled()
    return held_band


async def case_hold_with_drift(dut, fit):
    bench = await locked_bench(dut, fit, settle=True)
    await bench.write(CTRL, ENABLE | HOLD)
    locked_at = bench.analog.vctrl

    # Leakage is raised to 200 nA so that 2 us of hold drifts as far as milliseconds at 125 °C would.
    bench.analog.set_leakage(2e-7)
    await bench.run(200)
    if bench.value("pump_en"):
        bench.miss("pump enabled in hold")
    drift = bench.analog.vctrl - locked_at
    bench.analog.set_leakage(0.0)
    bench.bands.clear()
    releases = len(bench.releases)
    await bench.write(CTRL, ENABLE)
    await bench.run(1)
    if bench.status() & LOCK:
        bench.miss("lock still set after leaving hold")
    if bench.value("band") != 4 or not bench.value("preset"):
        bench.miss("leaving hold did not start a full search at band 4")
    await bench.lock()
    await bench.settled()
    if len(bench.releases) == releases:
        bench.miss("no release after hold")
    release = f"{bench.releases[-1][1]:.0f} ps" if bench.releases else "never"
    return bench, f"{bench.fin_mhz:.0f} MHz, drift {drift * 1e3:.0f} mV in hold, line {release} from T at release"


async def case_register_writes_searching(dut, fit):
    bench = Bench(dut, fit, working_fin(fit) or 800.0)
    await bench.reset()
    await bench.run(4)
    if not bench.status() & SEARCHING:
        bench.miss("not searching after reset")
    writes = [(STEP, 0x03), (LANE0, 0x15), (LANE0 + 1, 0x2A), (LANE0 + 2, 0x3F), (LANE0 + 3, 0x01),
              (BAND, 0x02), (CTRL, ENABLE)]
    for address, data in writes:
        await bench.write(address, data)
    expected = {CTRL: ENABLE, BAND: 0x20, STEP: 0x03, LANE0: 0x15, LANE0 + 1: 0x2A}
    for address, data in expected.items():
        value = await bench.read(address)
        if address == BAND:
            value &= 0x70
        elif address >= LANE0:
            value &= 0x3F
        if value != data:
            bench.miss(f"register {address} reads {value:02x}, {data:02x} written")
    await bench.write(BAND, 0x07)
    if (await bench.read(BAND)) & 0x70 != 0x40:
        bench.miss("manual band code 7 not saturated to 4")
    if (await bench.read(STATUS)) & SEARCHING == 0 and not bench.status() & LOCK:
        bench.miss("STATUS does not show the search")
    await bench.lock()
    if bench.bands != sorted(bench.bands, reverse=True):
        bench.miss(f"the writes restarted the search: bands {bench.bands}")
    await bench.run(300)
    for lane, target in enumerate((0x15, 0x2A, 0x3F, 0x01)):
        if bench.lane(lane) != checks.lane_state(target):
            bench.miss(f"lane {lane} at {bench.lane(lane)}, code {target} expected")
    await bench.write(CTRL, 0)
    await bench.run(3)
    if bench.status() or not bench.value("preset"):
        bench.miss("disable did not preset and clear the status")
    await bench.write(CTRL, ENABLE)
    await bench.lock()
    return bench, f"bands {bench.bands}"


async def case_register_writes_lower_band(dut, fit):
    # DR-34: BAND and CTRL written while the search settles in band 3 or lower.
    fin_mhz = working_fin(fit, highest_band=3) or working_fin(fit, highest_band=3, rates=SLOWER_RATES_MHZ)
    if fin_mhz is None:
        return not_run(dut, fit, f"no rate from {SLOWEST_MHZ:.0f} to 800 MHz locks in band 3 or lower")
    bench = Bench(dut, fit, fin_mhz)
    await bench.reset()
    await bench.until(lambda: bench.value("band") <= 3 and bench.value("pump_en") == 1, SEARCH_LIMIT_CYCLES)
    written_in = bench.value("band")
    await bench.write(BAND, 0x01)
    await bench.write(CTRL, ENABLE | BYPASS)
    await bench.write(CTRL, ENABLE)
    await bench.lock()
    if bench.bands != sorted(bench.bands, reverse=True):
        bench.miss(f"the writes restarted the search: bands {bench.bands}")
    if bench.value("band") != search_rule(fit, fin_mhz).band:
        bench.miss(f"locked in band {bench.value('band')}, the search rule gives {search_rule(fit, fin_mhz).band}")
    return bench, f"{fin_mhz:.0f} MHz, written in band {written_in}, bands {bench.bands}"


async def case_lane_codes(dut, fit):
    bench = Bench(dut, fit, working_fin(fit) or 800.0)
    await bench.reset()
    visited = [set() for _ in range(4)]
    moves = 0

    async def move(lane, target, interval):
        nonlocal moves
        start = checks.lane_phase(*bench.lane(lane))
        await bench.write(STEP, interval)
        await bench.write(LANE0 + lane, target)
        path = [start]
        for _ in range(40 * (interval + 1) + 20):
            await bench.run()
            code = checks.lane_phase(*bench.lane(lane))
            if code != path[-1]:
                path.append(code)
            if bench.lane(lane) == checks.lane_state(code):
                visited[lane].add(code)
        moves += 1
        expected = checks.short_distance(start, target)
        direction = 1 if expected >= 0 else -1
        steps = [checks.short_distance(a, b) for a, b in zip(path, path[1:])]
        if bench.lane(lane) != checks.lane_state(target):
            bench.miss(f"lane {lane} ended at {bench.lane(lane)}, code {target} expected")
        if len(steps) != abs(expected) or any(step != direction for step in steps):
            bench.miss(f"lane {lane} moved {start} to {target} by {steps}")
        if not (await bench.read(LANE0 + lane)) & 0x80:
            bench.miss(f"lane {lane} not reported settled")

    # every code upward and downward, 63 to 0 included
    for code in list(range(1, 64)) + [0]:
        await move(0, code, 0)
    for code in list(range(63, -1, -1)):
        await move(1, code, 0)
    for lane, targets in ((2, (63, 0, 31, 32, 47, 48, 16, 15)), (3, (40, 5, 60, 20, 52, 0))):
        for target in targets:
            await move(lane, target, 2)

    # spacing of steps at STEP = 2
    changes = bench.lane_changes[3]
    if changes and min(b - a for a, b in zip(changes, changes[1:])) < 3:
        bench.miss("lane 3 stepped faster than once every three cycles")
    for lane in (0, 1):
        if len(visited[lane]) != 64:
            bench.miss(f"lane {lane} passed {len(visited[lane])} of 64 codes")

    # targets changed in mid-move, every lane at once, from a fixed seed
    chooser = random.Random(1)
    await bench.write(STEP, 0)
    targets = [0] * 4
    for _ in range(60):
        lane = chooser.randrange(4)
        targets[lane] = chooser.randrange(64)
        await bench.write(LANE0 + lane, targets[lane])
        await bench.run(chooser.randrange(1, 6))
    await bench.run(40)
    for lane in range(4):
        if bench.lane(lane) != checks.lane_state(targets[lane]):
            bench.miss(f"lane {lane} ended at {bench.lane(lane)} after mid-move changes, code {targets[lane]} expected")
    return bench, f"{moves} moves, then 60 targets changed in mid-move"


# review cases


async def case_lock_below_search(dut, fit):
    # DR-16: band k settles 10 to 30 mV below VC_SRCH, with a positive static error from
    # leakage. The line there must be longer than anywhere above VC_SRCH by twice the lock
    # tolerance, or band k would hold a lock as good above VC_SRCH, as a flat curve does.
    window = np.linspace(fit.trip("vsrch"), preset_level(fit), 50)
    chosen = None
    for low, high in ((400.0, 800.0), (SLOWEST_MHZ, 400.0)):
        for band in range(4, 0, -1):
            for below in (0.010, 0.020, 0.030):
                period = fit.delay(band, fit.trip("vsrch") - below)
                if (chosen is None and low <= fin_for_delay(period) <= high
                        and period > max(fit.delay(band, level) for level in window) + 2e-12 * SETTLED_PS
                        and fit.delay(band - 1, preset_level(fit)) < period < fit.delay(band - 1, fit.trip("vsrch"))):
                    chosen = band, below, period
    if chosen is None:
        return not_run(dut, fit, f"no band from {SLOWEST_MHZ:.0f} to 800 MHz has a lock point just below VC_SRCH")
    band, below, period = chosen
    bench = Bench(dut, fit, fin_for_delay(period))
    bench.analog.set_leakage(2e-8)
    low_rail = []

    def watch_vlo(present, flags):
        if present == band and flags["vlo"]:
            low_rail.append(bench.cycle)
        return None

    bench.force["vlo"] = watch_vlo
    await bench.reset()
    await bench.lock()
    await bench.settled()
    if bench.value("band") != band - 1:
        bench.miss(f"locked in band {bench.value('band')}, band {band - 1} expected")
    if low_rail:
        bench.miss(f"vlo read in band {band}, so vsrch alone was not tested")
    return bench, (f"{bench.fin_mhz:.0f} MHz, band {band} {below * 1e3:.0f} mV below VC_SRCH, "
                   f"bands {bench.bands}, static error {bench.analog.error_ps:.1f} ps")


async def case_band_0_between_trips(dut, fit):
    # DR-21: band 0 settles between the vlo trip and VC_SRCH.
    level = (fit.trip("vlo") + fit.trip("vsrch")) / 2
    bench = Bench(dut, fit, fin_for_delay(fit.delay(0, level)))
    await bench.reset()
    vlo_seen = []

    def watch_vlo(band, flags):
        if band == 0 and flags["vlo"]:
            vlo_seen.append(bench.cycle)
        return None

    bench.force["vlo"] = watch_vlo
    status = await bench.ends(FAIL_LOW)
    return bench, f"{bench.fin_mhz:.0f} MHz, bands {bench.bands}, vlo read {len(vlo_seen)} times in band 0"


def per_rate(prefix, function):
    return [(f"{prefix}_{rate:.0f}", functools.partial(function, fin_mhz=rate)) for rate in RATES_MHZ]


CASES = [
    *per_rate("lock", lock_at), case_lock_that_never_stays, case_below_every_band,
    case_above_every_band, case_band_gap, case_timeout_in_band_0, case_manual_band_above_period,
    case_failure_retried, case_forced_harmonic_lock, case_loss_filter, case_input_stopped,
    *per_rate("stopped_settling", stopped_while_settling), case_hold_and_bypass,
    case_hold_in_lower_band, case_register_writes_searching, case_register_writes_lower_band, case_lane_codes,
    case_lock_below_search, case_supply_step, case_supply_step_at_search_edge, case_supply_drift,
    case_hold_with_drift, case_band_0_between_trips,
]


@cocotb.test()
async def all_cases(dut):
    results = []
    for corner in CORNERS:
        try:
            fit = fit_of(corner)
        except ValueError as error:
            results.append({"corner": corner, "case": "fit", "passed": False, "detail": str(error), "misses": []})
            continue
        for case in CASES:
            name, case = case if isinstance(case, tuple) else (case.__name__.removeprefix("case_"), case)
            try:
                bench, detail = await case(dut, fit)
                misses = bench.misses
            except Exception as error:
                detail = "".join(traceback.format_exception_only(error)).strip()
                misses = [f"raised {detail}"]
            results.append({"corner": corner, "case": name, "passed": not misses, "detail": detail,
                            "misses": misses[:20]})
            with open(RESULTS, "w") as handle:
                json.dump({"complete": False, "results": results}, handle, indent=1)
    with open(RESULTS, "w") as handle:
        json.dump({"complete": True, "results": results}, handle, indent=1)
