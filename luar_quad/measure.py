import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class SettlingError(MeasureError):
    """The run oscillates, but a settling condition does not hold to the end."""


class WindowError(MeasureError):
    """The run settles too late for its measuring window."""


class PullinError(MeasureError):
    """The pull-in time constant cannot be fitted."""


class HeldError(PullinError):
    """e held within FIT_FLOOR_DEG of its final value from the moment the swing settled."""


# WAVEFORM FILES

class Waveforms:
    """Columns of one transient run, looked up by name without regard to case."""

    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = [name.lower() for name in names]
        self.data = data
        self.time = data[:, 0]

    def __getitem__(self, name):
        index = self._index(name)
        if index is None:
            raise MeasureError(f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})")
        return self.data[:, index]

    def differential(self, plus, minus):
        return self[plus] - self[minus]

    def _index(self, name):
        for candidate in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
            if candidate in self.names:
                return self.names.index(candidate)
        return None


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: file is empty")
    names = numbered[0][1]
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: header does not start with 'time' (found: {' '.join(names)})")
    lowered = [name.lower() for name in names]
    for name in names:
        if lowered.count(name.lower()) > 1:
            raise MeasureError(f"{path}: column '{name}' appears twice (write the file with set wr_singlescale)")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} values, header has {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a value that is not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    data = np.array(rows, dtype=float)
    finite = np.all(np.isfinite(data), axis=1)
    if not finite.all():
        number = numbered[1 + int(np.argmin(finite))][0]
        raise MeasureError(f"{path}: line {number} holds a value that is not a finite number")
    steps = np.diff(data[:, 0])
    if (steps < 0).any():
        row = int(np.argmax(steps < 0)) + 1
        raise MeasureError(f"{path}: time goes back at line {numbered[1 + row][0]} "
                           f"({data[row - 1, 0]:.6e} then {data[row, 0]:.6e})")

    # ngspice writes a breakpoint twice; the later row is the one after the step
    keep = np.append(steps > 0, True)
    return Waveforms(path, names, data[keep])


# CROSSINGS AND CYCLES

def _window(time, start, stop):
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if stop <= start:
        raise MeasureError(f"empty window from {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns")
    return start, stop


def crossings(time, signal, edge="rising", start=None, stop=None):
    """Zero crossings of signal, linearly interpolated between samples, in seconds."""
    if edge not in ("rising", "falling"):
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    start, stop = _window(time, start, stop)
    before, after = signal[:-1], signal[1:]
    if edge == "rising":
        found = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        found = np.nonzero((before >= 0) & (after < 0))[0]
    fraction = -before[found] / (after[found] - before[found])
    times = time[found] + fraction * (time[found + 1] - time[found])
    return times[(times >= start) & (times <= stop)]


def frequency(time, signal, start=None, stop=None):
    """Frequency in Hz from the mean period of rising crossings in the window."""
    edges = crossings(time, signal, "rising", start, stop)
    if len(edges) < 2:
        raise MeasureError("no oscillation: fewer than two rising crossings in the frequency window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycle_swings(time, signal, start=None, stop=None, reference=None):
    """Peak-to-peak value of signal in each cycle, cycles running between rising
    crossings of reference (signal itself by default). Returns cycle starts and swings."""
    edges = crossings(time, signal if reference is None else reference, "rising", start, stop)
    first = np.searchsorted(time, edges, side="left")
    last = np.searchsorted(time, edges, side="right")
    swings = np.empty(max(len(edges) - 1, 0))
    for cycle in range(len(swings)):
        segment = signal[first[cycle]:last[cycle + 1]]
        swings[cycle] = segment.max() - segment.min() if len(segment) else 0.0
    return edges[:-1], swings


def swing(time, signal, start=None, stop=None, reference=None):
    """Mean over the window's cycles of the per-cycle peak-to-peak value, in V."""
    _, swings = cycle_swings(time, signal, start, stop, reference)
    if len(swings) == 0:
        raise MeasureError("no oscillation: no full cycle in the swing window")
    return float(swings.mean())


STEADY = 0.95             # least cycle swing in a window, as a share of the window's mean


def steady_swing(time, tanks, start, stop):
    """Fail when a tank swing still moves in the window from start to stop (s)."""
    for name, signal in tanks.items():
        _, swings = cycle_swings(time, signal, start, stop)
        if len(swings) == 0:
            raise MeasureError(f"no oscillation: no full {name} tank cycle from "
                               f"{start * 1e9:g} to {stop * 1e9:g} ns")
        if swings.min() < STEADY * swings.mean():
            raise MeasureError(f"the {name} tank swing still moves in the window from "
                               f"{start * 1e9:g} to {stop * 1e9:g} ns ({swings.min():.3f} Vpp "
                               f"against a mean of {swings.mean():.3f} Vpp)")

def amplitude(time, signal, start=None, stop=None, reference=None):
    return swing(time, signal, start, stop, reference) / 2


def amplitude_imbalance_db(time, signal_i, signal_q, start=None, stop=None):
    ratio = amplitude(time, signal_i, start, stop) / amplitude(time, signal_q, start, stop)
    return abs(20 * math.log10(ratio))


def buffer_swing(time, outputs, start=None, stop=None):
    """Smallest swing of the buffer outputs. outputs maps a name to (signal, reference),
    the reference being the differential output that sets the cycles. Returns (vpp, name)."""
    swings = {name: swing(time, signal, start, stop, reference) for name, (signal, reference) in outputs.items()}
    name = min(swings, key=swings.get)
    return swings[name], name


# QUADRATURE

def quadrature_error(phi_deg):
    """Signed error e and sequence s for the phase phi (deg) by which I leads Q."""
    phi = np.asarray(phi_deg, dtype=float)
    phi = phi - 360.0 * np.ceil((phi - 180.0) / 360.0)
    sequence = np.where(phi > 0, 1, -1)
    return phi - 90.0 * sequence, sequence


def _edge_phases(time, signal_i, signal_q, edge, start, stop):
    """Per I cycle on one edge: crossing time and the phase (deg) by which I leads Q."""
    edges_i = crossings(time, signal_i, edge, start, stop)
    edges_q = crossings(time, signal_q, edge, start, stop)
    if len(edges_i) < 2 or len(edges_q) == 0:
        return np.empty(0), np.empty(0)

    starts = edges_i[:-1]
    periods = np.diff(edges_i)
    after = np.searchsorted(edges_q, starts)
    later = edges_q[np.minimum(after, len(edges_q) - 1)]
    earlier = edges_q[np.maximum(after - 1, 0)]
    nearest = np.where(np.abs(later - starts) < np.abs(earlier - starts), later, earlier)

    # Cycles where Q has no edge within a period of I are dropped, not wrapped.
    valid = np.abs(nearest - starts) <= periods
    return starts[valid], 360.0 * (nearest[valid] - starts[valid]) / periods[valid]


def phase_errors(time, signal_i, signal_q, start=None, stop=None):
    """Per I cycle: rising crossing time, e (deg) and sequence, with the phase taken as the
    mean of the rising-edge and falling-edge phases. Unequal duty cycles move the two edges
    apart, and their mean is the phase of the fundamental."""
    rising, phi_rising = _edge_phases(time, signal_i, signal_q, "rising", start, stop)
    falling, phi_falling = _edge_phases(time, signal_i, signal_q, "falling", start, stop)
    if len(rising) < 2 or len(falling) == 0:
        return np.empty(0), np.empty(0), np.empty(0, dtype=int)

    # Pair each rising edge with the falling edge that follows it within the same cycle.
    following = np.searchsorted(falling, rising)
    inside = following < len(falling)
    rising, phi_rising, following = rising[inside], phi_rising[inside], following[inside]
    cycle = np.append(np.diff(rising), np.inf)
    inside = falling[following] - rising < cycle
    rising, phi_rising = rising[inside], phi_rising[inside]
    phi_falling = phi_falling[following[inside]]

    # circular mean of the two phases
    apart = (phi_falling - phi_rising + 180.0) % 360.0 - 180.0
    error, sequence = quadrature_error(phi_rising + apart / 2)
    return rising, error, sequence


def settled_error(time, signal_i, signal_q, cycles=20, start=None, stop=None):
    """Signed mean e (deg) and sequence over the last cycles of the window."""
    _, error, sequence = phase_errors(time, signal_i, signal_q, start, stop)
    if len(error) < cycles:
        raise MeasureError(f"no oscillation: {len(error)} cycles with a phase, {cycles} needed")
    error, sequence = error[-cycles:], sequence[-cycles:]
    if np.any(sequence != sequence[0]):
        raise SettlingError(f"sequence changes within the last {cycles} cycles")
    return float(error.mean()), int(sequence[0])


def quadrature(time, signal_i, signal_q, cycles=20, start=None, stop=None):
    """phase_error_deg and sequence over the last cycles of the window."""
    error, sequence = settled_error(time, signal_i, signal_q, cycles, start, stop)
    return abs(error), sequence


# START-UP AND SETTLING

def _seconds(ns):
    return None if ns is None else ns * 1e-9


def swing_settled(time, tank_i, tank_q, start, stop, final_ns=20.0, floor_v=0.05, fraction=0.9):
    """Time (s) from which both tank swings hold fraction of their final value, the final
    value being the mean cycle swing over the last final_ns before stop (s)."""
    final_start = stop - final_ns * 1e-9
    if final_start <= start:
        raise MeasureError(f"too short for start-up: {(stop - start) * 1e9:.1f} ns after enable, "
                           f"more than the {final_ns:g} ns of final swing needed")

    tanks = {}
    for name, tank in (("I tank", tank_i), ("Q tank", tank_q)):
        starts, swings = cycle_swings(time, tank, start, stop)
        final = swings[starts >= final_start]
        if len(final) == 0 or final.mean() < floor_v:
            reached = final.mean() if len(final) else 0.0
            raise MeasureError(f"no oscillation: {name} swings {reached * 1e3:.1f} mVpp over the last "
                               f"{final_ns:g} ns, floor is {floor_v * 1e3:.0f} mVpp")
        tanks[name] = starts, swings, fraction * final.mean()

    settled = []
    for name, (starts, swings, target) in tanks.items():
        low = np.nonzero(swings < target)[0]
        settled.append(_holds_from(starts, low, f"{name} swing ({swings[-1]:.3f} Vpp in the last cycle, "
                                                f"{target:.3f} Vpp needed)"))
    return max(settled)


def startup_ns(time, tank_i, tank_q, signal_i, signal_q, enable_ns, stop_ns=None,
               final_ns=20.0, floor_v=0.05, fraction=0.9, limit_deg=5.0):
    """Time after enable from which both tank swings hold fraction of their final
    value and |e| between signal_i and signal_q holds within limit_deg."""
    enable = enable_ns * 1e-9
    stop = time[-1] if stop_ns is None else stop_ns * 1e-9
    swing_from = swing_settled(time, tank_i, tank_q, enable, stop, final_ns, floor_v, fraction)

    times, error, _ = phase_errors(time, signal_i, signal_q, enable, stop)
    if len(error) == 0:
        raise MeasureError("no oscillation: no phase found between I and Q")
    outside = np.nonzero(np.abs(error) > limit_deg)[0]
    phase_from = _holds_from(times, outside, f"phase error ({error[-1]:.2f} deg in the last cycle, "
                                             f"{limit_deg:g} deg allowed)")

    return (max(swing_from, phase_from) - enable) * 1e9


def phase_settling_ns(time, signal_i, signal_q, start_ns, stop_ns=None, cycles=20, limit_deg=5.0):
    """Time after start_ns from which e holds within limit_deg of its own mean over the last cycles."""
    times, error, _ = phase_errors(time, signal_i, signal_q, start_ns * 1e-9, _seconds(stop_ns))
    if len(error) < cycles:
        raise MeasureError(f"no oscillation: {len(error)} cycles with a phase, {cycles} needed")
    final = error[-cycles:].mean()
    outside = np.nonzero(np.abs(error - final) > limit_deg)[0]
    settled = _holds_from(times, outside, f"phase error ({error[-1]:.2f} deg in the last cycle, "
                                          f"within {limit_deg:g} deg of {final:.2f} deg needed)")
    return (settled - start_ns * 1e-9) * 1e9


def _holds_from(starts, failing, what):
    if len(failing) == 0:
        return starts[0]
    if failing[-1] + 1 >= len(starts):
        raise SettlingError(f"{what} never settles")
    return starts[failing[-1] + 1]


FIT_FLOOR_DEG = 0.3       # least |e - e_final| that the pull-in fit reads
FIT_CEILING_DEG = 30.0    # the fit starts after the last cycle farther than this from e_final


def pullin_ns(time, tank_i, tank_q, signal_i, signal_q, start_ns, stop_ns=None, cycles=20, final_ns=20.0,
              lowest_deg=FIT_FLOOR_DEG, highest_deg=FIT_CEILING_DEG):
    """Pull-in time constant in ns from a log-linear fit of |e - e_final| against time, over the
    cycles after both tank swings hold 90% of their final swing and after the last such cycle
    farther than highest_deg from e_final, leaving out those within lowest_deg of it."""
    start = start_ns * 1e-9
    stop = time[-1] if stop_ns is None else stop_ns * 1e-9
    swing_from = swing_settled(time, tank_i, tank_q, start, stop, final_ns)
    times, error, _ = phase_errors(time, signal_i, signal_q, start, stop)
    if len(error) < cycles:
        raise PullinError(f"pull-in time constant: {len(error)} cycles with a phase, {cycles} needed")
    distance = np.abs(error - error[-cycles:].mean())

    # Growth is left out, because at small swing the coupling pulls far faster than once the swing holds.
    after = np.nonzero(times >= swing_from)[0]
    if len(after) == 0:
        raise PullinError(f"pull-in time constant: no cycle with a phase after the swing settled at "
                          f"{(swing_from - start) * 1e9:.2f} ns")
    far = after[distance[after] > highest_deg]
    chosen = np.arange(far[-1] + 1 if len(far) else after[0], len(distance))
    chosen = chosen[distance[chosen] >= lowest_deg]

    when = f"the swing settled at {(swing_from - start) * 1e9:.2f} ns"
    if len(chosen) == 0 and len(far) == 0:
        raise HeldError(f"pull-in time constant: e held within {lowest_deg:g} deg of its final value from the "
                        f"moment {when} ({distance[after[0]]:.3f} deg then)")
    if len(chosen) < 3:
        raise PullinError(f"pull-in time constant: {len(chosen)} cycles at least {lowest_deg:g} deg from e_final "
                          f"after {when}, 3 needed; e was {distance[after[0]]:.3f} deg from its final value then")

    slope = np.polyfit(times[chosen], np.log(distance[chosen]), 1)[0]
    if not slope < 0:
        raise PullinError("pull-in time constant: |e - e_final| does not decay")
    return -1e9 / slope


def fitted_pullin(time, tank_i, tank_q, signal_i, signal_q, start_ns, stop_ns=None, cycles=20, final_ns=20.0):
    """pullin_ns, or None where e held within FIT_FLOOR_DEG of e_final once the swing settled."""
    try:
        return pullin_ns(time, tank_i, tank_q, signal_i, signal_q, start_ns, stop_ns, cycles, final_ns)
    except HeldError:
        return None


def settling(time, tank_i, tank_q, signal_i, signal_q, start_ns, stop_ns=None, cycles=20, final_ns=20.0):
    """Start-up time (None where start-up is not met), the reason it is not met, and the
    settling time that the window check uses: start-up, or else the phase settling time."""
    try:
        startup = startup_ns(time, tank_i, tank_q, signal_i, signal_q, start_ns, stop_ns, final_ns)
    except SettlingError as problem:
        return None, str(problem), phase_settling_ns(time, signal_i, signal_q, start_ns, stop_ns, cycles)
    return startup, None, startup


def check_window(window_ns, settled_ns, pullin, settled_by="startup", origin="enable"):
    """Fail a window that starts before settling + 5 T (all in ns after origin). A pullin of
    None stands for a run whose e held within FIT_FLOOR_DEG of e_final once the swing settled."""
    # Such a run's residual is below 0.3 deg and only decays, so it counts as settled from start-up.
    if pullin is None:
        if window_ns < settled_ns:
            raise WindowError(f"measuring window starts too early: {window_ns:.2f} ns after {origin}, before "
                              f"{settled_by} = {settled_ns:.2f} ns (e within {FIT_FLOOR_DEG:g} deg of final "
                              f"once the swing settled)")
        return
    earliest = settled_ns + 5 * pullin
    if window_ns < earliest:
        raise WindowError(f"measuring window starts too early: {window_ns:.2f} ns after {origin}, "
                          f"before {settled_by} + 5 T = {settled_ns:.2f} + 5 x {pullin:.2f} = {earliest:.2f} ns")


def check_settled(time, tank_i, tank_q, signal_i, signal_q, start_ns, window_ns, pullin, stop_ns=None,
                  cycles=20, final_ns=20.0, origin="enable"):
    """Settled-quadrature check of a window that starts window_ns after start_ns: it must start
    after the run's start-up (or phase settling) plus 5 pullin. Returns settling()'s triple."""
    startup, problem, settled = settling(time, tank_i, tank_q, signal_i, signal_q, start_ns, stop_ns, cycles, final_ns)
    check_window(window_ns, settled, pullin, "phase settling" if startup is None else "startup", origin)
    return startup, problem, settled


# SUPPLY

def mean_value(time, signal, start=None, stop=None):
    """Time average of signal over the window, for uneven time steps."""
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def power_mw(time, v_vdd, i_vdd, i_ref, start=None, stop=None):
    """Time average of v_vdd * (i_vdd + i_ref) in mW. Currents are positive when drawn."""
    start, stop = _window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(grid, time, v_vdd * (i_vdd + i_ref))
    mean = np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)) / (stop - start)

    # A negative result means a current was saved with the ngspice branch sign.
    if mean < 0:
        raise MeasureError(f"power is negative ({mean * 1e3:.3f} mW), check the sign of i_vdd and i_ref")
    return mean * 1e3


