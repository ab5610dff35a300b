# Channel model fit
import csv
from pathlib import Path

import numpy as np

GRID_COLUMNS = ["f_code", "q_code", "f0_hz", "q", "gain"]
CODE_CENTRE = 64.0

# polynomial terms (power of x, power of y), with x and y the codes about 64 over 64
F0_TERMS = {"lf00": (0, 0), "lf10": (1, 0), "lf20": (2, 0), "lf30": (3, 0), "lf40": (4, 0),
            "lf01": (0, 1), "lf11": (1, 1), "lf02": (0, 2)}
DAMPING_TERMS = {"d00": (0, 0), "d10": (1, 0), "d20": (2, 0), "d30": (3, 0), "d01": (0, 1),
                 "d11": (1, 1), "d21": (2, 1), "d02": (0, 2), "d12": (1, 2), "d03": (0, 3),
                 "d13": (1, 3), "d04": (0, 4)}
GAIN_TERMS = {"lg0": (0, 0), "lg1": (1, 0), "lg2": (2, 0)}

# A fit that misses a grid point by more than this is refused. The damping must be closest
# where the Q descent and the back-off work, within NEAR of zero.
F0_TOLERANCE = 0.004
DAMPING_TOLERANCE = 0.03
NEAR = 0.15
DAMPING_NEAR_TOLERANCE = 0.003
RESONATOR_TOLERANCE = 0.02

# losses of the core, 2 (1 + a) / sqrt(1 + 2 a) with C3 = a C and a = 2
PASSIVE = 2 * (1 + 2) / np.sqrt(1 + 2 * 2)

# the F DAC spans at least this much of ln(f0), and the Q DAC moves f0 far less
F_SPAN_MIN = 0.1


class FitError(ValueError):
    pass


_trapezoid = getattr(np, "trapezoid", None) or np.trapz


