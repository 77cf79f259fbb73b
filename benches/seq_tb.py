"""The sequencer's self-checking cocotb bench, closed round the model (run by tonpump/seqbench.py)."""

from __future__ import annotations

import bisect
import os
import random
import re

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic

from tonpump.model import C_OUT, I_LOAD, NOMINAL, VREF, droop, tap_ratio, target, transfer, with_bank

PERIOD_NS = 100              # CLK, 10 MHz
DECIDE_NS = 20               # comparator resolves after CLK rises
VDD = 1.2                    # nominal supply
READY_CYCLES = 32
JOIN_CYCLES = 64             # bank B's time-out: gated-clock edges with RUN high
IGNORED_DECISIONS = 2
OFFSET_SIGMA = 4e-3          # comparator offset at TAP, the plan's sigma
SEED = 20261223
TOLERANCE = 0.04             # cycle average against the set point
READY_LIMIT = 400            # edges from release to READY, worst code
NO_READY_CYCLES = 200        # edges with VREF missing in which READY must stay low
OUTPUTS = ("park", "run", "sel", "ready", "banken")

# The kit's flip-flops and clock gate: on a gate netlist their clock pins are the sequencer's clock.
FLOP_CELL = re.compile(r"sg13g2_(s?df|dl)")
GATE_CELL = re.compile(r"sg13g2_s?lgcp")


def now_ps() -> int:
    return round(get_sim_time("ps"))


def bit(handle) -> int | None:
    """A one-bit value as 0 or 1, None when X or Z."""
    value = str(handle.value)
    return int(value) if value in ("0", "1") else None


def settled(handle) -> bool:
    return all(c in "01" for c in str(handle.value))


