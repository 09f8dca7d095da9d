"""Read delay and local bitline droop of Barreg from block currents and capacitances."""

from dataclasses import dataclass, field

import numpy as np


class ModelError(Exception):
    pass


@dataclass
class Curve:
    """A quantity tabulated against a node voltage (volts, ascending)."""

    volts: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.volts = np.asarray(self.volts, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.volts.ndim != 1 or self.volts.shape != self.values.shape or len(self.volts) < 2:
            raise ModelError("a curve needs two or more points, one value a voltage")
        if not np.all(np.isfinite(self.volts)) or not np.all(np.isfinite(self.values)):
            raise ModelError("a curve holds a value that is not a number")
        order = np.argsort(self.volts)
        self.volts, self.values = self.volts[order], self.values[order]
        if np.any(np.diff(self.volts) <= 0):
            raise ModelError("a curve repeats a voltage")

    def at(self, volts):
        if np.any(np.asarray(volts) < self.volts[0] - 1e-9) or np.any(np.asarray(volts) > self.volts[-1] + 1e-9):
            raise ModelError(f"{volts} V lies outside the curve's {self.volts[0]:.3g} to {self.volts[-1]:.3g} V")
        return np.interp(volts, self.volts, self.values)


@dataclass
class Surface:
    """A current tabulated against a node voltage and the voltage of the gate that drives it."""

    volts: np.ndarray     # node, ascending
    gates: np.ndarray     # gate, ascending
    values: np.ndarray    # [gate, node]

    def __post_init__(self):
        self.volts = np.asarray(self.volts, dtype=float)
        self.gates = np.asarray(self.gates, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.gates), len(self.volts)) or len(self.volts) < 2 or len(self.gates) < 2:
            raise ModelError("a surface needs a value at every node and gate voltage, two or more of each")
        if np.any(np.diff(self.volts) <= 0) or np.any(np.diff(self.gates) <= 0):
            raise ModelError("a surface's voltages must rise")
        if not np.all(np.isfinite(self.values)):
            raise ModelError("a surface holds a value that is not a number")

    def at(self, volts, gate):
        gate = min(max(gate, self.gates[0]), self.gates[-1])
        row = np.searchsorted(self.gates, gate, side="right") - 1
        row = min(row, len(self.gates) - 2)
        share = (gate - self.gates[row]) / (self.gates[row + 1] - self.gates[row])
        low = np.interp(volts, self.volts, self.values[row])
        high = np.interp(volts, self.volts, self.values[row + 1])
        return low + share * (high - low)

    def curve(self, gate):
        return Curve(self.volts, self.at(self.volts, gate))


def driven_fall(capacitance, current, gate_times, gate_volts, v_start, v_end, step=0.5e-12, limit=None):
    """A node falling from v_start while its pull-down's gate follows a waveform.

    C(V) dV/dt = -I(V, Vg(t)), with I the net current out of the node (a Surface, or a
    function of V and Vg). Returns the time at which the node reaches v_end and the
    node's waveform up to then; the gate holds its last value after its waveform ends.
    A node still above v_end at limit (by default 50 ns after the gate's waveform) fails.
    """
    times = [gate_times[0]]
    volts = [v_start]
    t, v = gate_times[0], v_start
    if limit is None:
        limit = gate_times[-1] + 50e-9
    while v > v_end:
        gate = float(np.interp(t, gate_times, gate_volts))
        pull = current.at(v, gate) if isinstance(current, Surface) else current(v, gate)
        v = min(v - pull * step / float(capacitance.at(v)), v_start)
        t += step
        times.append(t)
        volts.append(v)
        if t > limit:
            raise ModelError(f"the node stops falling at {v:.3f} V, short of {v_end:.3f} V")
    # the crossing itself, between the last two points
    v0, v1 = volts[-2], volts[-1]
    crossed = times[-2] + (v0 - v_end) / (v0 - v1) * step if v0 != v1 else times[-1]
    return crossed, np.array(times), np.array(volts)


def crossing(curve, level):
    """The voltage at which a monotonic transfer curve crosses level."""
    values = curve.values - level
    sign = np.sign(values)
    changes = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(changes) == 0:
        raise ModelError(f"the curve never crosses {level:.3f}")
    index = changes[0]
    v0, v1 = curve.volts[index], curve.volts[index + 1]
    y0, y1 = values[index], values[index + 1]
    return float(v0 if y1 == y0 else v0 + (v1 - v0) * (0 - y0) / (y1 - y0))


@dataclass
class Waveform:
    times: np.ndarray
    volts: np.ndarray

    def crossing(self, level, rising):
        volts = np.asarray(self.volts)
        for index in range(1, len(volts)):
            before, after = volts[index - 1], volts[index]
            if (rising and before < level <= after) or (not rising and before > level >= after):
                t0, t1 = self.times[index - 1], self.times[index]
                return float(t0 + (level - before) / (after - before) * (t1 - t0))
        raise ModelError(f"the waveform never {'rises' if rising else 'falls'} through {level:.3f} V")