def resonator(freq, response, width=0.1):
    """f0, damping (1/Q, negative for right half-plane poles) and g of g w s / (s^2 + w d s + w^2).

    The inverse response is fitted near the peak by a quadratic in s, and its root nearest
    the peak is the pole. Stages ahead of or behind the resonator only bend the inverse
    response there, so they leave the pole where it is.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 8:
        raise FitError("an ac record needs at least 8 points of frequency and response")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(response)):
        raise FitError("an ac record holds a value that is not a number")
    if np.any(response == 0):
        raise FitError("an ac record holds a zero response")

    centre = freq[int(np.argmax(np.abs(response)))]
    for _ in range(3):
        near = np.abs(freq / centre - 1) <= width
        if np.count_nonzero(near) < 5:
            raise FitError(f"fewer than 5 ac points within {width:.0%} of {centre / 1e6:.3f} MHz")

        # s about the guess, normalised to it, for a well-conditioned fit
        scale = 2 * np.pi * centre
        x = 2j * np.pi * freq[near] / scale - 1j
        basis = np.column_stack([np.ones_like(x), x, x * x])
        coefficients, *_ = np.linalg.lstsq(basis, 1 / response[near], rcond=None)
        roots = np.roots(coefficients[::-1])
        root = roots[int(np.argmin(np.abs(roots)))]
        pole = (1j + root) * scale
        if pole.imag <= 0:
            raise FitError("the ac record does not look like a resonance")
        centre = abs(pole) / (2 * np.pi)
    # misses against the window's largest inverse response, because near the threshold the
    # inverse response passes close to zero at the pole
    inverse = 1 / response[near]
    residual = np.max(np.abs(basis @ coefficients - inverse)) / np.max(np.abs(inverse))
    if residual > RESONATOR_TOLERANCE:
        raise FitError(f"resonator fit misses its ac points by {residual:.1%}")
    omega = abs(pole)
    damping = -2 * pole.real / omega
    slope = abs(coefficients[1] + 2 * coefficients[2] * root) / scale
    gain = 2 / (omega * slope)
    return centre, damping, gain


def write_grid(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(GRID_COLUMNS)
        for f_code, q_code, f0, damping, gain in rows:
            q = 1 / damping if damping != 0 else float("inf")
            writer.writerow([f_code, q_code, f"{f0:.6g}", f"{q:.6g}", f"{gain:.6g}"])


def read_grid(path):
    """Rows (f_code, q_code, f0, damping, gain) of a grid record, checked to be whole."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"grid record {path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != GRID_COLUMNS:
            raise FitError(f"grid record {path} has header {header}, not {GRID_COLUMNS}")
        rows = []
        for number, line in enumerate(reader, start=2):
            try:
                f_code, q_code, f0, q, gain = (float(value) for value in line)
            except ValueError:
                raise FitError(f"grid record {path} line {number} is garbled: {line}") from None
            if not (f0 > 0 and gain > 0 and q != 0 and np.isfinite(f0)):
                raise FitError(f"grid record {path} line {number} holds an impossible point: {line}")
            rows.append((int(f_code), int(q_code), f0, 1 / q, gain))
    check_grid(rows)
    return rows


def check_grid(rows):
    if not rows:
        raise FitError("the grid is empty")
    f_codes = sorted({row[0] for row in rows})
    q_codes = sorted({row[1] for row in rows})
    pairs = {(row[0], row[1]) for row in rows}
    missing = [(f, q) for f in f_codes for q in q_codes if (f, q) not in pairs]
    if missing:
        raise FitError(f"the grid lacks {len(missing)} points, first F {missing[0][0]} Q {missing[0][1]}")
    if len(pairs) != len(rows):
        raise FitError("the grid repeats a point")
    if len(f_codes) < 6 or len(q_codes) < 4:
        raise FitError(f"the grid has {len(f_codes)} F codes and {len(q_codes)} Q codes; "
                       "the fit needs at least 6 and 4")
    if min(f_codes) < 0 or max(f_codes) > 127 or min(q_codes) < 0 or max(q_codes) > 127:
        raise FitError("a grid code lies outside 0 to 127")


def _design(rows, terms):
    x = np.array([(row[0] - CODE_CENTRE) / CODE_CENTRE for row in rows])
    y = np.array([(row[1] - CODE_CENTRE) / CODE_CENTRE for row in rows])
    return np.column_stack([x ** i * y ** j for i, j in terms.values()])


def _least_squares(rows, terms, values, weights=None):
    design = _design(rows, terms)
    weights = np.ones(len(rows)) if weights is None else weights
    coefficients, *_ = np.linalg.lstsq(design * weights[:, None], values * weights, rcond=None)
    return dict(zip(terms, coefficients)), design @ coefficients - values


def evaluate(parameters, f_code, q_code):
    """f0, damping and g of the model at a pair of codes."""
    row = [(f_code, q_code)]
    lnf0 = _design(row, F0_TERMS) @ np.array([parameters[name] for name in F0_TERMS])
    damping = _design(row, DAMPING_TERMS) @ np.array([parameters[name] for name in DAMPING_TERMS])
    lng = _design(row, GAIN_TERMS) @ np.array([parameters[name] for name in GAIN_TERMS])
    return float(np.exp(lnf0[0])), float(damping[0]), float(np.exp(lng[0]))


def check_axes(rows):
    """Refuse a grid whose F and Q axes look exchanged."""
    f_codes = sorted({row[0] for row in rows})
    q_codes = sorted({row[1] for row in rows})
    table = {(row[0], row[1]): row for row in rows}
    f_span = np.mean([abs(np.log(table[f_codes[-1], q][2] / table[f_codes[0], q][2])) for q in q_codes])
    q_span = np.mean([abs(np.log(table[f, q_codes[-1]][2] / table[f, q_codes[0]][2])) for f in f_codes])
    falls = np.mean([table[f, q_codes[0]][3] - table[f, q_codes[-1]][3] for f in f_codes])
    if f_span < F_SPAN_MIN or q_span > f_span / 2 or falls <= 0:
        raise FitError(f"the code axes look exchanged: ln f0 spans {f_span:.3f} over F codes and "
                       f"{q_span:.3f} over Q codes, and the damping falls by {falls:.3f} over Q codes")


def fit_grid(rows):
    """Model parameters of the small-signal filter from a whole grid of .ac points."""
    check_grid(rows)
    check_axes(rows)
    lnf0 = np.log([row[2] for row in rows])
    damping = np.array([row[3] for row in rows])
    lng = np.log([row[4] for row in rows])
    f0_part, f0_misses = _least_squares(rows, F0_TERMS, lnf0)
    damping_part, damping_misses = _least_squares(rows, DAMPING_TERMS, damping,
                                                  1 / (np.abs(damping) + 0.05))
    f0_miss = np.max(np.abs(f0_misses))
    damping_miss = np.max(np.abs(damping_misses))
    near_miss = np.max(np.abs(damping_misses[np.abs(damping) < NEAR]), initial=0.0)

    # g is read where the peak is well defined, away from the threshold
    defined = [index for index, row in enumerate(rows) if abs(row[3]) > 0.02]
    if len(defined) < 4:
        raise FitError("fewer than 4 grid points away from the threshold for the gain")
    gain_part, _ = _least_squares([rows[k] for k in defined], GAIN_TERMS, lng[defined])
    if f0_miss > F0_TOLERANCE:
        raise FitError(f"the f0 fit misses a grid point by {100 * f0_miss:.2f}%")
    if damping_miss > DAMPING_TOLERANCE or near_miss > DAMPING_NEAR_TOLERANCE:
        raise FitError(f"the damping fit misses a grid point by {damping_miss:.4f}, "
                       f"{near_miss:.4f} within {NEAR} of zero")
    return ({**f0_part, **damping_part, **gain_part},
            dict(f0_miss=f0_miss, damping_miss=damping_miss, near_miss=near_miss))


def describing_gain(amplitude):
    """Fundamental gain of tanh for a sine of the given amplitude (in units of its limit)."""
    theta = np.linspace(0, np.pi, 2001)
    if amplitude <= 0:
        return 1.0
    return float(2 / (np.pi * amplitude) * _trapezoid(np.tanh(amplitude * np.sin(theta)) * np.sin(theta), theta))


def limit_fit(amplitude, damping, passive):
    """The tanh limit that settles the oscillation at the measured amplitude.

    The Q enhancement (passive - damping) compressed by tanh balances the losses once its
    describing gain is passive / (passive - damping).
    """
    if damping >= 0:
        raise FitError(f"damping {damping:.4f} at the oscillating code is not negative")
    if amplitude <= 0:
        raise FitError("the oscillation amplitude is not positive")
    target = passive / (passive - damping)
    low, high = 1e-6, 1e3
    for _ in range(200):
        middle = np.sqrt(low * high)
        if describing_gain(middle) > target:
            low = middle
        else:
            high = middle
    return amplitude / np.sqrt(low * high)


def shift_fit(amplitudes, shifts):
    """kappa of f = f0 (1 + kappa A^2), by least squares through the origin."""
    squares = np.asarray(amplitudes, dtype=float) ** 2
    shifts = np.asarray(shifts, dtype=float)
    if squares.size == 0 or np.any(squares <= 0):
        raise FitError("the shift fit needs positive amplitudes")
    return float(np.sum(squares * shifts) / np.sum(squares * squares))


# gain stage and squarer of the model: stage = swing tanh(gain v / swing) and
# envelope = coupling nut ln cosh(stage / (2 nut)), averaged over a cycle by the detector's filter
STAGE_GAIN = 31.6
SQUARER_COUPLING = 0.94


def detector_envelope(amplitude, swing, nut, gain=STAGE_GAIN, coupling=SQUARER_COUPLING):
    """The model's settled envelope for a sine of the given differential amplitude."""
    phase = np.linspace(0, 2 * np.pi, 2001)[:-1]
    stage = swing * np.tanh(gain * amplitude * np.sin(phase) / swing)
    z = np.abs(stage) / (2 * nut)
    # ln cosh z written so that it does not overflow
    return float(np.mean(coupling * nut * (z + np.log1p(np.exp(-2 * z)) - np.log(2))))


def _solve(function, target, low, high):
    """The argument in [low, high] where a rising function meets the target, by bisection."""
    if not function(low) <= target <= function(high):
        raise FitError(f"the target {target:.4g} lies outside {function(low):.4g} to {function(high):.4g}")
    for _ in range(100):
        middle = np.sqrt(low * high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def detector_fit(weak, strong):
    """Stage swing and squarer slope that give two measured (amplitude, envelope) pairs.

    The weak pair fixes the slope nut, which sets the small-signal envelope, and the strong
    pair, which saturates the stage, fixes the swing. Each is solved with the other held,
    until both settle.
    """
    (weak_amplitude, weak_envelope), (strong_amplitude, strong_envelope) = weak, strong
    if not (0 < weak_amplitude < strong_amplitude and 0 < weak_envelope < strong_envelope):
        raise FitError("the detector fit needs a weak and a stronger pair, both positive")
    swing, nut = 0.3, 0.036
    for _ in range(30):
        # a smaller nut raises the envelope
        nut = 1 / _solve(lambda inverse: detector_envelope(weak_amplitude, swing, 1 / inverse),
                         weak_envelope, 1 / 0.5, 1 / 1e-4)
        swing = _solve(lambda value: detector_envelope(strong_amplitude, value, nut),
                       strong_envelope, 1e-3, 10.0)
    for (amplitude, envelope) in (weak, strong):
        if abs(detector_envelope(amplitude, swing, nut) / envelope - 1) > 1e-3:
            raise FitError("the detector fit did not settle on both envelopes")
    return swing, nut


def model_card(name, parameters):
    values = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return f".model {name} eggwake_channel {values}"