class Loop:
    """Pump, load, park switch and comparator round the sequencer, with the expected PARK, RUN and READY.

    The comparator decides DECIDE_NS after each rising CLK edge while RUN is high; the sequencer takes that
    decision at the next rising edge. Decisions are numbered from RUN rising: the first two are undefined
    (driven X, or as `early` says) and must be ignored. The edge that takes the first counted ABOVE = 1 after
    a counted ABOVE = 0 is `counted_at`; READY must be low after edge counted_at + 31 and high after
    counted_at + 32. `reference` is VREF as the comparator sees it (0 V: the pin left open); `forced` lists
    counted decisions to drive in place of the comparator's, in order, before it takes over again.
    Bank B joins at counted_at, or JOIN_CYCLES edges after `run_from` (the edge after which RUN is first seen
    high) if that comes first: from then until PD, BANKEN must equal BANK, and before it be low. Bank B, when
    BANKEN is high at CLK falling, doubles the cycle's transfer (with_bank).
    """

    def __init__(self, dut, seed: int = SEED):
        self.dut = dut
        self.rng = random.Random(seed)
        self.offset = self.rng.gauss(0.0, OFFSET_SIGMA)
        self.vout = VDD
        self.v_start = VDD            # VOUT at the last rising edge
        self.parked = True            # PARK seen high in the cycle
        self.edge = 0                 # rising CLK edges since the start
        self.early: list[int | None] = [None, None]
        self.reference = VREF
        self.forced: list[int] = []
        self.decision = 0             # decisions with RUN high since RUN rose
        self.driven: int | None = None
        self.driven_number = 0
        self.released_at: int | None = None
        self.below_at: int | None = None     # edge that took the first counted ABOVE = 0
        self.counted_at: int | None = None
        self.ready_at: int | None = None
        self.run_from: int | None = None     # edge after which RUN was first seen high
        self.banken_at: int | None = None    # edge after which BANKEN was first seen high
        self.ready_held = False       # READY high through the last whole cycle
        self.averages: list[tuple[int, int, float]] = []   # (edge, code, cycle average) with READY held
        self.errors: list[str] = []

    # ---- PD, driven only through these ----
    def power_down(self):
        self.dut.pd.value = 1
        self.driven, self.driven_number = None, 0
        self.released_at = None
        self.below_at = None
        self.counted_at = None
        self.ready_at = None
        self.run_from = None
        self.banken_at = None
        self.ready_held = False

    def release(self):
        self.dut.pd.value = 0
        self.released_at = self.edge
        self.below_at = None
        self.counted_at = None
        self.ready_at = None
        self.run_from = None
        self.banken_at = None

    def joined_at(self) -> int | None:
        """The edge at which bank B joins: the first counted ABOVE past a below, or the time-out."""
        edges = [e for e in (self.counted_at, None if self.run_from is None else self.run_from + JOIN_CYCLES)
                 if e is not None]
        return min(edges) if edges else None

    def error(self, text: str):
        self.errors.append(f"edge {self.edge}, {now_ps() / 1000:.1f} ns: {text}")

    def code_of_sel(self) -> int | None:
        sel = self.dut.sel.value
        if not sel.is_resolvable:
            return None
        n = sel.to_unsigned()
        if n == 0 or n & (n - 1):
            return None
        return n.bit_length() - 1

    # ---- the analog part ----
    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            self.edge += 1
            v_end = self.vout - droop(I_LOAD, C_OUT)
            if self.ready_held:
                self.averages.append((self.edge, dut.code.value.to_unsigned(), 0.5 * (self.v_start + v_end)))
            self.vout = VDD if self.parked else v_end
            self.v_start = self.vout
            self.parked = False
            if self.released_at is not None and self.driven_number > IGNORED_DECISIONS:
                if self.below_at is None and self.driven == 0:
                    self.below_at = self.edge
                elif self.below_at is not None and self.counted_at is None and self.driven == 1:
                    self.counted_at = self.edge

            await Timer(DECIDE_NS, "ns")
            self.check()
            if bit(dut.park) != 0:
                self.vout, self.parked = VDD, True
            if bit(dut.run) == 1:
                self.decision += 1
                if self.decision <= IGNORED_DECISIONS:
                    value = self.early[self.decision - 1]
                elif self.forced:
                    value = self.forced.pop(0)
                else:
                    code = self.code_of_sel()
                    tap = tap_ratio(code) if code is not None else 0.0
                    value = int(self.vout * tap + self.offset > self.reference)
                self.driven, self.driven_number = value, self.decision
            else:
                self.decision = 0
                self.driven, self.driven_number = None, 0
            dut.above.value = Logic("X") if self.driven is None else self.driven

            await FallingEdge(dut.clk)
            if bit(dut.park) != 0:
                self.vout, self.parked = VDD, True
            elif bit(dut.run) == 1 and self.driven == 0:
                banks = 1 if bit(dut.banken) == 1 else 0
                self.vout += transfer(self.vout, VDD, with_bank(NOMINAL, banks), C_OUT)

    # ---- expected outputs, once a cycle ----
    def check(self):
        dut = self.dut
        park, run, ready, banken = bit(dut.park), bit(dut.run), bit(dut.ready), bit(dut.banken)
        if None in (park, run, ready, banken):
            self.error(f"undefined output: PARK {dut.park.value}, RUN {dut.run.value}, READY {dut.ready.value}, "
                       f"BANKEN {dut.banken.value}")
            return
        code = dut.code.value.to_unsigned()
        if self.code_of_sel() != code:
            self.error(f"SEL {dut.sel.value} at CODE {code}")
        if park != 1 - run:
            self.error(f"PARK {park} with RUN {run}")
        if self.released_at is None:
            if (park, run, ready, banken) != (1, 0, 0, 0):
                self.error(f"in PD: PARK {park}, RUN {run}, READY {ready}, BANKEN {banken}")
            return
        if run and self.run_from is None:
            self.run_from = self.edge
        joined_at = self.joined_at()
        joined = joined_at is not None and self.edge >= joined_at
        expected = int(joined and bit(dut.bank) == 1)
        if banken != expected:
            if joined_at is None:
                where = "RUN not yet high" if self.run_from is None else \
                    f"{self.edge - self.run_from} edges with RUN high, no counted ABOVE past a below"
            else:
                where = f"{self.edge - joined_at:+d} edges from the join"
            self.error(f"BANKEN {banken} with BANK {dut.bank.value}, expected {expected} ({where})")
        if banken and self.banken_at is None:
            self.banken_at = self.edge
        since = self.edge - self.released_at
        if since >= 2 and not run:
            self.error(f"RUN low {since} edges after PD fell")
        expected = int(self.counted_at is not None and self.edge >= self.counted_at + READY_CYCLES)
        if ready != expected:
            where = "no counted ABOVE past a below yet" if self.counted_at is None else \
                f"{self.edge - self.counted_at} edges after the first counted ABOVE"
            self.error(f"READY {ready}, expected {expected} ({where})")
        if ready and self.ready_at is None:
            self.ready_at = self.edge
        self.ready_held = bool(ready)


