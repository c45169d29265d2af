#!/usr/bin/env python3
# Model parameters from block simulations

import math
import re

import numpy as np

MIDBAND_HZ = 10.0e6

# ngspice prints these when an analysis did not do what the deck asked
LOG_FAILURES = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"transient op", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelBenchError(Exception):
    pass


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def check_log(text, what):
    """Raise on the first line of an ngspice log that reports a failure."""
    for number, line in enumerate(text.splitlines(), 1):
        for pattern in LOG_FAILURES:
            if pattern.search(line):
                raise ModelBenchError(f"{what}: line {number} of the ngspice log: {line.strip()[:120]}")


def read_figures(text, names, what):
    """Values of "name = number" lines; every name must be there once, finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        value = _number(field)
        if value is None:
            raise ModelBenchError(f"{what}: {name} is not a finite number: {field!r}")
        if name in found:
            raise ModelBenchError(f"{what}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelBenchError(f"{what}: no value for {', '.join(missing)}")
    return found


def read_wrdata(path, names, min_rows=20):
    """Frequency and complex vectors of an ngspice wrdata file written with
    wr_singlescale and wr_vecnames, where a complex vector takes two columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelBenchError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise ModelBenchError(f"{path}: empty")

    header = lines[0]
    expected = ["frequency"] + [column for name in names for column in (name, name)]
    if header != expected:
        raise ModelBenchError(f"{path}: columns {' '.join(header)[:120]!r}, expected {' '.join(expected)[:120]!r}")

    rows = []
    for number, fields in enumerate(lines[1:], 2):
        values = [_number(field) for field in fields]
        if len(values) != len(expected) or any(value is None for value in values):
            raise ModelBenchError(f"{path}:{number}: not {len(expected)} finite numbers")
        rows.append(values)
    if len(rows) < min_rows:
        raise ModelBenchError(f"{path}: only {len(rows)} rows")

    table = np.array(rows)
    freq = table[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ModelBenchError(f"{path}: frequencies are not positive and rising")
    vectors = {}
    for index, name in enumerate(names):
        vectors[name] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
    return freq, vectors


def value_at(freq, response, f_hz):
    """Complex response at f_hz, interpolated on a log frequency scale."""
    if not freq[0] <= f_hz <= freq[-1]:
        raise ModelBenchError(f"{f_hz:.4g} Hz lies outside the sweep")
    where = np.log(f_hz)
    return complex(np.interp(where, np.log(freq), response.real),
                   np.interp(where, np.log(freq), response.imag))


def fit_poles(freq, response, order, band_hz=None):
    """Gain and real poles (Hz) of response = gain / prod(1 + j f / pole).

    The gain is the response at the lowest frequency. The other coefficients of
    1/response, a polynomial in j f, come from a linear least-squares fit over
    the band, and the poles are its roots."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if band_hz is not None:
        keep = freq <= band_hz
        freq, response = freq[keep], response[keep]
    if len(freq) < order + 2:
        raise ModelBenchError(f"{len(freq)} points can't fit {order} poles")
    if np.any(response == 0) or not np.all(np.isfinite(response)):
        raise ModelBenchError("response is zero or not finite")

    # Scale j f to the band so that the powers stay near one
    scale = freq[-1]
    inverse = 1.0 / response
    constant = inverse[0].real
    if constant == 0:
        raise ModelBenchError("response has no finite gain at the lowest frequency")
    x = 1j * freq / scale
    powers = np.column_stack([x ** k for k in range(1, order + 1)])
    matrix = np.vstack([powers.real, powers.imag])
    target = np.concatenate([(inverse - constant).real, (inverse - constant).imag])
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < order:
        raise ModelBenchError("pole fit is degenerate")

    roots = np.roots(np.concatenate([[constant], coefficients])[::-1])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots)):
        raise ModelBenchError("fit gives complex poles: " + ", ".join(f"{-root * scale:.4g}" for root in roots))
    poles = np.sort(-roots.real * scale)
    if np.any(poles <= 0):
        raise ModelBenchError("fit gives a pole in the right half plane: " + ", ".join(f"{pole:.4g}" for pole in poles))
    return 1.0 / constant, poles


def single_pole(freq, response):
    """Gain and pole of one stage, fitted up to its -3 dB point."""
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2.0))[0]
    band_hz = freq[below[0]] if len(below) else freq[-1]
    gain, poles = fit_poles(freq, response, 1, band_hz)
    return gain, poles[0]


def stage_chain(freq, nodes):
    """Gain and pole of each stage from the voltages at its input and output nodes."""
    return [single_pole(freq, nodes[index + 1] / nodes[index]) for index in range(len(nodes) - 1)]


def capacitance(freq, admittance, band_hz=300e6):
    """Slope of the imaginary part of an admittance against angular frequency."""
    keep = freq <= band_hz
    omega = 2.0 * math.pi * freq[keep]
    return float(np.dot(omega, admittance[keep].imag) / np.dot(omega, omega))


def bandwidth_hz(freq, response):
    """First fall 3 dB below midband above midband, as the ac bench finds it."""
    level = 20.0 * np.log10(np.abs(response))
    edge = 20.0 * math.log10(abs(value_at(freq, response, MIDBAND_HZ))) - 3.0
    for index in range(1, len(freq)):
        if freq[index] > MIDBAND_HZ and level[index] < edge:
            share = (edge - level[index - 1]) / (level[index] - level[index - 1])
            low, high = math.log10(freq[index - 1]), math.log10(freq[index])
            return 10.0 ** (low + share * (high - low))
    raise ModelBenchError("response does not fall 3 dB below midband within the sweep")


def inverting_gain(gain, what):
    if gain >= 0:
        raise ModelBenchError(f"{what} is not inverting: gain {gain:.4g}")
    return -gain


def tia_parameters(freq, vectors, signed_cf=False):
    """Stages, Rf, Cf, input and feedback node capacitances from the opened loop. With signed_cf, Cf
    may come out negative: in the low range the switch's channel and its capacitance to ground make
    the path through Rlow lag, which a negative Cf stands for below a few hundred megahertz."""
    stages = stage_chain(freq, [vectors["v_in"], vectors["v_n1"], vectors["v_n2"], vectors["v_out"]])
    params = {}
    for number, (gain, pole) in enumerate(stages, 1):
        params[f"stage{number}_gain"] = inverting_gain(gain, f"stage {number}")
        params[f"stage{number}_pole_hz"] = pole

    # Currents that leave fb for in and for out, for 1 A into fb
    y_feedback = -vectors["i_fb_in"] / vectors["v_fb"]
    y_fb_out = -vectors["i_fb_out"] / vectors["v_fb"]
    conductance = y_feedback[0].real
    if conductance <= 0:
        raise ModelBenchError(f"feedback conductance {conductance:.4g} S is not positive")
    params["rf_ohm"] = 1.0 / conductance
    params["cf_f"] = capacitance(freq, y_feedback)
    params["c_fb_f"] = capacitance(freq, 1.0 / vectors["v_fb"] - y_feedback - y_fb_out)

    # 1 A into in, less what the pi input and Rf take
    y_input = (1.0 + vectors["i_pi"]) / vectors["v_in"] - y_feedback
    params["c_in_f"] = capacitance(freq, y_input)

    output_ohm = vectors["z_out"][0].real
    if output_ohm <= 0:
        raise ModelBenchError(f"output resistance {output_ohm:.4g} ohm is not positive")
    params["stage3_output_ohm"] = output_ohm

    for name in ("c_fb_f", "c_in_f") if signed_cf else ("cf_f", "c_fb_f", "c_in_f"):
        if params[name] <= 0:
            raise ModelBenchError(f"{name} of {params[name]:.4g} is not positive")
    return params


def postamp_parameters(freq, vectors):
    """Gain and pole of the post-amplifier from midband up. The canceller's averaging network
    loads the outputs less below its pole near 1 MHz, which would otherwise raise the gain."""
    keep = freq >= MIDBAND_HZ
    gain, pole = single_pole(freq[keep], vectors["v_diff"][keep] / vectors["v_inp"][keep])
    if gain <= 0:
        raise ModelBenchError(f"post-amplifier gain {gain:.4g} has the wrong sign")
    return {"postamp_gain": gain, "postamp_pole_hz": pole}


def dac_parameters(figures):
    """Each sign's line: the output at zero magnitude and its move to full scale.
    Sourcing must raise the output and sinking lower it, as the model assumes."""
    source_range = figures["source_full_v"] - figures["source_zero_v"]
    sink_range = figures["sink_zero_v"] - figures["sink_full_v"]
    if source_range <= 0:
        raise ModelBenchError(f"sourcing moves the output by {source_range * 1e3:.4g} mV, not upwards")
    if sink_range <= 0:
        raise ModelBenchError(f"sinking moves the output by {-sink_range * 1e3:.4g} mV, not downwards")
    return {
        "dac_source_zero_v": figures["source_zero_v"],
        "dac_source_range_v": source_range,
        "dac_sink_zero_v": figures["sink_zero_v"],
        "dac_sink_range_v": sink_range,
    }


def comparator_parameters(freq, vectors, figures):
    """The search finds the input at which the decision flips, so the model's
    offset, added to the input, is its negative."""
    gain, pole = single_pole(freq, vectors["v_gate"])
    if gain <= 0:
        raise ModelBenchError(f"comparator input follows with gain {gain:.4g}")
    return {
        "comparator_offset_v": -figures["offset_v"],
        "comparator_tau_s": 1.0 / (2.0 * math.pi * pole),
    }


DCC_RATE_HZ = 10.0e3
DCC_LAG_BAND_HZ = (20.0e3, 100.0e3)
DCC_LEVEL_LINE = re.compile(r"^\s*current_(\w+?)_a\s*=", re.MULTILINE)


def dcc_levels(text):
    """Names of the source currents that the canceller deck ran, in its order."""
    levels = DCC_LEVEL_LINE.findall(text)
    if len(set(levels)) != len(levels):
        raise ModelBenchError("dcc: a source current is printed twice")
    return tuple(levels)


def dcc_figure_names(levels):
    names = ["off_a"]
    for level in levels:
        names += [f"balance_{level}_v", f"current_{level}_a", f"rssi_{level}_v"]
    return tuple(names)


def dcc_rate(freq, response):
    """Integrator constant (A/(V s)) of the canceller: |i / v| times the angular frequency,
    read where the response integrates, between its DC pole and its lag."""
    return abs(value_at(freq, response, DCC_RATE_HZ)) * 2.0 * math.pi * DCC_RATE_HZ


def dcc_lag_hz(freq, response, rate):
    """Equivalent lag pole of i / v = rate / (s (1 + s/wl)), from the real part of v / i,
    which falls as w^2 / (rate wl) across the band where the loop crosses."""
    keep = (freq >= DCC_LAG_BAND_HZ[0]) & (freq <= DCC_LAG_BAND_HZ[1])
    if np.count_nonzero(keep) < 3:
        raise ModelBenchError("the canceller's response has too few points in the lag band")
    omega = 2.0 * math.pi * freq[keep]
    matrix = np.column_stack([np.ones_like(omega), -omega ** 2])
    (_, falling), *_ = np.linalg.lstsq(matrix, (1.0 / response[keep]).real, rcond=None)
    if falling <= 0:
        raise ModelBenchError("the canceller's response shows no lag above its integrator")
    return 1.0 / (rate * falling) / (2.0 * math.pi)


def dcc_parameters(figures, responses):
    """Canceller and RSSI parameters from rx_dcc alone, with its output held at the TIA's input
    level, at several source currents. Returns the parameters and the worst deviation of each
    law from the points it was fitted to."""
    levels = sorted(responses, key=lambda level: figures[f"current_{level}_a"])
    if len(levels) < 3:
        raise ModelBenchError(f"{len(levels)} canceller currents can't fit a law")
    current = np.array([figures[f"current_{level}_a"] for level in levels])
    balance = np.array([figures[f"balance_{level}_v"] for level in levels])
    rssi = np.array([figures[f"rssi_{level}_v"] for level in levels])
    if np.any(current <= 0):
        raise ModelBenchError("the canceller does not source at every balance")

    # Balance of the averages: the offset, raised by the error amplifier's finite gain
    droop, offset = np.polyfit(current, balance, 1)

    # Integrator constant against current, rate = rate_max I / (I + knee)
    rates = np.array([dcc_rate(*responses[level]) for level in levels])
    matrix = np.column_stack([np.ones_like(current), 1.0 / current])
    (inverse_max, slope), *_ = np.linalg.lstsq(matrix, 1.0 / rates, rcond=None)
    if inverse_max <= 0 or slope <= 0:
        raise ModelBenchError("the integrator constant does not rise and level off with the current: "
                              + ", ".join(f"{rate:.4g}" for rate in rates))
    rate_max = 1.0 / inverse_max
    knee = slope / inverse_max
    lags = [dcc_lag_hz(*responses[level], rate) for level, rate in zip(levels, rates)]

    # The model starts the loop from the off current, where its rate would otherwise vanish
    if figures["off_a"] <= 0:
        raise ModelBenchError(f"off current {figures['off_a']:.4g} A is not positive")

    scale = float(np.mean(rssi / current))
    if scale <= 0:
        raise ModelBenchError(f"RSSI scale {scale:.4g} ohm is not positive")

    params = {
        "dcc_offset_v": float(offset),
        "dcc_droop_ohm": float(droop),
        "dcc_rate_a_per_vs": float(rate_max),
        "dcc_knee_a": float(knee),
        "dcc_lag_hz": float(np.mean(lags)),
        "dcc_off_a": float(figures["off_a"]),
        "rssi_scale_ohm": scale,
    }
    deviations = {
        "balance_v": float(np.max(np.abs(offset + droop * current - balance))),
        "rate_fraction": float(np.max(np.abs(rate_max * current / (current + knee) / rates - 1.0))),
        "lag_fraction": float((max(lags) - min(lags)) / np.mean(lags)),
        "rssi_fraction": float(np.max(np.abs(scale * current / rssi - 1.0))),
    }
    return params, deviations
