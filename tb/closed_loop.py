"""riolock logic around the loop model"""

import json
import math
import os
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from riolock.model import Loop
from riolock.params import Params

TREF_PS = 2500
RELEASE_PS = 21_300
LOCK_LIMIT_NS = 3000
SETTLED_NS = 300
VCTRL_TOLERANCE = 0.005
TARGET_COUNT = 32
OUTPUTS = ("enable", "hold", "band", "swallow", "lock", "read_data", "clk_ctl")

# register map
CONTROL, DIVIDE, BAND, STATUS = range(4)
LOCK_BIT, LOST_BIT, FAILED_BIT, REFUSED_BIT = 0x01, 0x02, 0x04, 0x08
DETECT_STATE = 8


def level(handle):
    """Integer value of a signal, or None while any bit is unknown."""
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


class Bench:
    """The logic, its clocks and the model loop, advanced one reference cycle at a time."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case["name"]
        self.params_path = case["params"]
        self.params = Params.from_toml(self.params_path)
        self.n = int(case["n"])
        self.options = case.get("options", {})
        self.force_hold = bool(self.options.get("force_hold"))
        self.result_path = Path(case["record"])
        self.loop = Loop(self.params, n=self.n)
        self.origin = 0
        self.checks = []
        self.figures = {}
        self.controls = None
        self.release_ps = None
        self.history = []
        self.unknown = set()
        self.wide_pulses = 0
        self.lock_rises = []
        self.lock_falls = []
        self.log = dut._log

    # bookkeeping
    def say(self, text):
        self.log.info(f"{self.case}: {text}")

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": detail})
        self.say(f"{'pass' if passed else 'FAIL'} {name} {detail}")

    def now_ps(self):
        """Time since this case's first reference edge, which is the model's time zero."""
        return int(round(get_sim_time("ps"))) - self.origin

    def write_result(self, error=None):
        self.figures["unknown_output_bits"] = len(self.unknown)
        record = {"case": self.case, "n": self.n, "params": self.params_path, "checks": self.checks,
                  "figures": self.figures, "error": error, "complete": error is None}
        self.result_path.write_text(json.dumps(record, indent=1))

    # clocks, reset and the loop
    async def start(self):
        dut = self.dut
        for name in ("clk_div", "wide", "below", "above", "write_enable"):
            getattr(dut, name).value = 0
        dut.address.value = 0
        dut.write_data.value = 0
        dut.reset_n.value = 0
        dut.clk_ref.value = 0

        # start on a whole reference period, so that the model's edges fall at k * Tref
        absolute = int(round(get_sim_time("ps")))
        await Timer(TREF_PS - absolute % TREF_PS + TREF_PS, unit="ps")
        self.origin = int(round(get_sim_time("ps")))
        Clock(dut.clk_ref, TREF_PS, unit="ps").start(start_high=True)
        cocotb.start_soon(self.drive())
        await Timer(RELEASE_PS, unit="ps")
        dut.reset_n.value = 1
        self.release_ps = self.now_ps()
        self.say("reset released")

    async def drive(self):
        """Each reference edge, hand the logic's outputs to the model and play back its events."""
        dut = self.dut
        signals = {"clk_div": dut.clk_div, "wide": dut.wide, "below": dut.below, "above": dut.above}
        while True:
            await ReadOnly()
            now = self.now_ps()
            self.sample(now)
            time = now * 1e-12
            enable, hold, band, swallow = self.levels
            controls = (enable, hold or self.force_hold, band, swallow)
            if controls != self.controls:
                self.controls = controls
                self.loop.set_controls(time, *controls)
            edge = now + TREF_PS
            for when, name, value in self.loop.advance(edge * 1e-12):
                at = max(now + 1, min(edge, int(round(when * 1e12))))
                if at > now:
                    await Timer(at - now, unit="ps")
                    now = at
                signals[name].value = int(value)
                if name == "wide" and value:
                    self.wide_pulses += 1
            if edge > now:
                await Timer(edge - now, unit="ps")

    def sample(self, now):
        """Record the outputs at a reference edge."""
        dut = self.dut
        values = {name: level(getattr(dut, name)) for name in OUTPUTS}
        if self.release_ps is not None:
            for name, value in values.items():
                if value is None:
                    self.unknown.add(name)
        self.levels = tuple(values[name] or 0 for name in ("enable", "hold", "band", "swallow"))
        del values["clk_ctl"]
        if not self.history or self.history[-1][1] != values:
            if self.history and values["lock"] != self.history[-1][1]["lock"]:
                (self.lock_rises if values["lock"] == 1 else self.lock_falls).append(now)
            self.history.append((now, values))

    # bus
    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk_ctl)
        dut.address.value = address
        dut.write_data.value = data
        dut.write_enable.value = 1
        await RisingEdge(dut.clk_ctl)
        dut.write_enable.value = 0
        self.say(f"wrote {data:#04x} to register {address}")

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk_ctl)
        dut.address.value = address
        await RisingEdge(dut.clk_ctl)
        await RisingEdge(dut.clk_ctl)
        await ReadOnly()
        value = level(dut.read_data)
        await Timer(1, unit="ps")
        return value

    # waits
    async def run_for(self, ns):
        await Timer(int(ns * 1000), unit="ps")

    async def wait_lock(self, since_ps, limit_ns):
        """Time of the first lock rise after since_ps, or None when none comes within limit_ns."""
        stop = since_ps + int(limit_ns * 1000)
        while self.now_ps() < stop:
            rises = [t for t in self.lock_rises if t > since_ps]
            if rises:
                return rises[0]
            await Timer(10, unit="ns")
        return None

    def lock_dropped(self, since_ps, until_ps):
        return [t for t in self.lock_falls if since_ps < t <= until_ps]

    def ever_locked(self, since_ps):
        return any(t > since_ps for t in self.lock_rises)

    # expectations from the parameter set
    def frequency(self, band, vctrl):
        table = np.log(np.asarray(self.params.tune_freq[band], dtype=float))
        return float(np.exp(np.interp(vctrl, self.params.tune_vctrl, table)))

    def search_bands(self, n):
        """Bands the search may end on: its count at vmid is only known to about one count."""
        target = n * self.params.fref
        counts = [TARGET_COUNT * self.frequency(b, self.params.vmid) / target
                  for b in range(self.params.bands)]
        low = max([b for b, c in enumerate(counts) if c <= TARGET_COUNT - 0.2], default=0)
        high = max([b for b, c in enumerate(counts) if c < TARGET_COUNT + 1.2], default=0)
        return set(range(low, high + 1))

    def lock_vctrl(self, band, n):
        """vctrl at which the band meets the target, or None outside the window."""
        target = n * self.params.fref
        grid = np.linspace(self.params.vlow, self.params.vhigh, 801)
        freqs = np.array([self.frequency(band, v) for v in grid])
        if not freqs[0] <= target <= freqs[-1]:
            return None
        return float(np.interp(math.log(target), np.log(freqs), grid))

    def search_band(self, since_ps):
        """Band on the outputs when hold first falls after `since_ps`."""
        previous = None
        for now, values in self.history:
            if now < since_ps:
                previous = values
                continue
            if previous is not None and previous["hold"] == 1 and values["hold"] == 0:
                return values["band"]
            previous = values
        return None

    def band_steps(self, since_ps, until_ps):
        bands = [values["band"] for now, values in self.history
                 if since_ps <= now <= until_ps and values["hold"] == 0]
        return sum(1 for a, b in zip(bands, bands[1:]) if a != b)

    def hold_changes_of_swallow(self):
        """Swallow changes seen while hold was low, and any output of the refused code 3."""
        wrong = 0
        refused = 0
        for (_, before), (_, after) in zip(self.history, self.history[1:]):
            if before["swallow"] != after["swallow"] and not (before["hold"] == 1 and after["hold"] == 1):
                wrong += 1
            if after["swallow"] == 3:
                refused += 1
        return wrong, refused

    # shared checks
    async def lock_and_check(self, n, since_ps, label, limit_ns=LOCK_LIMIT_NS, run_ns=6000):
        locked_ps = await self.wait_lock(since_ps, run_ns)
        if locked_ps is None:
            self.check(f"{label} lock", False, f"no lock within {run_ns} ns")
            return None
        lock_ns = (locked_ps - since_ps) / 1000
        self.figures[f"{label}_lock_ns"] = lock_ns
        band = level(self.dut.band)
        self.figures[f"{label}_band"] = band
        self.check(f"{label} lock time", lock_ns <= limit_ns, f"{lock_ns:.0f} ns, limit {limit_ns} ns")
        reachable = self.lock_vctrl(band, n) is not None
        self.check(f"{label} band", reachable,
                   f"band {band} {'reaches' if reachable else 'cannot reach'} "
                   f"{n * self.params.fref / 1e9:.1f} GHz inside the window")

        bands = self.search_bands(n)
        found = self.search_band(since_ps)
        self.figures[f"{label}_search_band"] = found
        self.check(f"{label} search", found in bands,
                   f"search ended on band {found}, counts at vmid allow {sorted(bands)}")
        return locked_ps

    async def stays_locked(self, n, ns, label):
        """Lock held for ns, and vctrl settled where the tuning table puts the target."""
        start = self.now_ps()
        await self.run_for(ns)
        dropped = self.lock_dropped(start, self.now_ps())
        self.check(f"{label} lock held", not dropped and level(self.dut.lock) == 1,
                   f"lock fell {len(dropped)} times in {ns} ns")
        status = await self.read(STATUS)
        self.check(f"{label} no loss of lock", status is not None and not status & LOST_BIT,
                   f"status {status}")

        # read vctrl only after SETTLED_NS in lock
        band = level(self.dut.band)
        expected = None if band is None else self.lock_vctrl(band, n)
        vctrl = self.loop.vctrl
        self.figures[f"{label}_vctrl"] = vctrl
        settled = self.now_ps() - start >= SETTLED_NS * 1000
        wanted = "no vctrl" if expected is None else f"{expected:.4f} V"
        self.check(f"{label} vctrl", settled and expected is not None and abs(vctrl - expected) < VCTRL_TOLERANCE,
                   f"{vctrl:.4f} V against {wanted} from the tuning table, "
                   f"{(self.now_ps() - start) / 1000:.0f} ns after lock")