class Watch:
    """The sequencer's own clock (net gclk, or the flops' clock pins) and the output values.

    Toggles of the watched clock nets are kept with their times; quiet() lists those inside PD (after the PD
    edge itself) or after READY (after the first CLK fall that closes the gate).
    """

    def __init__(self, dut):
        self.dut = dut
        self.nets = clock_nets(dut)
        self.toggles: list[tuple[int, str]] = []
        self.pd: list[tuple[int, int | None]] = []
        self.ready: list[tuple[int, int | None]] = []
        self.banken: list[tuple[int, int | None]] = []
        self.clk_falls: list[int] = []
        self.undefined: list[str] = []

    def start(self, outputs: bool = True):
        for name, net in self.nets:
            cocotb.start_soon(self._toggle(name, net))
        cocotb.start_soon(self._level(self.dut.pd, self.pd))
        cocotb.start_soon(self._level(self.dut.ready, self.ready))
        cocotb.start_soon(self._level(self.dut.banken, self.banken))
        cocotb.start_soon(self._falls())
        if outputs:
            for name in OUTPUTS:
                cocotb.start_soon(self._defined(name))

    async def _toggle(self, name, net):
        while True:
            await Edge(net)
            self.toggles.append((now_ps(), name))

    async def _level(self, handle, into):
        into.append((now_ps(), bit(handle)))
        while True:
            await Edge(handle)
            into.append((now_ps(), bit(handle)))

    async def _falls(self):
        while True:
            await FallingEdge(self.dut.clk)
            self.clk_falls.append(now_ps())

    async def _defined(self, name):
        handle = getattr(self.dut, name)
        while True:
            await ReadOnly()
            if not settled(handle):
                self.undefined.append(f"{now_ps() / 1000:.3f} ns: {name} = {handle.value}")
            await Edge(handle)

    def quiet_windows(self) -> list[tuple[int, int, str]]:
        end = now_ps() + 1
        windows = []
        for levels, what in ((self.pd, "PD"), (self.ready, "READY")):
            for i, (t, value) in enumerate(levels):
                if value != 1:
                    continue
                stop = next((t2 for t2, v2 in levels[i + 1:] if v2 != 1), end)
                if what == "READY":
                    t = next((f for f in self.clk_falls if f > t), end)
                windows.append((t, stop, what))
        return windows

    def quiet(self) -> list[str]:
        times = [t for t, _ in self.toggles]
        bad = []
        for start, stop, what in self.quiet_windows():
            for t, name in self.toggles[bisect.bisect_right(times, start):bisect.bisect_left(times, stop)]:
                bad.append(f"{name} toggles at {t / 1000:.3f} ns with {what} high")
        return bad

    def toggles_between(self, start: int, stop: int) -> int:
        times = [t for t, _ in self.toggles]
        return bisect.bisect_left(times, stop) - bisect.bisect_right(times, start)


def clock_nets(dut) -> list[tuple[str, object]]:
    """The RTL's gated clock gclk, or on a gate netlist every flop's CLK pin and any clock gate's GCLK."""
    if os.environ.get("TONPUMP_SEQ_VIEW", "rtl") == "rtl":
        return [("gclk", dut.gclk)]
    nets = []
    for _, child in dut._items():
        cell = getattr(child, "_def_name", "") or ""
        if FLOP_CELL.match(cell):
            pin = "CLK" if hasattr(child, "CLK") else ("GATE" if hasattr(child, "GATE") else "GATE_N")
            nets.append((f"{child._name}.{pin}", getattr(child, pin)))
        elif GATE_CELL.match(cell):
            nets.append((f"{child._name}.GCLK", child.GCLK))
    if not nets:
        raise RuntimeError("no flip-flop or clock gate of sg13g2_stdcell found in the netlist")
    dut._log.info("clock pins watched: %d (%s)", len(nets), ", ".join(n for n, _ in nets))
    return nets


async def start(dut, code: int = 0, seed: int = SEED, outputs: bool = True, bank: int = 0) -> tuple[Loop, Watch]:
    """PD high, CODE and BANK set, ABOVE undefined, CLK running; four cycles in PD."""
    loop = Loop(dut, seed)
    loop.power_down()
    dut.code.value = code
    dut.bank.value = bank
    dut.above.value = Logic("X")
    watch = Watch(dut)
    watch.start(outputs)
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    cocotb.start_soon(loop.run())
    await edges(dut, 4)
    return loop, watch


async def edges(dut, n: int):
    for _ in range(n):
        await RisingEdge(dut.clk)


async def until_ready(dut, loop: Loop, limit: int = READY_LIMIT) -> bool:
    """Run until the check after an edge has seen READY high, at most `limit` edges."""
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await Timer(DECIDE_NS + 1, "ns")
        if loop.ready_at is not None:
            return True
    return False