# STEPPED TUNE

@dataclass
class Segment:
    start_ns: float     # enable edge or tune step
    stop_ns: float      # next step or run end
    error_deg: float    # signed mean e over the last cycles
    sequence: int
    imbalance_db: float
    pullin_ns: object   # None where e held within FIT_FLOOR_DEG of final once the swing settled
    settled_ns: float   # after start_ns
    tank_error_deg: float = 0.0
    balance_db: float = 0.0     # signed, I over Q


def macro_signals(waves):
    """Differential I tank, Q tank, I output and Q output of a run of the macro."""
    return (waves.differential("tank_ip", "tank_in"), waves.differential("tank_qp", "tank_qn"),
            waves.differential("out_ip", "out_in"), waves.differential("out_qp", "out_qn"))


def buffer_outputs(waves, out_i, out_q):
    """Each buffer output with the differential signal that marks its cycles, for buffer_swing."""
    return {name: (waves[name], out_i if name.startswith("out_i") else out_q)
            for name in ("out_ip", "out_in", "out_qp", "out_qn")}


def segments(path, enable_ns, boundaries_ns, cycles=20, final_ns=20.0):
    """e, sequence and tank amplitude imbalance over the last cycles of each stretch of
    a run whose tune steps at boundaries_ns, each window checked against its own settling."""
    waves = read_wrdata(path)
    time = waves.time
    tank_i, tank_q, out_i, out_q = macro_signals(waves)

    end_ns = time[-1] * 1e9
    edges = [enable_ns, *boundaries_ns, end_ns]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasureError(f"{path}: tune steps at {', '.join(f'{step:g}' for step in boundaries_ns)} ns do not "
                           f"rise between the enable edge at {enable_ns:g} ns and the run end at {end_ns:.2f} ns")

    found = []
    for number, start_ns in enumerate(edges[:-1], 1):
        stop_ns = edges[number] if number < len(edges) - 1 else None
        try:
            # A step too small to fit borrows the start-up time constant.
            try:
                pullin = fitted_pullin(time, tank_i, tank_q, out_i, out_q, start_ns, stop_ns, cycles, final_ns)
            except PullinError:
                if not found:
                    raise
                pullin = found[0].pullin_ns

            error, sequence = settled_error(time, out_i, out_q, cycles, start_ns * 1e-9, _seconds(stop_ns))
            times, _, _ = phase_errors(time, out_i, out_q, start_ns * 1e-9, _seconds(stop_ns))
            window = times[-cycles]
            origin = "enable" if number == 1 else "the tune step"
            _, _, settled = check_settled(time, tank_i, tank_q, out_i, out_q, start_ns, window * 1e9 - start_ns,
                                          pullin, stop_ns, cycles, final_ns, origin)
            balance = 20 * math.log10(amplitude(time, tank_i, window, _seconds(stop_ns))
                                      / amplitude(time, tank_q, window, _seconds(stop_ns)))
            imbalance = abs(balance)
            tank_error, _ = settled_error(time, tank_i, tank_q, cycles, start_ns * 1e-9, _seconds(stop_ns))
        except MeasureError as problem:
            raise type(problem)(f"{path}: segment {number} ({start_ns:.2f} to {edges[number]:.2f} ns): "
                               f"{problem}") from None
        found.append(Segment(start_ns, float(edges[number]), error, sequence, imbalance,
                             None if pullin is None else float(pullin), float(settled), tank_error, balance))
    return found


