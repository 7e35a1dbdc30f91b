from types import SimpleNamespace

import numpy as np
import pytest

FREQUENCY = 2.44e9


def uneven_time(stop, mean_step=10e-12, seed=1):
    """Time points with steps between 0.3 and 1.7 times mean_step, as a transient run gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.2 * stop / mean_step) + 10) * mean_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def quadrature_pair(time, phi_deg, amplitude_i=1.0, amplitude_q=1.0, frequency=FREQUENCY):
    """I and Q sines with I leading Q by phi_deg, which may vary with time."""
    phase = 2 * np.pi * frequency * time
    return (amplitude_i * np.sin(phase),
            amplitude_q * np.sin(phase - np.radians(phi_deg)))


def qvco_columns(enable_ns=5.0, stop_ns=255.0, sequence=1, error_final=0.3, error_start=40.0,
                 pullin_ns=10.0, phase_start_ns=30.0, growth_mid_ns=25.0, growth_ns=2.0,
                 amplitude_i=1.0, amplitude_q=0.95, steps=(), seed=3, error_of=None):
    """Columns of a synthetic qvco run. The tank envelope grows as a logistic curve and
    e decays exponentially from error_start + error_final to error_final, or follows
    error_of(time in ns) where that is given. Each step (time_ns, error_final, pullin_ns,
    amplitude_q) stands for a tune step, after which e decays to its new final value with
    its own time constant and the Q amplitude changes."""
    time = uneven_time(stop_ns * 1e-9, mean_step=4e-12, seed=seed)
    t_ns = time * 1e9
    envelope = 1 / (1 + np.exp(-(t_ns - growth_mid_ns) / growth_ns))
    envelope[t_ns < enable_ns] = 0.0
    decay = np.exp(-np.clip(t_ns - phase_start_ns, 0, None) / pullin_ns)
    error = error_final + error_start * decay if error_of is None else error_of(t_ns)
    amplitude_q = np.full_like(time, amplitude_q)
    for step_ns, step_final, step_pullin, step_amplitude in steps:
        after = t_ns >= step_ns
        reached = np.interp(step_ns, t_ns, error)
        error[after] = step_final + (reached - step_final) * np.exp(-(t_ns[after] - step_ns) / step_pullin)
        amplitude_q[after] = step_amplitude

    tank_i, tank_q = quadrature_pair(time, 90 * sequence + error, amplitude_i, amplitude_q)
    tank_i *= envelope
    tank_q *= envelope
    columns = {"time": time}
    for name, tank in (("i", tank_i), ("q", tank_q)):
        columns[f"tank_{name}p"] = 1.8 + tank / 2
        columns[f"tank_{name}n"] = 1.8 - tank / 2
    gains = {"out_ip": 0.80, "out_in": 0.78, "out_qp": 0.76, "out_qn": 0.79}
    for name, gain in gains.items():
        tank, final = (tank_i, amplitude_i) if name.startswith("out_i") else (tank_q, amplitude_q)
        sign = 1 if name.endswith("p") else -1
        columns[name] = 0.9 + sign * gain * np.tanh(6 * tank / final)
    columns["i_vdd"] = 8e-3 + 1e-3 * np.sin(2 * np.pi * 2 * FREQUENCY * time)
    columns["i_ref"] = np.full_like(time, 0.1e-3)
    columns["v_vdd"] = np.full_like(time, 1.8)
    return columns


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " " + " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, data, fmt="% .8e", header=header, comments="")
    return path


@pytest.fixture
def signals():
    return SimpleNamespace(frequency=FREQUENCY, uneven_time=uneven_time, quadrature_pair=quadrature_pair,
                           qvco_columns=qvco_columns, write_wrdata=write_wrdata)