def verdict(loop: Loop, watch: Watch, extra: list[str] | None = None):
    problems = list(extra or []) + loop.errors + watch.quiet() + watch.undefined
    for line in problems[:20]:
        loop.dut._log.error(line)
    assert not problems, f"{len(problems)} problems, the first: {problems[0]}"


def regulation_errors(loop: Loop, code: int, first_edge: int) -> tuple[list[str], str]:
    """Cycle averages of VOUT from first_edge on, against target(code) +- TOLERANCE."""
    values = [v for e, c, v in loop.averages if e > first_edge and c == code]
    goal = target(code)
    if not values:
        return [f"code {code}: no cycle with READY held"], ""
    low, high = min(values), max(values)
    summary = (f"code {code}: {len(values)} cycles, average {sum(values) / len(values):.4f} V, "
               f"cycle averages {low:.4f} to {high:.4f} V, target {goal:.2f} V")
    errors = []
    if low < goal * (1 - TOLERANCE) or high > goal * (1 + TOLERANCE):
        errors.append(f"{summary}: outside +-{TOLERANCE * 100:.0f} %")
    return errors, summary


# ---- the cases ----

@cocotb.test()
async def reset_no_x(dut):
    """PD high at t = 0: no X or Z on an output from then on, through wake-up, READY, a code change and PD."""
    assert now_ps() == 0, "the reset case must run first, from t = 0"
    loop = Loop(dut)
    loop.power_down()
    dut.code.value = 2
    dut.bank.value = 0
    dut.above.value = Logic("X")
    await ReadOnly()
    extra = [f"at t = 0: {name} = {getattr(dut, name).value}" for name in OUTPUTS
             if not settled(getattr(dut, name))]
    await Timer(1, "ns")
    watch = Watch(dut)
    watch.start()
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    cocotb.start_soon(loop.run())
    await edges(dut, 5)
    loop.release()
    if not await until_ready(dut, loop):
        extra.append("READY never rose")
    await edges(dut, 10)
    dut.code.value = 5
    await edges(dut, 10)
    await Timer(37, "ns")
    loop.power_down()
    await edges(dut, 5)
    loop.release()
    if not await until_ready(dut, loop):
        extra.append("READY never rose after the second release")
    await edges(dut, 10)
    verdict(loop, watch, extra)


@cocotb.test()
async def ready_after_32_cycles(dut):
    """READY rises exactly 32 CLK edges after the edge that takes the first ABOVE = 1 that counts."""
    loop, watch = await start(dut)
    extra = []
    for code in (0, 7):
        loop.power_down()
        dut.code.value = code
        await edges(dut, 3)
        loop.release()
        if not await until_ready(dut, loop):
            extra.append(f"code {code}: READY never rose")
            continue
        if loop.ready_at - loop.counted_at != READY_CYCLES:
            extra.append(f"code {code}: READY {loop.ready_at - loop.counted_at} edges after the first counted ABOVE")
        dut._log.info("code %d: first counted ABOVE at edge %d after release, READY %d edges later",
                      code, loop.counted_at - loop.released_at, loop.ready_at - loop.counted_at)
        await edges(dut, 5)
    verdict(loop, watch, extra)


@cocotb.test()
async def first_two_decisions_ignored(dut):
    """ABOVE = 1 in the comparator's first two decisions after release does not start the count."""
    loop, watch = await start(dut)
    extra = []
    for early in ((1, 1), (1, 0), (0, 1)):
        loop.power_down()
        await edges(dut, 3)
        loop.early = list(early)
        loop.release()
        if not await until_ready(dut, loop):
            extra.append(f"early {early}: READY never rose")
            continue
        # VOUT starts at VDD, below every set point: the first decision that counts is a 0
        first_counted = loop.counted_at - loop.released_at
        if first_counted <= 2 + IGNORED_DECISIONS + 1:
            extra.append(f"early {early}: first counted ABOVE at edge {first_counted}: the case is not exercised")
        if loop.ready_at - loop.counted_at != READY_CYCLES:
            extra.append(f"early {early}: READY {loop.ready_at - loop.counted_at} edges after the first counted ABOVE")
        dut._log.info("early decisions %s: first counted ABOVE %d edges after release, READY %d edges later",
                      early, first_counted, loop.ready_at - loop.counted_at)
    loop.early = [None, None]
    verdict(loop, watch, extra)


