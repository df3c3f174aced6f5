import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.interpolate import CubicSpline


def axis(values, name="frequency") -> np.ndarray:
    """Real, strictly increasing sweep axis (ngspice writes an AC axis as complex)."""
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} is empty or not a vector")
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise ValueError(f"{name} has an imaginary part")
        values = values.real
    values = values.astype(float)
    _finite(values, name)
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return values


def value_at(x, y, x0, name="value") -> float:
    """Linear interpolation of a real trace at x0, which must lie inside the data."""
    x = axis(x)
    if np.iscomplexobj(y):
        raise ValueError(f"{name} is complex, interpolate a real quantity")
    y = np.asarray(y, dtype=float)
    if y.shape != x.shape:
        raise ValueError(f"{name} and its axis differ in length")
    _finite(y, name)
    _finite(np.asarray(x0), "interpolation point")
    slack = 1e-9 * max(abs(x[0]), abs(x[-1]))
    if not x[0] - slack <= x0 <= x[-1] + slack:
        raise ValueError(f"{x0:g} is outside the data ({x[0]:g} to {x[-1]:g})")
    if x.size == 1:
        return float(y[0])
    return float(np.interp(x0, x, y))


def check_port(v_emf, v_port, i_port, r_source=50.0, rtol=1e-6) -> None:
    """Raise unless v_port and i_port (into the DUT) belong to the port fed by v_emf.

    The port is the EMF in series with r_source, so v_port = v_emf - r_source * i_port
    must hold at every point. An output trace passed as the port fails this even when
    its magnitude looks plausible, and so does a branch current of the wrong sign.
    """
    v_emf, v_port, i_port = (np.asarray(trace, dtype=complex) for trace in (v_emf, v_port, i_port))
    if not v_emf.shape == v_port.shape == i_port.shape:
        raise ValueError("port traces differ in length")
    for trace, name in ((v_emf, "emf"), (v_port, "port voltage"), (i_port, "port current")):
        _finite(trace, name)
    if np.any(v_emf == 0):
        raise ValueError("emf is zero")

    scale = np.abs(v_emf)
    if np.any(np.abs(v_port) > scale * (1 + rtol)):
        raise ValueError("port voltage exceeds the emf, so it is not the port (input and output swapped?)")
    if np.any(np.abs(v_emf - r_source * i_port - v_port) > rtol * scale):
        raise ValueError("port voltage and current do not satisfy the source resistor (input and output swapped?)")
    with np.errstate(divide="ignore", invalid="ignore"):
        resistance = (v_port / i_port).real
    if np.any(~(resistance >= -rtol * r_source)):
        raise ValueError("port input impedance is not passive (input and output swapped?)")


def check_source(v_emf, v_port, i_port, r_source=50.0, rtol=1e-6) -> None:
    """Raise unless v_port = v_emf - r_source * i_port at every point.

    The part of check_port that holds for any load, active ones included, so it
    can guard a sweep that looks for a negative input resistance.
    """
    v_emf, v_port, i_port = (np.asarray(trace, dtype=complex) for trace in (v_emf, v_port, i_port))
    if not v_emf.shape == v_port.shape == i_port.shape:
        raise ValueError("port traces differ in length")
    for trace, name in ((v_emf, "emf"), (v_port, "port voltage"), (i_port, "port current")):
        _finite(trace, name)
    if np.any(v_emf == 0):
        raise ValueError("emf is zero")
    if np.any(np.abs(v_emf - r_source * i_port - v_port) > rtol * np.abs(v_emf)):
        raise ValueError("port voltage and current do not satisfy the source resistor (input and output swapped?)")


def least_resistance(f, z_in, f_lo, f_hi, per_decade=100) -> tuple[float, float]:
    """Least real part of z_in over [f_lo, f_hi] and the frequency where it falls.

    The sweep must cover the span with about per_decade points a decade or more
    everywhere (ngspice spreads the points of a dec sweep evenly over the span,
    so it gives a little under the number asked for), since a coarser one can
    step over a narrow dip.
    """
    f = axis(f)
    z_in = np.asarray(z_in, dtype=complex)
    if z_in.shape != f.shape:
        raise ValueError("impedance and frequency differ in length")
    _finite(z_in, "input impedance")
    if not 0 < f_lo < f_hi:
        raise ValueError("empty span")
    slack = 1e-6
    if f[0] > f_lo * (1 + slack) or f[-1] < f_hi * (1 - slack):
        raise ValueError(f"sweep {f[0]:g} to {f[-1]:g} Hz does not cover {f_lo:g} to {f_hi:g} Hz")
    inside = (f >= f_lo * (1 - slack)) & (f <= f_hi * (1 + slack))
    if np.max(np.diff(np.log10(f[inside]))) > 1.01 / per_decade:
        raise ValueError(f"sweep has fewer than {per_decade} points a decade")
    resistance = z_in.real[inside]
    index = int(np.argmin(resistance))
    return float(resistance[index]), float(f[inside][index])


