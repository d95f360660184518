"""Fits of the tripler's behavioural model (veriloga/tripler.va) to block simulations at one corner.

Each fit takes waveforms or small-signal sweeps that a block simulation wrote, and returns
the model's parameters by the names that the Verilog-A module declares, with its residual.
A block result that is missing, garbled or not finite, or a fit that leaves an element the
model cannot hold (a capacitance, conductance or transconductance that is not positive, a
driver that does not switch), is refused with FitError; no fit returns a default. How
closely the fitted model follows the transistors is the model bench's figure, not a gate
inside the fit.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.signal import lfilter


class FitError(ValueError):
    """A block result that the model cannot be fitted to."""


# ORDERS OF THE COMBINER'S SURFACES
# I(V1, V2) carries u**0..6 for each power s**0..3, each slope term u**0..4 for s**0..2.
STATIC_ORDERS = (6, 3)
SLOPE_ORDERS = (4, 2)
RIDGE = 1e-9                # relative to the normal matrix's diagonal, after scaling


def _finite(name, *arrays):
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.size == 0:
            raise FitError(f"{name}: no points")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: values that are not finite")


def uniform(t, *columns, step=1e-12):
    """Columns resampled onto a uniform grid; refuses time that does not rise."""
    t = np.asarray(t, dtype=float)
    _finite("capture", t, *columns)
    if t.size < 3 or np.any(np.diff(t) <= 0):
        raise FitError("capture: time does not rise strictly")
    grid = np.arange(t[0], t[-1] + step / 2, step)
    return grid, [np.interp(grid, t, np.asarray(column, dtype=float)) for column in columns]


# LEAST SQUARES

def linear_fit(columns, target, weights=None, ridge=RIDGE):
    """Coefficients of target ~ sum(c_k * columns[k]), columns scaled to unit RMS, lightly ridged."""
    A = np.column_stack(columns).astype(float)
    y = np.asarray(target, dtype=float)
    _finite("linear fit", A, y)
    if A.shape[0] < A.shape[1]:
        raise FitError(f"linear fit: {A.shape[0]} points for {A.shape[1]} coefficients")
    if weights is not None:
        w = np.sqrt(np.asarray(weights, dtype=float))
        A, y = A * w[:, None], y * w
    scale = np.sqrt(np.mean(A ** 2, axis=0))
    if np.any(scale == 0):
        raise FitError(f"linear fit: basis functions {np.flatnonzero(scale == 0).tolist()} are zero over the data")
    A = A / scale
    normal = A.T @ A
    normal += ridge * np.trace(normal) / normal.shape[0] * np.eye(normal.shape[0])
    coefficients = np.linalg.solve(normal, A.T @ y) / scale
    return coefficients


def levenberg_marquardt(residual, x0, iterations=200, tolerance=1e-12):
    """Minimises sum(residual(x)**2) from x0; numeric Jacobian. Refuses a residual that is not finite."""
    x = np.asarray(x0, dtype=float)
    r = np.asarray(residual(x), dtype=float)
    _finite("residual at the start", r)
    cost, damping = float(r @ r), 1e-3
    for _ in range(iterations):
        J = np.empty((r.size, x.size))
        for k in range(x.size):
            h = 1e-6 * max(abs(x[k]), 1e-3)
            probe = x.copy()
            probe[k] += h
            J[:, k] = (np.asarray(residual(probe), dtype=float) - r) / h
        gradient, normal = J.T @ r, J.T @ J
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = np.asarray(residual(x + step), dtype=float)
            if np.all(np.isfinite(trial)) and trial @ trial < cost:
                x, r, previous, cost = x + step, trial, cost, float(trial @ trial)
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved or previous - cost <= tolerance * previous:
            break
    return x, cost


# DRIVERS

def lag(x, dt, tau):
    """First-order lag of a uniformly sampled x (exact for x linear between samples)."""
    x = np.asarray(x, dtype=float)
    if tau <= 0:
        return x.copy()
    a = math.exp(-dt / tau)
    b = 1 - tau / dt * (1 - a)          # weight of the newer sample
    # y[k] = a y[k-1] + (1 - a - b) x[k-1] + b x[k], from y[0] = x[0]
    y, _ = lfilter([b, 1 - a - b], [1.0, -a], x, zi=[(1 - b) * x[0]])
    return y


def driver_target(v1, v_trip, v_width):
    """The drivers' static transfer, V2 normalised to +-1 about VDD/2: an inverting tanh."""
    return -np.tanh((np.asarray(v1) - v_trip) / v_width)