@cocotb.test()
async def missing_reference(dut):
    """VREF at 0 V: every counted decision is ABOVE = 1 and READY stays low; once VREF comes, READY follows."""
    loop, watch = await start(dut, 7)
    extra = []
    for early in ((1, 1), (0, 0)):
        loop.power_down()
        loop.reference = 0.0
        await edges(dut, 3)
        loop.early = list(early)
        loop.release()
        await edges(dut, NO_READY_CYCLES)
        await Timer(DECIDE_NS + 1, "ns")
        if loop.ready_at is not None or bit(dut.ready) != 0:
            extra.append(f"early {early}: READY {dut.ready.value} with VREF missing")
        if loop.below_at is not None:
            extra.append(f"early {early}: a counted decision below with VREF missing: the case is not exercised")
        # VREF arrives: VOUT, drooped from VDD under the load, is below the set point, then the pump lifts it
        loop.reference = VREF
        if not await until_ready(dut, loop):
            extra.append(f"early {early}: READY never rose once VREF came")
            continue
        if loop.ready_at - loop.counted_at != READY_CYCLES:
            extra.append(f"early {early}: READY {loop.ready_at - loop.counted_at} edges after the first counted ABOVE")
        dut._log.info("early decisions %s, VREF missing for %d edges: READY low; VREF back: first counted ABOVE "
                      "%d edges after the first below, READY %d edges later", early, NO_READY_CYCLES,
                      loop.counted_at - loop.below_at, loop.ready_at - loop.counted_at)
    loop.early = [None, None]
    verdict(loop, watch, extra)


@cocotb.test()
async def above_after_below(dut):
    """Counted decisions forced: READY counts from the first ABOVE = 1 that follows an ABOVE = 0, not before."""
    loop, watch = await start(dut, 3)
    extra = []
    for forced in ((0, 1), (1, 0, 1), (1, 1, 1, 0, 0, 0, 1), (0, 0, 1, 0, 1)):
        loop.power_down()
        await edges(dut, 3)
        loop.forced = list(forced)
        loop.release()
        if not await until_ready(dut, loop):
            extra.append(f"forced {forced}: READY never rose")
            continue
        gap = forced.index(1, forced.index(0)) - forced.index(0)
        if loop.counted_at - loop.below_at != gap:
            extra.append(f"forced {forced}: first counted ABOVE {loop.counted_at - loop.below_at} edges after "
                         f"the first below, {gap} forced: the case is not exercised")
        if loop.ready_at - loop.counted_at != READY_CYCLES:
            extra.append(f"forced {forced}: READY {loop.ready_at - loop.counted_at} edges after the first "
                         "counted ABOVE")
        dut._log.info("forced %s: first counted ABOVE %d edges after release, READY %d edges later", forced,
                      loop.counted_at - loop.released_at, loop.ready_at - loop.counted_at)
        await edges(dut, 5)
    verdict(loop, watch, extra)


@cocotb.test()
async def pd_at_any_cycle(dut):
    """PD raised at every cycle from release to past READY, CLK high or low: PARK, RUN, READY at once; restart."""
    loop, watch = await start(dut)
    extra = []
    states = {"with RUN low": 0, "in the ignored decisions": 0, "before the first counted ABOVE": 0,
              "within the 32 cycles": 0, "after READY": 0}
    loop.release()
    if not await until_ready(dut, loop):
        extra.append("READY never rose")
    span = loop.ready_at - loop.released_at + 3
    dut._log.info("READY %d edges after release; PD raised before edge 1 and after edges 1 to %d", span - 3, span)
    for n in range(span + 1):
        for phase in (30, 70):     # PD rises with CLK high, CLK low
            loop.power_down()
            await edges(dut, 3)
            await Timer(100 - phase, "ns")   # released at the other phase
            loop.release()
            await ReadOnly()
            if bit(dut.run) != 0:
                extra.append(f"RUN {dut.run.value} at once on PD falling")
            if n == 0:
                await Timer(10, "ns")
            else:
                await edges(dut, n)
                await Timer(phase, "ns")
            edge, t = loop.edge, now_ps()
            if bit(dut.ready) == 1:
                states["after READY"] += 1
            elif loop.counted_at is not None:
                states["within the 32 cycles"] += 1
            elif bit(dut.run) != 1:
                states["with RUN low"] += 1
            elif loop.decision <= IGNORED_DECISIONS:
                states["in the ignored decisions"] += 1
            else:
                states["before the first counted ABOVE"] += 1
            loop.power_down()
            await ReadOnly()
            state = (bit(dut.park), bit(dut.run), bit(dut.ready))
            if state != (1, 0, 0) or loop.edge != edge or now_ps() != t:
                extra.append(f"PD after edge {n} + {phase} ns: PARK, RUN, READY {state} at once")
            await Timer(PERIOD_NS * 3, "ns")
            # a clean restart
            await Timer(phase, "ns")
            loop.release()
            if not await until_ready(dut, loop):
                extra.append(f"PD after edge {n} + {phase} ns: no READY after the restart")
            elif loop.ready_at - loop.counted_at != READY_CYCLES:
                extra.append(f"PD after edge {n} + {phase} ns: READY {loop.ready_at - loop.counted_at} edges "
                             "after the first counted ABOVE on restart")
        if len(extra) > 20:
            break
    dut._log.info("PD raised: %s", ", ".join(f"{n} {state}" for state, n in states.items()))
    extra += [f"PD never raised {state}" for state, n in states.items() if not n]
    await edges(dut, 3)
    verdict(loop, watch, extra)