# COMMAND LINE

def pullin_run(path, enable_ns, cycles=20, final_ns=20.0):
    """Pull-in time constant (None where e held within FIT_FLOOR_DEG of final once the swing
    settled), start-up time and why it is missing, of the qvco bench's near-in-phase run."""
    waves = read_wrdata(path)
    signals = macro_signals(waves)
    try:
        pullin = fitted_pullin(waves.time, *signals, enable_ns, cycles=cycles, final_ns=final_ns)
        try:
            return pullin, startup_ns(waves.time, *signals, enable_ns, final_ns=final_ns), None
        except SettlingError as problem:
            return pullin, None, str(problem)
    except MeasureError as problem:
        raise type(problem)(f"{path}: {problem}") from None


def measure_qvco(path, enable_ns, pullin_path, cycles=20, final_ns=20.0):
    """Figures of the qvco bench as (name, value) pairs, and why startup_ns or near_startup_ns
    is missing where one is. The window check of the main run takes its pull-in time
    constant from the pull-in run at pullin_path."""
    pullin, near_startup, near_problem = pullin_run(pullin_path, enable_ns, cycles, final_ns)
    waves = read_wrdata(path)
    time = waves.time
    tank_i, tank_q, out_i, out_q = macro_signals(waves)
    enable = enable_ns * 1e-9
    final_start = time[-1] - final_ns * 1e-9

    phase_error, sequence = quadrature(time, out_i, out_q, cycles, start=enable)
    times, _, _ = phase_errors(time, out_i, out_q, start=enable)
    window = min(times[-cycles], final_start)
    startup, problem, _ = check_settled(time, tank_i, tank_q, out_i, out_q, enable_ns, (window - enable) * 1e9,
                                        pullin, cycles=cycles, final_ns=final_ns)

    outputs = buffer_outputs(waves, out_i, out_q)
    figures = [("phase_error_deg", phase_error), ("sequence", sequence)]
    if startup is not None:
        figures.append(("startup_ns", startup))
    figures += [
        ("frequency_ghz", frequency(time, tank_i, final_start) * 1e-9),
        ("swing_i_v", swing(time, tank_i, final_start)),
        ("swing_q_v", swing(time, tank_q, final_start)),
        ("buffer_swing_vpp", buffer_swing(time, outputs, final_start)[0]),
        ("power_mw", power_mw(time, waves["v_vdd"], waves["i_vdd"], waves["i_ref"], final_start)),
        ("supply_v", mean_value(time, waves["v_vdd"], final_start)),
    ]
    problems = {"startup_ns": problem, "near_startup_ns": near_problem}
    if pullin is None:
        problems["pullin_ns"] = (f"e held within {FIT_FLOOR_DEG:g} deg of its final value once the swing settled "
                                 f"in {pullin_path}")
    else:
        figures.append(("pullin_ns", pullin))
    if near_startup is not None:
        figures.append(("near_startup_ns", near_startup))
    return figures, {name: reason for name, reason in problems.items() if reason is not None}