@dataclass(frozen=True)
class Driver:
    """V1 through a lag (the gate delay), an inverting tanh, and a lag (the output pole) to V2."""
    tau_in: float           # lag of V1 at the drivers' gates, s
    v_trip: float           # V1 at which V2 crosses VDD/2, V
    v_width: float          # V1 over which V2 swings tanh(1) of its half range, V
    tau_out: float          # lag of V2, s

    def s(self, v1, dt):
        return lag(driver_target(lag(v1, dt, self.tau_in), self.v_trip, self.v_width), dt, self.tau_out)


def fit_driver(v1, v2, dt, vdd, weights=None, judged=None):
    """The drivers' lags, trip point and width from V1 and the base driver's V2 on a uniform grid.

    weights, if given, weigh the points of the fit; judged, a mask, marks the points whose
    residual is reported (all of them if not given).
    """
    _finite("driver capture", v1, v2)
    v1, s = np.asarray(v1, dtype=float), (np.asarray(v2, dtype=float) - vdd / 2) / (vdd / 2)
    if np.ptp(s) < 1.0:
        raise FitError(f"driver capture: V2 swings {np.ptp(s) * vdd / 2:.3f} V, not rail to rail")
    root = np.ones(s.size) if weights is None else np.sqrt(np.asarray(weights, dtype=float))
    judged = np.ones(s.size, dtype=bool) if judged is None else np.asarray(judged, dtype=bool)

    def driver(x):
        return Driver(abs(x[0]) * 1e-12, x[1], abs(x[2]), abs(x[3]) * 1e-12)

    def residual(x):
        return (driver(x).s(v1, dt) - s) * root

    best = None
    for start in ([30.0, vdd / 2, 0.1, 10.0], [60.0, vdd / 2, 0.1, 20.0], [10.0, vdd / 2, 0.05, 40.0]):
        x, cost = levenberg_marquardt(residual, start, iterations=60)
        if best is None or cost < best[1]:
            best = (x, cost)
    found = driver(best[0])
    rms = float(np.sqrt(np.mean((found.s(v1, dt) - s)[judged] ** 2)))
    return found, rms


# COMBINER

def _terms(u, s, orders):
    """(i, j, u**i * s**j) over j <= orders[1], i <= orders[0]."""
    return [(i, j, u ** i * s ** j) for j in range(orders[1] + 1) for i in range(orders[0] + 1)]


@dataclass
class Combiner:
    """The core's current into the filter at one code, in the Verilog-A module's terms.

    static I(u, s), plus P(u, s) * dV1/dt and Q(u, s) * ds/dt, less IOUT's own
    g_out * vo and c_out * dvo/dt; u = V1 - v1_dc in volts, s = V2 on +-1,
    vo = V_IOUT - vo_dc.
    """
    static: dict = field(default_factory=dict)      # (i, j) -> a_ij, A/V**i
    slope_v1: dict = field(default_factory=dict)    # (i, j) -> p_ij, F/V**i
    slope_v2: dict = field(default_factory=dict)    # (i, j) -> q_ij, C/V**i
    g_out: float = 0.0                              # S
    c_out: float = 0.0                              # F
    rms: float = 0.0                                # residual over the current, both rms

    def current(self, u, s, vo, du, ds, dvo):
        def poly(table):
            return sum(value * u ** i * s ** j for (i, j), value in table.items())
        return (poly(self.static) + poly(self.slope_v1) * du + poly(self.slope_v2) * ds
                - self.g_out * vo - self.c_out * dvo)

    def parameters(self):
        values = {f"a{i}{j}": value for (i, j), value in self.static.items()}
        values.update({f"p{i}{j}": value for (i, j), value in self.slope_v1.items()})
        values.update({f"q{i}{j}": value for (i, j), value in self.slope_v2.items()})
        values.update(g_out=self.g_out, c_out=self.c_out)
        return values