@cocotb.test()
async def code_change_after_ready(dut):
    """CODE changed after READY: SEL follows with the sequencer's clock stopped, and the loop re-targets."""
    loop, watch = await start(dut)
    extra = []
    loop.release()
    if not await until_ready(dut, loop):
        extra.append("READY never rose")
    await edges(dut, 2)
    stopped_from = now_ps()
    for code in (1, 2, 3, 4, 5, 6, 7, 0):
        await Timer(43, "ns")
        dut.code.value = code
        await ReadOnly()
        if loop.code_of_sel() != code or bit(dut.ready) != 1:
            extra.append(f"CODE {code}: SEL {dut.sel.value}, READY {dut.ready.value} at once")
        await RisingEdge(dut.clk)
    # up in two steps, then down to the lowest code (the load alone takes VOUT down, 1 mV a cycle)
    for code, settle in ((3, 150), (7, 200), (0, 900)):
        dut.code.value = code
        await edges(dut, settle)
        first = loop.edge
        await edges(dut, 200)
        errors, summary = regulation_errors(loop, code, first)
        extra += errors
        dut._log.info("after READY, %s", summary)
    toggles = watch.toggles_between(stopped_from, now_ps())
    if toggles:
        extra.append(f"{toggles} toggles of the sequencer's clock after READY")
    verdict(loop, watch, extra)


@cocotb.test()
async def clock_stopped(dut):
    """No toggle of the sequencer's clock in PD and after READY; the watch sees the clock while it runs."""
    loop, watch = await start(dut, 4)
    extra = []
    pd_start = now_ps()
    await edges(dut, 20)
    in_pd = watch.toggles_between(pd_start, now_ps())
    released = now_ps()
    loop.release()
    if not await until_ready(dut, loop):
        extra.append("READY never rose")
    running = watch.toggles_between(released, now_ps())
    if running < 2 * len(watch.nets):
        extra.append(f"only {running} toggles of the watched nets between release and READY: the watch is blind")
    await edges(dut, 1)
    after = now_ps()
    await edges(dut, 50)
    after_ready = watch.toggles_between(after, now_ps())
    await Timer(61, "ns")
    loop.power_down()
    pd_from = now_ps()
    await edges(dut, 20)
    in_pd_after = watch.toggles_between(pd_from, now_ps())
    dut._log.info("%d watched nets; toggles: %d in PD, %d from release to READY, %d after READY, %d in PD again",
                  len(watch.nets), in_pd, running, after_ready, in_pd_after)
    if in_pd or after_ready or in_pd_after:
        extra.append(f"toggles: {in_pd} in PD, {after_ready} after READY, {in_pd_after} in PD again")
    verdict(loop, watch, extra)


@cocotb.test()
async def regulation_every_code(dut):
    """After READY, each cycle's average of VOUT stays within +-4 % of target(code), every code."""
    loop, watch = await start(dut)
    extra = []
    for code in range(8):
        loop.power_down()
        loop.offset = loop.rng.gauss(0.0, OFFSET_SIGMA)
        dut.code.value = code
        await edges(dut, 3)
        loop.release()
        if not await until_ready(dut, loop):
            extra.append(f"code {code}: READY never rose")
            continue
        first = loop.edge
        await edges(dut, 300)
        errors, summary = regulation_errors(loop, code, first)
        extra += errors
        dut._log.info("offset %+.2f mV at TAP; %s", loop.offset * 1e3, summary)
    verdict(loop, watch, extra)