def signed_figures(path, enable_ns, pullin_path=None, cycles=20, final_ns=20.0):
    """Signed e at the tanks and at the outputs, signed I over Q tank imbalance and the
    pull-in time constant of one run, for mismatch and sensitivity records. The time
    constant comes from the pull-in run at pullin_path where that is given."""
    waves = read_wrdata(path)
    time = waves.time
    tank_i, tank_q, out_i, out_q = macro_signals(waves)
    final_start = time[-1] - final_ns * 1e-9
    enable = enable_ns * 1e-9
    tank_error, sequence = settled_error(time, tank_i, tank_q, cycles, start=enable)
    output_error, _ = settled_error(time, out_i, out_q, cycles, start=enable)
    ratio = amplitude(time, tank_i, final_start) / amplitude(time, tank_q, final_start)
    if pullin_path is None:
        pullin = fitted_pullin(time, tank_i, tank_q, out_i, out_q, enable_ns, cycles=cycles, final_ns=final_ns)
    else:
        pullin = pullin_run(pullin_path, enable_ns, cycles, final_ns)[0]
    figures = [("tank_error_deg", tank_error), ("output_error_deg", output_error),
               ("imbalance_db", 20 * math.log10(ratio)), ("sequence", sequence)]
    if pullin is not None:
        figures.append(("pullin_ns", pullin))
    return figures + [("frequency_ghz", frequency(time, tank_i, final_start) * 1e-9)]