def fit_combiner(u, s, vo, current, dt, mask=None, weights=None):
    """The core's current into the filter from (u, s, vo) on a uniform grid.

    Slopes are taken over the whole grid, and the fit then reads the points in mask, so
    that the joins between the windows it reads carry no false slope.

    A charge Q(u, s) alone is the case P = dQ/du, Q' = dQ/ds; the two slopes are kept apart
    because the stacks' inner nodes hold a charge that depends on the way V2 last moved.
    """
    _finite("combiner capture", u, s, vo, current)
    u, s, vo, current = (np.asarray(x, dtype=float) for x in (u, s, vo, current))
    if not (u.size == s.size == vo.size == current.size):
        raise FitError("combiner capture: columns of unequal length")
    du, ds, dvo = (np.gradient(x, dt) for x in (u, s, vo))
    if mask is not None:
        u, s, vo, current, du, ds, dvo = (x[mask] for x in (u, s, vo, current, du, ds, dvo))
        weights = None if weights is None else np.asarray(weights)[mask]
    columns, names = [], []
    for i, j, term in _terms(u, s, STATIC_ORDERS):
        columns.append(term)
        names.append(("static", i, j))
    for i, j, term in _terms(u, s, SLOPE_ORDERS):
        columns += [term * du, term * ds]
        names += [("slope_v1", i, j), ("slope_v2", i, j)]
    # IOUT's own conductance and capacitance draw current away from the filter
    columns += [-vo, -dvo]
    names += [("g_out",), ("c_out",)]
    fit = Combiner()
    for name, value in zip(names, linear_fit(columns, current, weights)):
        if len(name) == 3:
            getattr(fit, name[0])[name[1:]] = float(value)
        else:
            setattr(fit, name[0], float(value))
    if fit.g_out <= 0:
        raise FitError(f"combiner: IOUT's conductance {fit.g_out:.4g} S is not positive; "
                       "the model would not hold IOUT's DC level")
    if fit.c_out <= 0:
        raise FitError(f"combiner: IOUT's capacitance {fit.c_out:.4g} F is not positive")
    residual = fit.current(u, s, vo, du, ds, dvo) - current
    fit.rms = float(np.sqrt(np.mean(residual ** 2) / np.mean(current ** 2)))
    return fit


def fit_v1_load(v1, v2, current, dt, mask=None):
    """The core's load on V1: c_gate * dV1/dt - c_miller * dV2/dt, from the current into the core at V1."""
    _finite("V1 load capture", v1, v2, current)
    dv1, dv2 = np.gradient(np.asarray(v1, dtype=float), dt), np.gradient(np.asarray(v2, dtype=float), dt)
    current = np.asarray(current, dtype=float)
    if mask is not None:
        dv1, dv2, current = dv1[mask], dv2[mask], current[mask]
    c_gate, minus_miller = linear_fit([dv1, dv2], current)
    residual = c_gate * dv1 + minus_miller * dv2 - np.asarray(current)
    rms = float(np.sqrt(np.mean(residual ** 2) / np.mean(np.asarray(current) ** 2)))
    if c_gate <= 0:
        raise FitError(f"V1 load: gate capacitance {c_gate:.4g} F is not positive")
    return {"c_gate": float(c_gate), "c_miller": float(-minus_miller)}, rms


# PASSIVE BLOCKS AND THE BUFFER, FROM SMALL-SIGNAL SWEEPS

def _sweep(name, frequency, *columns):
    frequency = np.asarray(frequency, dtype=float)
    _finite(name, frequency)
    for column in columns:
        column = np.asarray(column)
        if column.shape != frequency.shape or not np.all(np.isfinite(column)):
            raise FitError(f"{name}: a column that is not finite or not of the sweep's length")
    if frequency.size < 4 or np.any(frequency <= 0):
        raise FitError(f"{name}: the sweep needs four or more positive frequencies")
    return 2 * np.pi * frequency


def fit_input(frequency, y11, y12, y22):
    """C1, the plates at RFIN and V1, and the termination from the input block's Y parameters."""
    w = _sweep("input block", frequency, y11, y12, y22)
    values = {"c1": float(np.mean(-np.imag(y12) / w)),
              "c_rfin": float(np.mean(np.imag(y11 + y12) / w)),
              "c_v1": float(np.mean(np.imag(y22 + y12) / w)),
              "r_term": float(1 / np.mean(np.real(y22 + y12)))}
    if min(values.values()) <= 0:
        raise FitError(f"input block: an element that is not positive: {values}")
    model = _input_y(w, values)
    error = max(np.max(np.abs(m - y) / np.abs(y)) for m, y in zip(model, (y11, y12, y22)))
    return values, float(error)


def _input_y(w, v):
    c1 = 1j * w * v["c1"]
    return c1 + 1j * w * v["c_rfin"], -c1, c1 + 1j * w * v["c_v1"] + 1 / v["r_term"]


FILTER = ("c2", "l1", "r_l1", "c3", "c_mid")
# A T with capacitance at both ports has a family of equivalents with the same Y parameters,
# so the ports' wire capacitances (ideal in the netlist) are given, not fitted.
FILTER_WIRES = ("c_iout", "c_bin")


def filter_y(w, v):
    """Y parameters (IN, OUT) of the T: C2 and C3 in series, L with R and C_mid shunt, wire at each port."""
    ya, yb = 1j * w * v["c2"], 1j * w * v["c3"]
    ym = 1j * w * v["c_mid"] + 1 / (v["r_l1"] + 1j * w * v["l1"])
    total = ya + yb + ym
    return (1j * w * v["c_iout"] + ya * (yb + ym) / total, -ya * yb / total,
            1j * w * v["c_bin"] + yb * (ya + ym) / total)