@dataclass
class ReadPath:
    """Everything the model takes from the block simulations of one corner."""

    vdd: float
    clock_to_enable: dict          # mode -> seconds, clk pin to row-gate enable
    enable_to_wordline: float      # seconds, at the wordline's full load
    wordline: dict                 # mode -> Waveform of the read wordline
    lbl_capacitance: Curve         # farads against volts
    stack_current: Surface         # read stack of a stored 1 against line and wordline voltage
    weak_keeper_current: Curve     # opposes the fall
    strong_keeper_current: Curve   # slow mode only
    nand_threshold: float          # volts of the local bitline where the nand2 output crosses vdd/2
    gbl_capacitance: Curve
    pulldown_current: Surface      # against line and nand2 output voltage, net of the global keeper
    sense_threshold: float         # volts of the global bitline where the sense output crosses vdd/2
    nand_delay: dict = field(default_factory=dict)      # mode -> seconds, lbl at threshold to nand2 at vdd/2
    nand_output: dict = field(default_factory=dict)     # mode -> Waveform of the nand2 output
    output_delay: dict = field(default_factory=dict)    # mode -> seconds, gbl at threshold to the pin at vdd/2
    hold_current: Curve = None     # held line in slow mode: leakage less both keepers
    edge_charge: float = 0.0       # coulombs coupled and shared onto the line at the start of eval
    edge_time: float = 0.0         # seconds over which that charge arrives
    stages: dict = field(default_factory=dict)

    def keeper_current(self, mode, volts, strong_share=1.0):
        current = self.weak_keeper_current.at(volts)
        if mode == "slow":
            current = current + strong_share * self.strong_keeper_current.at(volts)
        return current

    def local_fall(self, mode, v_end, strong_share=1.0, limit=None, step=0.5e-12):
        wordline = self.wordline[mode]
        grid = self.stack_current.volts
        keepers = self.keeper_current(mode, grid, strong_share)

        def net(volts, gate):
            return self.stack_current.at(volts, gate) - np.interp(volts, grid, keepers)

        return driven_fall(self.lbl_capacitance, net, wordline.times, wordline.volts, self.vdd, v_end, step, limit)

    def local_bitline(self, mode):
        """Wordline at vdd/2 to the local bitline at the nand2 threshold, and the line's waveform.

        C_lbl(V) dV/dt = -(I_stack(V, V_wl(t)) - I_keep(V))
        """
        start = self.wordline[mode].crossing(self.vdd / 2, rising=True)
        crossed, _, _ = self.local_fall(mode, self.nand_threshold)
        # carry the waveform on down to a tenth of the supply for the nand2's input
        _, tail_times, tail_volts = self.local_fall(mode, 0.1 * self.vdd)
        return crossed - start, Waveform(tail_times - crossed, tail_volts)

    def keeper_stop(self):
        """The multiple of the strong keeper's current at which a slow read stops with the wordline on."""
        volts = self.stack_current.volts
        volts = volts[volts >= self.nand_threshold]
        strong = self.strong_keeper_current.at(volts)
        held = strong > 0
        if not np.any(held):
            raise ModelError("the strong keeper holds no current above the nand2 threshold")
        left = self.stack_current.at(volts, self.stack_current.gates[-1]) - self.weak_keeper_current.at(volts)
        return float(np.min(left[held] / strong[held]))

    def keeper_headroom(self, budget, iterations=14):
        """The multiple of the strong keeper's current at which the slow-mode local bitline stage takes budget."""
        start = self.wordline["slow"].crossing(self.vdd / 2, rising=True)

        def meets(share):
            try:
                self.local_fall("slow", self.nand_threshold, share, start + budget, step=2e-12)
            except ModelError:
                return False
            return True

        if not meets(0.0):
            return 0.0
        low, high = 0.0, self.keeper_stop()
        for _ in range(iterations):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if meets(middle) else (low, middle)
        return 0.5 * (low + high)

    def global_bitline(self, mode):
        """nand2 output at vdd/2 to the global bitline at the sense threshold.

        C_gbl(V) dV/dt = -I_pd(V, V_nand(t))
        """
        nand = self.nand_output[mode]
        start = nand.crossing(self.vdd / 2, rising=True)
        crossed, _, _ = driven_fall(self.gbl_capacitance, self.pulldown_current, nand.times, nand.volts,
                                    self.vdd, self.sense_threshold)
        return crossed - start

    def access(self, mode):
        stages = {
            "clock_to_enable": self.clock_to_enable[mode],
            "enable_to_wordline": self.enable_to_wordline,
            "local_bitline": self.local_bitline(mode)[0],
            "nand2": self.nand_delay[mode],
            "global_bitline": self.global_bitline(mode),
            "sense_latch_buffer": self.output_delay[mode],
        }
        self.stages[mode] = stages
        return sum(stages.values())

    def droop(self, evaluate, steps=2000):
        """Local bitline droop of a held line over an evaluate phase: times (s) and droop (V).

        C(V) dV/dt = -(I_hold(V) + I_edge(t)), where I_hold is the leakage that pulls the line
        down less the keepers that hold it up, and I_edge delivers the edge charge (coupling
        and charge sharing) evenly over the edge time at the start of eval.
        """
        if self.hold_current is None:
            raise ModelError("no hold current, so no droop")
        if evaluate <= self.edge_time or self.edge_time <= 0:
            raise ModelError("an evaluate phase must outlast a positive edge time")
        times = np.concatenate([np.linspace(0, self.edge_time, 400),
                                np.geomspace(self.edge_time * 1.01, evaluate, steps)])
        low = self.hold_current.volts[0]
        volts = np.empty_like(times)
        volts[0] = self.vdd
        edge_current = self.edge_charge / self.edge_time
        for index in range(1, len(times)):
            step = times[index] - times[index - 1]
            injected = edge_current if times[index] <= self.edge_time else 0.0
            v = volts[index - 1]
            # backward step, so a long step onto a steep keeper curve settles instead of ringing
            guess = v
            for _ in range(60):
                slope = -(self.hold_current.at(guess) + injected) / self.lbl_capacitance.at(guess)
                updated = min(max(v + slope * step, low), self.vdd)
                if abs(updated - guess) < 1e-7:
                    break
                guess = 0.5 * (guess + updated)
            volts[index] = guess
        return times, self.vdd - volts


def error_pct(model, reference):
    if not reference > 0:
        raise ModelError(f"the reference figure {reference} is not a positive time")
    return abs(model - reference) / reference * 100