def gain_db(f, v_out, v_emf, f0) -> float:
    """Gain at f0 from the available voltage (half the EMF) to v_out."""
    v_out = np.asarray(v_out)
    v_emf = np.asarray(v_emf)
    _finite(v_out, "output")
    _finite(v_emf, "emf")
    if np.any(v_emf == 0):
        raise ValueError("emf is zero")
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(np.abs(v_out) / (np.abs(v_emf) / 2))
    return value_at(f, gain, f0, "gain")


def s11_db(f, z_in, z0=50.0) -> np.ndarray:
    import skrf

    f = axis(f)
    z_in = np.asarray(z_in, dtype=complex)
    if z_in.shape != f.shape:
        raise ValueError("impedance and frequency differ in length")
    _finite(z_in, "input impedance")
    network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), z=z_in.reshape(-1, 1, 1), z0=z0)
    s11 = network.s_db[:, 0, 0]
    _finite(s11, "S11")
    return s11


def s11_max_db(f, z_in, f_lo=2.400e9, f_hi=2.4835e9, z0=50.0) -> float:
    """Worst S11 over [f_lo, f_hi], band edges interpolated."""
    f = axis(f)
    if not f_lo < f_hi:
        raise ValueError("empty band")
    s11 = s11_db(f, z_in, z0)
    edges = [value_at(f, s11, edge, "S11") for edge in (f_lo, f_hi)]
    inside = s11[(f >= f_lo) & (f <= f_hi)]
    return float(max(edges + list(inside)))


def loaded_q(f, z_in, f0, z0=50.0) -> float:
    """Loaded Q of the input at f0, taken as a series resonance driven from z0:
    w0·|dX/dw| / (2·(R + z0)), with R and X the input impedance at f0."""
    f = axis(f)
    z_in = np.asarray(z_in, dtype=complex)
    if z_in.shape != f.shape or f.size < 3:
        raise ValueError("impedance and frequency differ in length, or too few points")
    _finite(z_in, "input impedance")
    slope = np.gradient(z_in.imag, 2 * np.pi * f)
    resistance = value_at(f, z_in.real, f0, "input resistance")
    dx_dw = value_at(f, slope, f0, "reactance slope")
    if resistance + z0 <= 0:
        raise ValueError("input resistance is not passive")
    return float(2 * np.pi * f0 * abs(dx_dw) / (2 * (resistance + z0)))


def nf_db(onoise_psd_v2_per_hz, h_emf_to_out, r_source=50.0, t0=290.0):
    """Noise figure from the output noise PSD of every source but the port resistor."""
    psd = np.asarray(onoise_psd_v2_per_hz, dtype=float)
    gain = np.abs(np.asarray(h_emf_to_out))
    _finite(psd, "output noise")
    _finite(gain, "emf to output gain")
    if np.any(psd < 0):
        raise ValueError("negative noise power density")
    if np.any(gain == 0):
        raise ValueError("zero gain from the emf to the output")
    source = 4 * BOLTZMANN * t0 * r_source * gain**2
    figure = 10 * np.log10(1 + psd / source)
    return float(figure) if figure.ndim == 0 else figure


def tone_amplitude(t, v, t_start, t_stop, f0, drift=False, points_per_period=64) -> float:
    """Amplitude of the f0 component of v over [t_start, t_stop].

    ngspice time steps are not uniform. The trace is resampled by a cubic spline
    on a uniform grid before the least-squares fit, to keep harmonics orthogonal
    to the fitted tone.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and signal differ in shape")
    _finite(t, "time")
    _finite(v, "signal")
    if not f0 > 0:
        raise ValueError("tone frequency must be positive")
    if not t_start < t_stop:
        raise ValueError("empty fit window")
    if t.size < 4 or t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"fit window {t_start:g} to {t_stop:g} s is outside the data")
    periods = (t_stop - t_start) * f0
    if periods < 1:
        raise ValueError("fit window is shorter than one period")

    # drop repeated time points
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, v = t[keep], v[keep]
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    window = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(window) < 4 * periods:
        raise ValueError("fewer than four samples per period in the fit window")

    # uniform resample
    count = int(np.ceil(periods * points_per_period)) + 1
    grid = np.linspace(t_start, t_stop, count)
    sample = CubicSpline(t, v)(grid)

    # least squares
    phase = 2 * np.pi * f0 * (grid - t_start)
    columns = [np.cos(phase), np.sin(phase), np.ones_like(grid)]
    if drift:
        columns.append((grid - grid.mean()) / (t_stop - t_start))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sample, rcond=None)
    return float(np.hypot(solution[0], solution[1]))


def tone_gain_db(t, v_out, t_start, t_stop, f0, amp_available, drift=False) -> float:
    if not amp_available > 0:
        raise ValueError("available amplitude must be positive")
    amplitude = tone_amplitude(t, v_out, t_start, t_stop, f0, drift)
    if amplitude == 0:
        raise ValueError("no tone at the output")
    return float(20 * np.log10(amplitude / amp_available))


def _finite(values, name):
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinity")