def fit_filter(frequency, y11, y12, y22, start):
    """The filter's own L, R and C from its Y parameters; start holds the drawn values and the wires'."""
    w = _sweep("filter", frequency, y11, y12, y22)
    measured = (np.asarray(y11), np.asarray(y12), np.asarray(y22))

    def values(x):
        return dict(zip(FILTER, np.exp(x)), **{name: start[name] for name in FILTER_WIRES})

    def residual(x):
        model = filter_y(w, values(x))
        return np.concatenate([((m - y) / np.abs(y)).view(float) for m, y in zip(model, measured)])

    x, _ = levenberg_marquardt(residual, np.log([start[name] for name in FILTER]))
    fitted = values(x)
    error = float(np.max(np.abs(residual(x))))
    return {name: float(value) for name, value in fitted.items()}, error


BUFFER = ("gm", "r_o", "c_o")


def buffer_gain(w, v, load=50.0):
    """RFOUT over BIN: gm into the output node's R-C, then C4 into the load and RFOUT's plate."""
    z_load = 1 / (1 / load + 1j * w * v["c_rfout"])
    z_series = 1 / (1j * w * v["c4"]) + z_load
    y_node = 1 / v["r_o"] + 1j * w * v["c_o"] + 1 / z_series
    return -v["gm"] / y_node * z_load / z_series


def fit_buffer(frequency, y_in, gain, c4, c_rfout, band):
    """Input C and G over the band, and gm and the output R-C from the gain's magnitude.

    c4 and c_rfout are the drawn output coupling and its plate; band is (low, high) in Hz,
    the output band the fit serves.
    """
    w = _sweep("buffer", frequency, y_in, gain)
    inside = (np.asarray(frequency) >= band[0]) & (np.asarray(frequency) <= band[1])
    if inside.sum() < 3:
        raise FitError("buffer: fewer than three frequencies inside the band")
    y_in, gain = np.asarray(y_in)[inside], np.asarray(gain)[inside]
    w = w[inside]
    c_in = float(np.mean(np.imag(y_in) / w))
    g_in = float(np.mean(np.real(y_in)))
    if c_in <= 0 or g_in <= 0:
        raise FitError(f"buffer: input C {c_in:.4g} F or G {g_in:.4g} S is not positive")

    def values(x):
        return dict(zip(BUFFER, np.exp(x)), c4=c4, c_rfout=c_rfout)

    def residual(x):
        return 20 * np.log10(np.abs(buffer_gain(w, values(x))) / np.abs(gain))

    x, _ = levenberg_marquardt(residual, np.log([0.06, 150.0, 0.3e-12]))
    error = float(np.max(np.abs(residual(x))))
    fitted = {name: float(value) for name, value in values(x).items() if name in BUFFER}
    return dict(fitted, c_in=c_in, g_in=g_in, c4=c4, c_rfout=c_rfout), error


def fit_buffer_swing(v_bin, v_rfout, dt, spans, values):
    """The buffer's large-signal drive, i_max * tanh(gm * v / i_max), from BIN and RFOUT in the tripler.

    values holds the small-signal fit; each span (a slice of the uniform grid) is one stretch
    of steady drive. The output node's voltage is RFOUT's plus C4's own, from the load's current.
    """
    _finite("buffer capture", v_bin, v_rfout)
    drive, current = [], []
    for span in spans:
        vb, vr = np.asarray(v_bin[span], dtype=float), np.asarray(v_rfout[span], dtype=float)
        if vb.size < 10:
            raise FitError("buffer capture: a span of under ten points")
        i_c4 = vr / 50 + values["c_rfout"] * np.gradient(vr, dt)
        v_c4 = np.cumsum(i_c4) * dt / values["c4"]
        v_node = vr + v_c4 - np.mean(v_c4)
        current.append(-(v_node / values["r_o"] + values["c_o"] * np.gradient(v_node, dt) + i_c4))
        drive.append(vb - np.mean(vb))
    drive, current = np.concatenate(drive), np.concatenate(current)

    def residual(x):
        return abs(x[1]) * np.tanh(x[0] * drive / abs(x[1])) - current

    (gm, i_max), cost = levenberg_marquardt(residual, [values["gm"], 10e-3])
    rms = float(np.sqrt(cost / current.size) / np.std(current))
    if gm <= 0:
        raise FitError(f"buffer: large-signal transconductance {gm:.4g} S is not positive")
    return {"gm": float(gm), "i_max": float(abs(i_max))}, rms


# THE CARD

def model_card(name, parameters):
    """A .model line of the Verilog-A module 'tripler', one parameter a continuation line."""
    lines = [f".model {name} tripler"]
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"card {name}: {key} is not finite")
        lines.append(f"+ {key}={value:.10g}")
    return "\n".join(lines) + "\n"