SCENARIOS = {}


def scenario(function):
    SCENARIOS[function.__name__] = function
    return function


def register(case):
    """A cocotb test for one case of the plan; it writes its record even when it stops on an error."""

    async def test(dut):
        bench = Bench(dut, case)
        bench.say(f"{case['test']} with {Path(case['params']).name}, N = {case['n']}")
        try:
            await SCENARIOS[case["test"]](bench)
        except Exception:
            bench.write_result(error=traceback.format_exc())
            raise
        bench.check("outputs known", not bench.unknown,
                    f"unknown after reset: {sorted(bench.unknown) or 'none'}")
        bench.write_result()
        failed = [c["name"] for c in bench.checks if not c["passed"]]
        assert not failed, f"failed checks: {', '.join(failed)}"

    test.__name__ = case["name"]
    test.__qualname__ = case["name"]
    test.__doc__ = SCENARIOS[case["test"]].__doc__
    return cocotb.test()(test)


async def select_divide(bench, n):
    """Write the divide select once the logic has left reset and started."""
    if n == 8:
        return
    while level(bench.dut.enable) != 1:
        await RisingEdge(bench.dut.clk_ctl)
    await bench.write(DIVIDE, n - 6)


@scenario
async def cold_start(bench):
    """Cold start from reset release to the lock flag."""
    await bench.start()
    await select_divide(bench, bench.n)
    locked = await bench.lock_and_check(bench.n, bench.release_ps, "cold",
                                        run_ns=float(bench.options.get("run_ns", 6000)))
    if locked is None:
        return
    if "expect_band" in bench.options:
        band = bench.figures["cold_band"]
        bench.check("end band", band == bench.options["expect_band"],
                    f"locked in band {band}, only band {bench.options['expect_band']} reaches the target")
    await bench.stays_locked(bench.n, 1000, "cold")