def trace(path, enable_ns, step_ns=10.0):
    """(time in ns, phase by which I leads Q in degrees) of the last cycle before each step."""
    waves = read_wrdata(path)
    time = waves.time
    times, error, sequence = phase_errors(time, waves.differential("out_ip", "out_in"),
                                          waves.differential("out_qp", "out_qn"), start=enable_ns * 1e-9)
    if len(times) == 0:
        raise MeasureError(f"{path}: no oscillation: no phase found between I and Q")
    phase = error + 90 * sequence
    marks = np.arange(enable_ns + step_ns, time[-1] * 1e9 + 1e-9, step_ns)
    found = []
    for mark in marks:
        before = np.nonzero(times <= mark * 1e-9)[0]
        if len(before):
            found.append((float(mark), float(phase[before[-1]])))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luar_quad.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    qvco = commands.add_parser("qvco", help="figures of a qvco run")
    qvco.add_argument("file", help="wrdata file of the run")
    qvco.add_argument("--pullin", required=True, help="wrdata file of the near-in-phase pull-in run")
    qvco.add_argument("--enable-ns", type=float, required=True, help="time of the enable edge")
    phases = commands.add_parser("trace", help="phase between I and Q every 10 ns of a run")
    phases.add_argument("file", help="wrdata file of the run")
    phases.add_argument("--enable-ns", type=float, required=True, help="time of the enable edge")
    signed = commands.add_parser("signed", help="signed tank and output e, imbalance and pull-in of a run")
    signed.add_argument("file", help="wrdata file of the run")
    signed.add_argument("--pullin", help="wrdata file of a pull-in run to take the time constant from")
    signed.add_argument("--enable-ns", type=float, required=True, help="time of the enable edge")
    args = parser.parse_args(argv)

    try:
        if args.command == "signed":
            for name, value in signed_figures(args.file, args.enable_ns, args.pullin):
                print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
            return 0
        if args.command == "trace":
            for mark, phase in trace(args.file, args.enable_ns):
                print(f"{mark:6.1f} ns  {phase:8.2f} deg")
            return 0
        figures, problems = measure_qvco(args.file, args.enable_ns, args.pullin)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")

    # The run still counts, so the startup row fails for want of its figure.
    for name, reason in problems.items():
        print(f"{name} not printed: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