# ---- bank B joins late (design review R22) ----

async def until_banken(dut, loop: Loop, limit: int) -> bool:
    """Run until the check after an edge has seen BANKEN high, at most `limit` edges."""
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await Timer(DECIDE_NS + 1, "ns")
        if loop.banken_at is not None:
            return True
    return False


@cocotb.test()
async def bank_joins_after_first_above(dut):
    """BANK high: BANKEN rises at the edge that takes the first counted ABOVE = 1 past an ABOVE = 0, not before."""
    loop, watch = await start(dut, 3, bank=1)
    extra = []
    cases = [((1, 1), ()), ((1, 1), (0, 1)), ((1, 0), (1, 0, 1)), ((0, 1), (1, 1, 1, 0, 0, 0, 1)),
             ((1, 1), (0, 0, 1, 0, 1)), ((None, None), ())]
    for early, forced in cases:
        loop.power_down()
        await edges(dut, 3)
        loop.early = list(early)
        loop.forced = list(forced)
        loop.release()
        if not await until_ready(dut, loop):
            extra.append(f"early {early}, forced {forced}: READY never rose")
            continue
        if loop.counted_at - loop.run_from >= JOIN_CYCLES:
            extra.append(f"early {early}, forced {forced}: first counted ABOVE {loop.counted_at - loop.run_from} "
                         "edges after RUN rose: the time-out, not the decision, joins: the case is not exercised")
        if loop.banken_at != loop.counted_at:
            extra.append(f"early {early}, forced {forced}: BANKEN rose at edge "
                         f"{None if loop.banken_at is None else loop.banken_at - loop.released_at}, the first "
                         f"counted ABOVE at edge {loop.counted_at - loop.released_at} after release")
        dut._log.info("early %s, forced %s: first counted ABOVE %d edges after release, %d after the first below; "
                      "BANKEN at edge %s", early, forced, loop.counted_at - loop.released_at,
                      loop.counted_at - loop.below_at,
                      None if loop.banken_at is None else loop.banken_at - loop.released_at)
        await edges(dut, 5)
    loop.early = [None, None]
    verdict(loop, watch, extra)


@cocotb.test()
async def bank_join_time_out(dut):
    """No counted ABOVE past a below (VREF missing: all above; a pump too weak: all below): BANKEN rises 64
    gated-clock edges after RUN rose, not before, and stays high."""
    loop, watch = await start(dut, 7, bank=1)
    extra = []
    for what in ("all above", "all below"):
        loop.power_down()
        await edges(dut, 3)
        loop.early = [1, 1]
        if what == "all above":
            loop.reference = 0.0
        else:
            loop.forced = [0] * (JOIN_CYCLES + 20)
        loop.release()
        if not await until_banken(dut, loop, JOIN_CYCLES + 10):
            extra.append(f"{what}: BANKEN never rose")
            continue
        if loop.counted_at is not None:
            extra.append(f"{what}: a counted ABOVE past a below: the case is not exercised")
        if loop.banken_at - loop.run_from != JOIN_CYCLES:
            extra.append(f"{what}: BANKEN rose {loop.banken_at - loop.run_from} edges after RUN, "
                         f"{JOIN_CYCLES} expected")
        dut._log.info("%s: RUN at edge %d after release, BANKEN %d edges later", what,
                      loop.run_from - loop.released_at, loop.banken_at - loop.run_from)
        # it stays: through the rest of the forced decisions, VREF's return and READY
        loop.reference = VREF
        if not await until_ready(dut, loop):
            extra.append(f"{what}: READY never rose once the decisions came")
        await edges(dut, 10)
    loop.early = [None, None]
    loop.forced = []
    verdict(loop, watch, extra)


@cocotb.test()
async def bank_low_keeps_banken_low(dut):
    """BANK low: BANKEN stays low through a wake-up, the time-out, READY, a code change and PD."""
    begun = now_ps()     # the watch's first reading, at this instant, is the last case's BANKEN
    loop, watch = await start(dut, 0, bank=0)
    extra = []
    for reference, early in ((VREF, (None, None)), (0.0, (1, 1)), (VREF, (0, 1))):
        loop.power_down()
        await edges(dut, 3)
        loop.reference = reference
        loop.early = list(early)
        loop.release()
        await edges(dut, JOIN_CYCLES + 10)
        loop.reference = VREF
        if not await until_ready(dut, loop):
            extra.append(f"VREF {reference} V at first: READY never rose")
        # bank B would have joined here with BANK high: by the decision, or by the time-out with VREF missing
        joined_at = loop.joined_at()
        how = "time-out" if reference == 0.0 else "decision"
        if joined_at is None or joined_at > loop.edge or (joined_at == loop.counted_at) != (how == "decision"):
            extra.append(f"VREF {reference} V at first: no join by the {how}: the case is not exercised")
        await edges(dut, 3)
        dut.code.value = 4
        await edges(dut, 20)
        dut.code.value = 0
        await Timer(37, "ns")
    loop.power_down()
    await edges(dut, 3)
    highs = [f"{t / 1000:.1f} ns" for t, value in watch.banken if value != 0 and t > begun]
    if highs:
        extra.append(f"BANKEN {len(highs)} times not low with BANK low, the first at {highs[0]}")
    loop.early = [None, None]
    verdict(loop, watch, extra)


