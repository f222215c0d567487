# ============================================================================
# harness.py                        censa_ctrl in Icarus around the loop model
# ============================================================================

import dataclasses

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from . import model, plant as plant_model

PS = 1e-12
T_REF_PS = round(model.T_REF / PS)
T_HALF_PS = T_REF_PS // 2
BUS_PERIOD_PS = 9700                 # host bus near 103 MHz, unrelated to the reference

# registers
CTRL, NDIV, BAND, STATUS, EXCURSIONS, FREQ_ERROR, ST_WINDOW, ST_LIMITS, CLEAR, LOOP = range(10)
ENABLE, START, SELFTEST, MANUAL_BAND, MANUAL_LOOP, RESUME = (1 << bit for bit in range(6))
STATUS_BITS = ("lock", "lol", "ref_lost", "wrong_band", "cal_fail", "bad_n", "tune_edge", "st_done", "st_pass")

# sequencer states, as encoded in sequencer.sv
STATES = ("OFF", "BIAS", "PRESET", "SEARCH", "HELPER", "TUNE", "HANDOVER", "SAMPLER", "LOCKED", "RECOVER", "FAILED")

BUS_CLOCK = []                       # started once for the simulation
CONTROL_NAMES = tuple(field.name for field in dataclasses.fields(plant_model.Controls))
OUTPUTS = CONTROL_NAMES + ("lock", "lol", "ref_lost", "read_data")


class UnknownLevel(Exception):
    """An X or Z on a signal that the bench reads."""


def level(handle):
    """A signal's value as an integer; X or Z raises UnknownLevel."""
    value = handle.value
    try:
        return int(value)
    except ValueError:
        raise UnknownLevel(f"{handle._name} = {value} at {get_sim_time(unit='ns'):.3f} ns") from None


@dataclasses.dataclass
class Row:
    """One reference period, taken at its end."""

    period: int
    time: float                      # s since the bench started
    band: int
    vctrl: float                     # V
    error: float                     # s, the last sample from the lock point
    cycles: float                    # ring cycles since the bench started
    pulses: int                      # helper PFD pulses since the bench started
    state: str
    lock: int
    lol: int
    ref_lost: int
    wrong_band: int
    cal_fail: int


class Bench:
    """Drives censa_ctrl from the plant and the plant from censa_ctrl.

    The reference edge, the divider's edges, the PFD's pulses and the
    comparators' decisions come from the plant at the times it gives. The
    plant reads the logic's controls just after each edge of clk_ref, where
    its flip-flops change.
    """

    def __init__(self, dut, fit, vdd, seed=1):
        self.dut = dut
        self.plant = plant_model.Plant(fit, vdd, seed=seed)
        self.reference_on = True
        self.rows = []
        self.origin = 0
        self.released = 0.0                # s, the last release of rst_n
        self.driver = None
        self.unknown = None                # the first unknown output the driver met

    # start and reset
    async def start(self):
        dut = self.dut
        for name in ("clk_ref", "clk_div", "up", "dn", "win_hi", "win_lo", "tune_hi", "tune_lo",
                     "address", "write", "write_data"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        if not BUS_CLOCK:
            BUS_CLOCK.append(cocotb.start_soon(Clock(dut.bus_clk, BUS_PERIOD_PS, unit="ps").start()))
        await Timer(T_REF_PS - get_sim_time(unit="ps") % T_REF_PS or T_REF_PS, unit="ps")
        self.origin = get_sim_time(unit="ps")
        self.plant.time = 0.0
        self.driver = cocotb.start_soon(self.drive())

    def stop(self):
        if self.driver:
            self.driver.cancel()
            self.driver = None

    async def reset(self, periods=4):
        """rst_n low for some reference periods, released away from every clock edge."""
        self.dut.rst_n.value = 0
        await self.periods(periods)
        await Timer(T_HALF_PS // 2, unit="ps")
        self.dut.rst_n.value = 1
        self.released = self.now() * PS

        # the bus side's reset synchroniser
        for _ in range(3):
            await RisingEdge(self.dut.bus_clk)

    # clocks and edges
    def now(self):
        return get_sim_time(unit="ps") - self.origin

    async def play(self, events, end):
        for time, name, value in sorted(events, key=lambda event: event[0]):
            delay = round(time / PS) - self.now()
            if delay > 0:
                await Timer(delay, unit="ps")
            getattr(self.dut, name).value = value
        delay = round(end / PS) - self.now()
        if delay > 0:
            await Timer(delay, unit="ps")

    def controls(self):
        return plant_model.Controls(**{name: level(getattr(self.dut, name)) for name in CONTROL_NAMES})

    async def drive(self):
        """The plant around the logic; it stops at the first unknown output, which fails the case."""
        try:
            await self.run_plant()
        except UnknownLevel as error:
            self.unknown = str(error)

    async def run_plant(self):
        plant = self.plant
        while True:
            start = plant.time
            if self.reference_on:
                self.dut.clk_ref.value = 1
            await Timer(1, unit="ps")
            decisions, edges = plant.advance(start + model.T_REF / 2, self.controls(), reference=self.reference_on)
            if decisions:
                edges += [(start + plant_model.COMPARE_DELAY, name, value) for name, value in decisions.items()]
            await self.play(edges, start + model.T_REF / 2)

            self.dut.clk_ref.value = 0
            await Timer(1, unit="ps")
            _, edges = plant.advance(start + model.T_REF, self.controls())
            await self.play(edges, start + model.T_REF)
            self.record()

    def record(self):
        dut = self.dut
        for name in OUTPUTS:
            level(getattr(dut, name))
        state = level(dut.u_sequencer.state)
        self.rows.append(Row(period=len(self.rows), time=self.plant.time, band=level(dut.band), vctrl=self.plant.v2,
                             error=self.plant.sampled_error, cycles=self.plant.phase, pulses=self.plant.helper_pulses,
                             state=STATES[state] if state < len(STATES) else str(state),
                             lock=level(dut.lock), lol=level(dut.lol), ref_lost=level(dut.ref_lost),
                             wrong_band=level(dut.wrong_band), cal_fail=level(dut.u_sequencer.cal_fail)))

    # waiting
    async def periods(self, count):
        """Wait a number of reference periods, ending just before a rising edge."""
        target = len(self.rows) + count
        while len(self.rows) < target:
            if self.unknown:
                raise UnknownLevel(self.unknown)
            await Timer(T_HALF_PS // 2, unit="ps")

    async def until(self, condition, limit):
        """Wait until condition(self) holds at the end of a period; the periods taken, or None at the limit."""
        first = len(self.rows)
        while len(self.rows) - first < limit:
            await self.periods(1)
            if self.rows and condition(self):
                return len(self.rows) - first
        return None

    # register port
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.bus_clk)
        dut.address.value, dut.write_data.value, dut.write.value = address, data, 1
        await FallingEdge(dut.bus_clk)
        dut.write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.bus_clk)
        dut.address.value = address
        await RisingEdge(dut.bus_clk)
        await RisingEdge(dut.bus_clk)
        await ReadOnly()
        value = level(dut.read_data)
        await FallingEdge(dut.bus_clk)
        return value

    async def status(self):
        value = await self.read(STATUS)
        return {name: (value >> bit) & 1 for bit, name in enumerate(STATUS_BITS)}

    # views of the run
    @property
    def last(self):
        return self.rows[-1]

    def state(self):
        return self.rows[-1].state if self.rows else "OFF"