@scenario
async def band_step(bench):
    """A target the search leaves one band low, corrected by the band check."""
    await bench.start()
    await select_divide(bench, bench.n)
    locked = await bench.lock_and_check(bench.n, bench.release_ps, "cold")
    if locked is None:
        return
    steps = bench.band_steps(bench.release_ps, locked)
    bench.figures["band_steps"] = steps
    bench.check("band check stepped", steps == 1, f"{steps} band steps before lock")
    await bench.stays_locked(bench.n, 500, "cold")


@scenario
async def unreachable(bench):
    """A target outside every band must end in search failed, lock low and the loop held."""
    await bench.start()
    await select_divide(bench, bench.n)
    status = None
    for _ in range(60):
        await bench.run_for(100)
        status = await bench.read(STATUS)
        if status is not None and status & FAILED_BIT:
            bench.figures["fail_ns"] = (bench.now_ps() - bench.release_ps) / 1000
            break
    await bench.run_for(500)
    status = await bench.read(STATUS)
    bench.check("search failed", status is not None and status & FAILED_BIT, f"status {status}")
    bench.check("never locked", not bench.ever_locked(bench.release_ps) and status is not None
                and not status & LOCK_BIT)
    bench.check("loop held", level(bench.dut.hold) == 1)
    band = level(bench.dut.band)
    bench.figures["fail_band"] = band
    bench.check("failed at an end band", band in (0, 7), f"band {band}")


