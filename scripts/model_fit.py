"""Fits of the receiver model's parameters to the block decks' results."""

import math

import numpy as np

from signoff_output import LOG_FIGURE, OutputError, number, read_columns as read_wrdata

# names of the model's parameter file, in its order
PARAMETERS = (
    "divider", "rf_gain", "rf_center_hz", "rf_q", "rf_pole_hz",
    "law_k2", "law_k4", "law_k6", "law_k8", "law_vmax",
    "bb_pole1_hz", "bb_pole2_hz",
    "offset_v", "lsb_v", "half_step_ratio",
    "rf_noise_v_rthz", "bb_noise_v_rms",
    "standby_offset_v", "wake_kick_v", "wake_tau_s", "wake_step_ratio", "wake_window_s",
)

class FitError(Exception):
    """A block deck's result that cannot be fitted."""


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    _, columns = read_wrdata(path, names, FitError)
    return {name: np.array(columns[name]) for name in names}


def read_figures(text, names):
    """Values printed as 'name = number' in a log, the last one of each name."""
    found = {}
    for line in text.splitlines():
        match = LOG_FIGURE.match(line)
        if match and match["name"] in names:
            try:
                found[match["name"]] = number(match["value"])
            except OutputError as error:
                raise FitError(f"{match['name']}: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"log has no {', '.join(missing)}")
    return found


def signed_step(baseline, high, low):
    """Larger excursion from the baseline, with its sign."""
    rise = high - baseline
    fall = baseline - low
    return rise if rise >= fall else -fall


def monocycle_spectrum(frequency, tau, step=0.5e-12, span=240e-12):
    """Spectrum of a unit-peak Gaussian monocycle, by a direct sum over its samples."""
    time = np.arange(-span, span + step / 2, step)
    x = time / tau
    pulse = x * np.exp(0.5 * (1.0 - x * x))
    return np.exp(-2j * np.pi * np.outer(frequency, time)) @ pulse * step


def bandpass_response(frequency, gain, centre, quality, pole):
    """Second-order band-pass at centre with quality factor quality, then one real pole."""
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * centre
    bandwidth = w0 / quality
    wp = 2 * np.pi * pole
    return gain * bandwidth * s / (s * s + bandwidth * s + w0 * w0) * wp / (s + wp)


def nelder_mead(cost, start, scale, iterations=4000, tolerance=1e-12):
    """Minimum of cost near start, with the simplex's first steps set by scale."""
    size = len(start)
    simplex = [np.array(start, dtype=float)]
    for index in range(size):
        point = np.array(start, dtype=float)
        point[index] += scale[index]
        simplex.append(point)
    values = [cost(point) for point in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        if abs(values[-1] - values[0]) <= tolerance * (abs(values[0]) + tolerance):
            break
        centroid = np.mean(simplex[:-1], axis=0)
        reflected = centroid + (centroid - simplex[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centroid + 2 * (centroid - simplex[-1])
            expanded_value = cost(expanded)
            if expanded_value < value:
                simplex[-1], values[-1] = expanded, expanded_value
            else:
                simplex[-1], values[-1] = reflected, value
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centroid + 0.5 * (simplex[-1] - centroid)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                for index in range(1, size + 1):
                    simplex[index] = simplex[0] + 0.5 * (simplex[index] - simplex[0])
                    values[index] = cost(simplex[index])
    best = int(np.argmin(values))
    return simplex[best], values[best]


def fit_bandpass(frequency, response, weight):
    """Band-pass and pole fitted to the magnitude of response, gain set for equal weighted energy.

    weight is the input's energy spectrum. The log magnitude is fitted where weight and the
    response put the energy, and the gain then makes the weighted energies equal, because the
    detector's step follows that energy.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    weight = np.asarray(weight, dtype=float)
    if frequency.size < 8 or magnitude.size != frequency.size or weight.size != frequency.size:
        raise FitError("RF transfer needs at least 8 points of equal length")
    if np.any(magnitude <= 0) or np.any(weight < 0) or not np.any(weight > 0):
        raise FitError("RF transfer or its weight is empty")
    energy_weight = weight * magnitude ** 2
    energy_weight = energy_weight / energy_weight.sum()

    def shape(point):
        centre, quality, pole = np.exp(point)
        return np.abs(bandpass_response(frequency, 1.0, centre, quality, pole))

    def gain_of(model):
        return math.sqrt(np.sum(weight * magnitude ** 2) / np.sum(weight * model ** 2))

    def cost(point):
        model = shape(point)
        gain = gain_of(model)
        return float(np.sum(energy_weight * np.log(gain * model / magnitude) ** 2))

    peak = frequency[int(np.argmax(energy_weight))]
    best, best_cost = None, math.inf
    for centre in (0.5 * peak, peak, 2 * peak):
        for quality in (0.3, 1.0):
            for pole in (2 * peak, 10 * peak):
                point, value = nelder_mead(cost, np.log([centre, quality, pole]), [0.3, 0.3, 0.3])
                if value < best_cost:
                    best, best_cost = point, value
    centre, quality, pole = np.exp(best)
    gain = gain_of(shape(best))
    return {"gain": gain, "centre": centre, "quality": quality, "pole": pole,
            "rms_log_error": math.sqrt(best_cost)}


def fit_two_poles(frequency, response, top):
    """DC gain and two real poles of response, fitted up to the frequency top.

    1/H = (1 + j f (1/f1 + 1/f2) - f^2 / (f1 f2)) / A is linear in its three unknowns and gives
    the start. The poles here nearly coincide, and noise in the data can make that pair
    slightly complex, so the relative error is then minimised with both poles held real.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = frequency <= top
    if np.count_nonzero(keep) < 6:
        raise FitError("baseband transfer has fewer than 6 points below the fit limit")
    f = frequency[keep]
    h = response[keep]
    if np.any(np.abs(h) == 0):
        raise FitError("baseband transfer has a zero point")

    # linear start, with frequency and gain normalised so that the columns are of one size
    unit = top
    level = np.abs(h[0])
    x = f / unit
    inverse = level / h
    scale = np.abs(h) / level
    rows_real = np.column_stack([np.ones_like(x), np.zeros_like(x), -x * x]) * scale[:, None]
    rows_imag = np.column_stack([np.zeros_like(x), x, np.zeros_like(x)]) * scale[:, None]
    matrix = np.vstack([rows_real, rows_imag])
    target = np.concatenate([inverse.real * scale, inverse.imag * scale])
    (inverse_gain, linear, quadratic), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if inverse_gain <= 0:
        raise FitError("baseband transfer has no positive DC gain")
    a = linear / inverse_gain / unit
    b = quadratic / inverse_gain / unit ** 2
    if a <= 0 or b <= 0:
        raise FitError(f"baseband transfer is no low-pass of two poles (a {a:.4g} s, b {b:.4g} s2)")
    if a * a < 3.6 * b:
        raise FitError(f"baseband poles are complex, damping {a / (2 * math.sqrt(b)):.3f}")
    root = math.sqrt(max(a * a - 4 * b, 0.0))
    start = [math.log(level / inverse_gain), math.log(2.0 / (a + root)), math.log(2.0 / (a - root + 1e-3 * a))]

    # real poles by least relative error
    def model(point):
        gain, slow, fast = np.exp(point)
        return gain / ((1 + 1j * f / slow) * (1 + 1j * f / fast))

    def cost(point):
        return float(np.sum(np.abs(model(point) / h - 1) ** 2))

    best, _ = nelder_mead(cost, start, [0.05, 0.2, 0.2])
    gain, pole1, pole2 = np.exp(best)
    pole1, pole2 = sorted((pole1, pole2))
    error = float(np.max(np.abs(model(best) / h - 1)))
    return {"gain": gain, "pole1": pole1, "pole2": pole2, "max_error": error}


def fit_law(gate, output, vmax):
    """Even polynomial k2 v^2 + k4 v^4 + k6 v^6 + k8 v^8 through the law's even part up to vmax."""
    gate = np.asarray(gate, dtype=float)
    output = np.asarray(output, dtype=float)
    if gate.size != output.size or gate.size < 9:
        raise FitError("detection law needs at least 9 points")
    if vmax <= 0 or np.max(gate) < vmax or np.min(gate) > -vmax:
        raise FitError(f"detection law sweep does not reach +/-{vmax:.3g} V")
    order = np.argsort(gate)
    gate, output = gate[order], output[order]
    zero = np.interp(0.0, gate, output)
    magnitude = np.linspace(0.0, vmax, 61)
    even = 0.5 * (np.interp(magnitude, gate, output) + np.interp(-magnitude, gate, output)) - zero
    powers = np.column_stack([magnitude ** 2, magnitude ** 4, magnitude ** 6, magnitude ** 8])
    coefficients, *_ = np.linalg.lstsq(powers, even, rcond=None)
    fitted = powers @ coefficients
    error = float(np.max(np.abs(fitted - even)) / max(np.max(np.abs(even)), 1e-30))
    return {"k2": coefficients[0], "k4": coefficients[1], "k6": coefficients[2],
            "k8": coefficients[3], "vmax": vmax, "max_error": error}


def port_noise_density(frequency, gate_noise, transfer, low, high):
    """White port noise density that gives the gates' noise power between low and high."""
    frequency = np.asarray(frequency, dtype=float)
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 3:
        raise FitError("RF noise has fewer than 3 points in its band")
    power = np.trapezoid(np.asarray(gate_noise)[keep] ** 2, frequency[keep])
    gain = np.trapezoid(np.abs(np.asarray(transfer)[keep]) ** 2, frequency[keep])
    if gain <= 0:
        raise FitError("RF transfer is zero over the noise band")
    return math.sqrt(power / gain)


def write_parameters(path, values):
    """Write the model's parameter file, every name once, in SI units."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(values[name]):
            raise FitError(f"{name} is not finite")
    with open(path, "w", encoding="ascii") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} {values[name]:.9e}\n")


# wake from standby

WAKE_BAND = 1e-3


def enable_edges(time, enable):
    """Rising and falling times of EN at half its swing, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    enable = np.asarray(enable, dtype=float)
    if time.size < 2 or enable.size != time.size:
        raise FitError("EN waveform needs at least 2 points of equal length")
    low, high = float(np.min(enable)), float(np.max(enable))
    if high - low < 0.5:
        raise FitError(f"EN swings only {high - low:.3g} V, so it never toggled")
    level = (low + high) / 2
    above = enable > level
    rises, falls = [], []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - enable[index]) / (enable[index + 1] - enable[index])
        crossing = float(time[index] + share * (time[index + 1] - time[index]))
        (rises if above[index + 1] else falls).append(crossing)
    return rises, falls


def window_mean(time, values, start, stop):
    """Time-weighted mean of values between start and stop."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise FitError(f"fewer than 2 points between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    span = time[keep][-1] - time[keep][0]
    return float(np.trapezoid(values[keep], time[keep]) / span)


def extreme(time, values, baseline, start, stop):
    """Larger excursion from the baseline between start and stop, with its sign and time."""
    keep = np.nonzero((time >= start) & (time < stop))[0]
    if keep.size < 2:
        raise FitError(f"fewer than 2 points between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    deviation = values[keep] - baseline
    index = keep[int(np.argmax(np.abs(deviation)))]
    return float(values[index] - baseline), float(time[index])


def wake_time_constant(kick, wake, band=WAKE_BAND):
    """Time constant of an exponential that falls from kick into the band after wake."""
    if wake < 0:
        raise FitError(f"wake time {wake:.4g} s is negative")
    if abs(kick) <= band or wake == 0:
        return 0.0
    return wake / math.log(abs(kick) / band)


def wake_figures(time, enable, vout, pulse, wake_pulse, band=WAKE_BAND):
    """Wake figures of the model bench's run, times in s and voltages in V.

    The run starts from the continuous operating point with a pulse at pulse, then EN falls
    and rises twice. The first window holds a pulse at wake_pulse and the second none, and the
    run ends inside the second window.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vout.size != time.size:
        raise FitError("wake waveform columns differ in length")
    rises, falls = enable_edges(time, enable)
    if len(rises) != 2 or len(falls) != 2:
        raise FitError(f"EN rose {len(rises)} and fell {len(falls)} times, not twice each")
    first_fall, second_fall = falls
    first_rise, second_rise = rises
    if not pulse < first_fall < first_rise < wake_pulse < second_fall < second_rise:
        raise FitError("EN edges and pulses are out of order")

    # continuous baseline and step
    baseline = window_mean(time, vout, time[0], pulse - 1e-9)
    settled = vout[time < pulse - 1e-9]
    if np.ptp(settled) > 0.2e-3:
        raise FitError(f"output moves {np.ptp(settled) * 1e3:.3f} mV before the continuous pulse")
    continuous_step, _ = extreme(time, vout, baseline, pulse - 0.5e-9, first_fall)
    if continuous_step <= 0:
        raise FitError(f"continuous step is {continuous_step * 1e3:.3f} mV, no rise")

    # step in the first window, and the settled standby level before the second
    wake_step, peak_time = extreme(time, vout, baseline, wake_pulse - 0.5e-9, second_fall)
    standby = window_mean(time, vout, (second_fall + second_rise) / 2, second_rise - 0.5e-9)

    # wake in the window without a pulse
    window = time >= second_rise
    deviation = vout[window] - baseline
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise FitError(f"output still {deviation[-1] * 1e3:.3f} mV off its baseline when the run ends")
    wake = 0.0
    if outside.any():
        last = int(np.nonzero(outside)[0][-1])
        times = time[window]
        above, below = abs(deviation[last]), abs(deviation[last + 1])
        share = (above - band) / (above - below) if above > below else 0.0
        wake = float(times[last] + share * (times[last + 1] - times[last]) - second_rise)
    kick = float(deviation[int(np.argmax(np.abs(deviation)))])
    residual = float(np.interp(second_rise + peak_time - first_rise, time, vout) - baseline)

    return {
        "baseline_v": baseline,
        "continuous_step_v": continuous_step,
        "wake_step_v": wake_step,
        "wake_step_ratio": wake_step / continuous_step,
        "pulse_ratio": (wake_step - residual) / continuous_step,
        "residual_v": residual,
        "standby_offset_v": standby - baseline,
        "kick_v": kick,
        "wake_s": wake,
        "tau_s": wake_time_constant(kick, wake, band),
        "window_s": second_fall - first_rise,
    }