@cocotb.test()
async def pd_clears_banken(dut):
    """PD raised with bank B joined (by the decision, by the time-out, after READY), CLK high or low: BANKEN
    low at once; after the release it stays low until bank B joins again."""
    loop, watch = await start(dut, 0, bank=1)
    extra = []
    for how in ("decision", "time-out", "after READY"):
        for phase in (30, 70):     # PD rises with CLK high, CLK low
            loop.power_down()
            await edges(dut, 3)
            loop.early = [1, 1]
            loop.reference = 0.0 if how == "time-out" else VREF
            loop.release()
            if how == "after READY":
                joined = await until_ready(dut, loop)
                await edges(dut, 3)
            else:
                joined = await until_banken(dut, loop, JOIN_CYCLES + 10)
                await edges(dut, 2)
            if not joined or bit(dut.banken) != 1:
                extra.append(f"{how}, PD at +{phase} ns: BANKEN {dut.banken.value} before PD: not exercised")
                continue
            if how == "decision" and loop.banken_at != loop.counted_at:
                extra.append(f"{how}: BANKEN rose at edge {loop.banken_at}, the decision at {loop.counted_at}")
            if how == "time-out" and loop.banken_at - loop.run_from != JOIN_CYCLES:
                extra.append(f"{how}: BANKEN rose {loop.banken_at - loop.run_from} edges after RUN")
            await RisingEdge(dut.clk)
            await Timer(phase, "ns")
            edge, t = loop.edge, now_ps()
            loop.power_down()
            await ReadOnly()
            if bit(dut.banken) != 0 or loop.edge != edge or now_ps() != t:
                extra.append(f"{how}, PD at +{phase} ns: BANKEN {dut.banken.value} at once")
            await Timer(PERIOD_NS * 3, "ns")
            # released again: low until the next join (the check after every edge)
            loop.reference = VREF
            loop.early = [None, None]
            loop.release()
            if not await until_ready(dut, loop):
                extra.append(f"{how}, PD at +{phase} ns: no READY after the restart")
            elif loop.banken_at != loop.counted_at:
                extra.append(f"{how}, PD at +{phase} ns: BANKEN at edge {loop.banken_at} after the restart, the "
                             f"decision at {loop.counted_at}")
            await edges(dut, 2)
    loop.early = [None, None]
    verdict(loop, watch, extra)


@cocotb.test()
async def banken_follows_bank_after_ready(dut):
    """After READY, the sequencer's clock stopped: BANKEN follows BANK up and down at once, and no clock toggles."""
    loop, watch = await start(dut, 2, bank=0)
    extra = []
    for first in (0, 1):
        loop.power_down()
        dut.bank.value = first
        await edges(dut, 3)
        loop.release()
        if not await until_ready(dut, loop):
            extra.append(f"BANK {first}: READY never rose")
            continue
        await edges(dut, 3)
        stopped_from = now_ps()
        level = first
        for k in range(8):
            await Timer(17 + 23 * k, "ns")     # away from CLK's edges and the check after each rising one
            level = 1 - level
            dut.bank.value = level
            await ReadOnly()
            if bit(dut.banken) != level or bit(dut.ready) != 1:
                extra.append(f"BANK {level} after READY (start {first}, change {k}): BANKEN {dut.banken.value}, "
                             f"READY {dut.ready.value} at once")
            await edges(dut, 4)
        # bank B's cycles in the loop with BANK held high, then low
        for level in (1, 0):
            dut.bank.value = level
            await edges(dut, 40)
        toggles = watch.toggles_between(stopped_from, now_ps())
        if toggles:
            extra.append(f"BANK {first} at the start: {toggles} toggles of the sequencer's clock after READY")
    verdict(loop, watch, extra)