@scenario
async def held_off(bench):
    """A loop held 0.25 % off its target, slipping with vctrl in the window, must never lock."""
    await bench.start()
    await select_divide(bench, bench.n)
    await bench.run_for(8000)
    status = await bench.read(STATUS)
    offset = bench.loop.frequency / (bench.n * bench.params.fref) - 1
    bench.figures["held_offset"] = offset
    bench.check("held off target", 0.001 < abs(offset) < 0.004,
                f"ring {offset * 100:+.3f} % from the target in band {level(bench.dut.band)}")
    cycles = bench.now_ps() // TREF_PS
    bench.figures["wide_share"] = bench.wide_pulses / cycles
    bench.check("slip flagged as wide", bench.wide_pulses > cycles / 2,
                f"wide in {bench.wide_pulses} of {cycles} reference cycles")
    bench.check("never locked", not bench.ever_locked(bench.release_ps),
                f"lock rose {len(bench.lock_rises)} times")
    state = None if status is None else status >> 4
    bench.check("lock detector watching", state == DETECT_STATE and not status & FAILED_BIT,
                f"status {status}")


@scenario
async def lost_lock(bench):
    """A locked loop whose pump stops must lose lock, flag it, and lock again once it runs."""
    await bench.start()
    await select_divide(bench, bench.n)
    first = await bench.lock_and_check(bench.n, bench.release_ps, "first")
    if first is None:
        return

    # stop the pump for 300 ns
    await bench.stays_locked(bench.n, 300, "first")
    stopped = bench.now_ps()
    bench.force_hold = True
    bench.say("pump stopped, vctrl pulled to vmid")
    await bench.run_for(300)
    bench.force_hold = False
    released = bench.now_ps()
    bench.say("pump running again")

    dropped = bench.lock_dropped(stopped, released)
    delay = (dropped[0] - stopped) / 1000 if dropped else None
    bench.figures["loss_ns"] = delay
    bench.check("lock lost", delay is not None and delay < 100,
                f"lock fell {delay} ns after the pump stopped")
    status = await bench.read(STATUS)
    bench.check("loss flagged", status is not None and status & LOST_BIT, f"status {status}")

    again = await bench.wait_lock(released, 6000)
    if again is None:
        bench.check("lock regained", False, "no lock within 6 us of the pump restarting")
        return
    bench.figures["relock_ns"] = (again - released) / 1000
    bench.check("lock regained", again - released <= LOCK_LIMIT_NS * 1000,
                f"{(again - released) / 1000:.0f} ns after the pump restarted")

    # clear the sticky flag
    await bench.write(STATUS, LOST_BIT)
    status = await bench.read(STATUS)
    bench.check("loss cleared", status is not None and not status & LOST_BIT and status & LOCK_BIT,
                f"status {status}")


@scenario
async def manual_band(bench):
    """A band set by hand skips the search and locks in that band."""
    band = int(bench.options["band"])
    await bench.start()
    await select_divide(bench, bench.n)
    await bench.write(BAND, band)
    await bench.write(CONTROL, 0b101)
    restarted = bench.now_ps()
    await bench.write(CONTROL, 0b111)
    locked = await bench.wait_lock(restarted, 6000)
    if locked is None:
        bench.check("manual lock", False, "no lock within 6 us of the restart")
        return
    lock_ns = (locked - restarted) / 1000
    bench.figures["manual_lock_ns"] = lock_ns
    bench.check("manual lock time", lock_ns <= LOCK_LIMIT_NS, f"{lock_ns:.0f} ns after the restart")
    applied = min((now for now, values in bench.history if now > restarted and values["band"] == band),
                  default=bench.now_ps())
    bands = {values["band"] for now, values in bench.history if now >= applied}
    bench.check("band kept", bands == {band}, f"bands seen {sorted(bands)}")
    await bench.stays_locked(bench.n, 500, "manual")


@scenario
async def divide_while_locked(bench):
    """A divide-select write while locked applies only under hold and starts a new search."""
    await bench.start()
    first = await bench.lock_and_check(8, bench.release_ps, "first")
    if first is None:
        return
    await bench.stays_locked(8, 300, "first")
    new_n = bench.n
    written = bench.now_ps()
    await bench.write(DIVIDE, new_n - 6)
    await bench.run_for(100)
    bench.check("lock dropped for the new search", level(bench.dut.lock) == 0)
    relocked = await bench.lock_and_check(new_n, written, "rewrite")
    if relocked is None:
        return
    await bench.stays_locked(new_n, 500, "rewrite")
    wrong, refused = bench.hold_changes_of_swallow()
    bench.check("swallow moved under hold", wrong == 0, f"{wrong} changes with hold low")
    bench.check("swallow never 3", refused == 0)
    bench.check("swallow at the new code", level(bench.dut.swallow) == new_n - 6)


@scenario
async def refused_divide(bench):
    """S = 3 is refused and flagged, and the locked loop is left alone."""
    await bench.start()
    first = await bench.lock_and_check(8, bench.release_ps, "first")
    if first is None:
        return
    await bench.write(DIVIDE, 3)
    divide = await bench.read(DIVIDE)
    status = await bench.read(STATUS)
    bench.check("divide select kept", divide == 2, f"reads {divide}")
    bench.check("refusal flagged", status is not None and status & REFUSED_BIT, f"status {status}")
    await bench.stays_locked(8, 1000, "refused")
    bench.check("swallow unchanged", level(bench.dut.swallow) == 2)

    # clear the flag
    await bench.write(STATUS, REFUSED_BIT)
    status = await bench.read(STATUS)
    bench.check("refusal cleared", status is not None and not status & REFUSED_BIT, f"status {status}")


@scenario
async def reset_in_search(bench):
    """Reset asserted in mid-search, then a normal lock."""
    await bench.start()
    await select_divide(bench, bench.n)
    await bench.run_for(380)
    status = await bench.read(STATUS)
    state = None if status is None else status >> 4
    bench.check("reset came in the search", state in (2, 3, 4), f"state {state}")

    # assert reset for 40 ns
    bench.dut.reset_n.value = 0
    await bench.run_for(40)
    await ReadOnly()
    during = {name: level(getattr(bench.dut, name)) for name in ("enable", "hold", "lock", "band")}
    await Timer(1, unit="ps")
    bench.check("reset values", during == {"enable": 0, "hold": 1, "lock": 0, "band": 0}, str(during))
    bench.dut.reset_n.value = 1
    again = bench.now_ps()
    bench.say("reset released again")

    await select_divide(bench, bench.n)
    locked = await bench.lock_and_check(bench.n, again, "restart")
    if locked is not None:
        await bench.stays_locked(bench.n, 500, "restart")


# one test for each case of the plan
if os.environ.get("LOGIC_PLAN"):
    for _case in json.loads(Path(os.environ["LOGIC_PLAN"]).read_text()):
        globals()[_case["name"]] = register(_case)
