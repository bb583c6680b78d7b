import itertools
import math

import numpy as np

from model.harvester import (F, N_STAGES, LimiterParams, MultiplierParams, ThresholdParams, load_params,
                             save_params)

__all__ = ["TruncatedWaveform", "check_waveform", "fit_multiplier", "fit_limiter", "fit_thresholds", "fit_charge",
           "save_params", "load_params"]

FIELDS = ("vd", "vout", "iout", "pin", "g_in", "b_in")
MIN_RECORDS = 8
MIN_SWINGS = 3
POWER_AGREEMENT = 0.10      # pin against g_in vd^2 / 2
VOUT_LIMIT = 0.05           # rms residual, share of the mean output
G_LIMIT = 0.10              # rms residual, share of the mean conductance
B_LIMIT = 0.20              # rms residual, share of the mean susceptance
LIMITER_SWEEP_END = 1.9     # V, past the clamp
SETTLED_TAU = 4.0           # time constants a charge record must cover
CHARGE_LIMIT = 0.05         # rms residual, share of the final value


class TruncatedWaveform(ValueError):
    pass


def check_waveform(t, v, t_end, name="waveform"):
    """The record as arrays, if it is whole: not empty, finite, rising in t and reaching t_end."""
    t = np.asarray(t, dtype=float).ravel()
    v = np.asarray(v, dtype=float).ravel()
    if t.size == 0 or v.size == 0:
        raise TruncatedWaveform(f"{name}: empty record")
    if t.size != v.size:
        raise TruncatedWaveform(f"{name}: {t.size} abscissae against {v.size} values")
    bad = ~(np.isfinite(t) & np.isfinite(v))
    if bad.any():
        raise TruncatedWaveform(f"{name}: NaN or infinite value at sample {int(np.argmax(bad))} of {t.size}")
    falling = np.diff(t) <= 0
    if falling.any():
        index = int(np.argmax(falling)) + 1
        raise TruncatedWaveform(f"{name}: abscissa not rising at sample {index} ({t[index - 1]:.6g} then {t[index]:.6g})")
    if t_end is not None and t[-1] < t_end - 1e-9 * abs(t_end):
        raise TruncatedWaveform(f"{name}: the record stops at {t[-1]:.6g}, before {t_end:.6g}, where it must reach"
                                " (truncated)")
    return t, v


# MULTIPLIER

def record_table(records):
    if not isinstance(records, (list, tuple)):
        raise ValueError(f"multiplier records: a list of dicts is expected, not {type(records).__name__}")
    rows = []
    for index, record in enumerate(records):
        if not isinstance(record, dict):
            raise ValueError(f"multiplier record {index}: a dict is expected, not {type(record).__name__}")
        missing = [name for name in FIELDS if name not in record]
        if missing:
            raise ValueError(f"multiplier record {index}: no field {', '.join(missing)}")
        try:
            row = [float(record[name]) for name in FIELDS]
        except (TypeError, ValueError):
            raise ValueError(f"multiplier record {index}: a field is not a number ({record})") from None
        for name, value in zip(FIELDS, row):
            if not math.isfinite(value):
                raise ValueError(f"multiplier record {index}: {name} is {value}")
        rows.append(row)
    return np.array(rows).reshape(-1, len(FIELDS))


def knee_term(q, knee):
    return np.where(q >= 0, np.log1p(np.maximum(q, 0) / knee), q / knee)


def least_squares(columns, target):
    """Coefficients and squared residual of target on columns, or None if they are degenerate."""
    matrix = np.column_stack(columns)
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        return None
    coefficients, _, rank, _ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    if rank < matrix.shape[1]:
        return None
    coefficients = coefficients / scale
    residual = target - matrix @ coefficients
    return coefficients, float(residual @ residual)


def nested_fit(columns, target):
    """Coefficients on all columns, or on the fewest leading ones that are not degenerate."""
    for count in range(len(columns), 0, -1):
        solved = least_squares(columns[:count], target)
        if solved is not None:
            coefficients = list(solved[0]) + [0.0] * (len(columns) - count)
            return coefficients, np.column_stack(columns[:count]) @ solved[0]
    return None


def fit_output(vp, iout, vout, gain, n_stages, f):
    """lambda, D0, m, q0, Ra, Rb of Vout = k lambda Vp - N D(q, Vp), with m, Ra and Rb not negative."""
    q = iout / f
    vd = 2 * vp
    subsets = list(itertools.product((True, False), repeat=3))

    def at_knee(knee):
        optional = [-n_stages * knee_term(q, knee), -n_stages * iout, -n_stages * iout / vd]
        best = None
        for free in subsets:
            columns = [gain * vp, -n_stages * np.ones_like(vp)]
            columns += [column for column, used in zip(optional, free) if used]
            solved = least_squares(columns, vout)
            if solved is None:
                continue
            coefficients, error = solved
            values = iter(coefficients[2:])
            drops = [next(values) if used else 0.0 for used in free]
            if min(drops) < 0:
                continue
            if best is None or error < best[0]:
                log_part, resistance, resistance_vd = drops
                best = (error, (coefficients[0], coefficients[1], log_part, knee, resistance, resistance_vd))
        return best

    forward = q[q > 0]
    if forward.size == 0:
        raise ValueError("multiplier records: none delivers current")
    grid = np.logspace(math.log10(forward.min() / 1e3), math.log10(forward.max() * 10), 81)
    trials = [at_knee(knee) for knee in grid]
    errors = [trial[0] if trial else math.inf for trial in trials]
    index = int(np.argmin(errors))
    if not math.isfinite(errors[index]):
        raise ValueError("multiplier records: no swing and charge spread to separate the lift from the drops")

    # Golden section on log q0 around the best grid point
    low, high = math.log(grid[max(index - 1, 0)]), math.log(grid[min(index + 1, grid.size - 1)])
    ratio = (math.sqrt(5) - 1) / 2

    def error_at(log_knee):
        trial = at_knee(math.exp(log_knee))
        return trial[0] if trial else math.inf

    a, b = high - ratio * (high - low), low + ratio * (high - low)
    error_a, error_b = error_at(a), error_at(b)
    for _ in range(60):
        if error_a < error_b:
            high, b, error_b = b, a, error_a
            a = high - ratio * (high - low)
            error_a = error_at(a)
        else:
            low, a, error_a = a, b, error_b
            b = low + ratio * (high - low)
            error_b = error_at(b)
    refined = at_knee(math.exp(a if error_a < error_b else b))
    best = refined if refined and refined[0] <= errors[index] else trials[index]
    return best[1], math.sqrt(best[0] / vout.size)


def fit_multiplier(records, n_stages=N_STAGES, f=F, split=True):
    """Multiplier parameters from steady-state records of the multiplier alone (see MultiplierParams)."""
    table = record_table(records)
    if len(table) < MIN_RECORDS:
        raise ValueError(f"multiplier records: {len(table)} given, at least {MIN_RECORDS} needed")
    vd, vout, iout, pin, g_in, b_in = table.T
    if np.any(vd <= 0):
        raise ValueError(f"multiplier records: differential peak vd not positive in record {int(np.argmax(vd <= 0))}")
    if np.any(g_in < 0) or np.any(pin < 0):
        index = int(np.argmax((g_in < 0) | (pin < 0)))
        raise ValueError(f"multiplier record {index}: negative input power or conductance (sign of the RF current?)")

    # pin and g_in must tell the same power: a single-line amplitude in vd would be off by 4
    fundamental = g_in * vd ** 2 / 2
    disagree = np.abs(pin - fundamental) > POWER_AGREEMENT * np.maximum(pin, fundamental) + 1e-12
    if disagree.any():
        index = int(np.argmax(disagree))
        raise ValueError(f"multiplier record {index}: pin {pin[index]:.4g} W against g_in vd^2/2 = "
                         f"{fundamental[index]:.4g} W (vd must be the differential peak RFP - RFN)")

    # Only records that conduct forward fix the output: a record held at or over its open-circuit
    # level carries leakage alone, whatever its voltage, and is left out.
    keep = iout > 0
    if keep.sum() < MIN_RECORDS:
        raise ValueError(f"multiplier records: {int(keep.sum())} deliver current, at least {MIN_RECORDS} needed "
                         f"({int((~keep).sum())} are held at or over their open-circuit output)")
    if np.unique(np.round(vd[keep], 6)).size < MIN_SWINGS:
        raise ValueError(f"multiplier records: at least {MIN_SWINGS} different swings vd are needed")
    vd, vout, iout, g_in, b_in = vd[keep], vout[keep], iout[keep], g_in[keep], b_in[keep]
    vp = vd / 2

    # Output
    gain = 4 * n_stages + 2 if split else 2 * n_stages
    fitted, residual_vout = fit_output(vp, iout, vout, gain, n_stages, f)
    lift, drop_zero, drop_log, knee, resistance, resistance_vd = fitted
    if not lift > 0:
        raise ValueError(f"multiplier fit: lift fraction {lift:.4g} not positive")
    if residual_vout > VOUT_LIMIT * np.mean(np.abs(vout)):
        raise ValueError(f"multiplier fit: output residual {residual_vout * 1e3:.1f} mV rms, over "
                         f"{VOUT_LIMIT:.0%} of the mean output {np.mean(np.abs(vout)):.3f} V")

    # Input admittance: a term is dropped where the records cannot tell it from the others
    # (in ideal records vout follows vd exactly)
    fitted_g = nested_fit([iout / vd, np.ones_like(vd), vout], g_in)
    fitted_b = nested_fit([np.ones_like(vd), vd, vout], b_in)
    if fitted_g is None or fitted_b is None:
        raise ValueError("multiplier records: the input admittance cannot be fitted (degenerate records)")
    (input_gain, conductance, conductance_vout), predicted = fitted_g
    mean_g = np.mean(g_in)
    residual_g = float(np.sqrt(np.mean((predicted - g_in) ** 2)) / mean_g) if mean_g > 0 else math.inf
    if not residual_g <= G_LIMIT:
        raise ValueError(f"multiplier fit: input conductance residual {residual_g:.1%} rms, over {G_LIMIT:.0%}")
    (susceptance, susceptance_vd, susceptance_vout), predicted = fitted_b
    residual_b = np.sqrt(np.mean((predicted - b_in) ** 2))
    if residual_b > B_LIMIT * np.mean(np.abs(b_in)) + 1e-15:
        raise ValueError(f"multiplier fit: input susceptance residual {residual_b * 1e3:.3g} mS rms, over "
                         f"{B_LIMIT:.0%} of its mean")

    return MultiplierParams(
        n_stages=n_stages, f=f, split=split, lift=float(lift), drop_zero=float(drop_zero),
        drop_log=float(drop_log), charge_knee=float(knee), drop_resistance=float(resistance),
        drop_resistance_vd=float(resistance_vd),
        input_gain=float(input_gain), conductance=float(conductance), conductance_vout=float(conductance_vout),
        susceptance=float(susceptance), susceptance_vd=float(susceptance_vd),
        susceptance_vout=float(susceptance_vout), residual_vout=float(residual_vout), residual_g=residual_g,
        records=int(keep.sum()), reverse_records=int((~keep).sum()), vd_low=float(vd.min()), vd_high=float(vd.max()))


# LIMITER AND POWER GOOD

def fit_limiter(vres, i):
    """Current drawn at the reservoir against VRES, from a DC sweep that passes the clamp."""
    vres, i = check_waveform(vres, i, LIMITER_SWEEP_END, "limiter DC sweep")
    if vres.size < 4:
        raise ValueError(f"limiter DC sweep: {vres.size} points, at least 4 needed")
    if vres[0] <= 0:
        raise ValueError("limiter DC sweep: must start above 0 V")
    return LimiterParams(vres=vres.tolist(), current=i.tolist())


def fit_thresholds(rising, falling):
    """Mean and sigma of the sampled power-good thresholds; the highest rising one is mean + 3 sigma."""
    values = {}
    for name, samples in (("rising", rising), ("falling", falling)):
        samples = np.asarray(samples, dtype=float).ravel()
        if samples.size < 2:
            raise ValueError(f"power-good thresholds: {samples.size} {name} samples, at least 2 needed for a sigma")
        if not np.all(np.isfinite(samples)):
            raise ValueError(f"power-good thresholds: a {name} sample is not finite")
        values[name] = (float(samples.mean()), float(samples.std(ddof=1)), samples.size)
    (rising_mean, rising_sigma, count), (falling_mean, falling_sigma, _) = values["rising"], values["falling"]
    return ThresholdParams(rising_mean, rising_sigma, falling_mean, falling_sigma,
                           rising_mean + 3 * rising_sigma, count)


# CHARGE

def fit_charge(t, v, voc, r_load, t_end=None):
    """Thevenin rout and c of V(t) = voc r_load / (rout + r_load) (1 - exp(-t / tau)),
    tau = c rout r_load / (rout + r_load)."""
    t, v = check_waveform(t, v, t_end, "charge waveform")
    if t.size < 10:
        raise TruncatedWaveform(f"charge waveform: {t.size} samples, at least 10 needed")
    span = t[-1]
    if not span > 0:
        raise TruncatedWaveform("charge waveform: no time after RF on")

    def fitted(tau):
        rise = -np.expm1(-t / tau)
        final = float(v @ rise / (rise @ rise))
        residual = v - final * rise
        return float(residual @ residual), final

    # Variable projection: the final value is linear, tau is searched in log
    grid = np.logspace(math.log10(span / 1e4), math.log10(span * 1e2), 301)
    errors = [fitted(tau)[0] for tau in grid]
    index = int(np.argmin(errors))
    low, high = math.log(grid[max(index - 1, 0)]), math.log(grid[min(index + 1, grid.size - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        if fitted(math.exp(a))[0] < fitted(math.exp(b))[0]:
            high = b
        else:
            low = a
    tau = math.exp((low + high) / 2)
    error, final = fitted(tau)

    covered = span / tau
    if covered < SETTLED_TAU:
        raise TruncatedWaveform(f"charge waveform: covers {covered:.2f} time constants ({span:.4g} s for tau = "
                                f"{tau:.4g} s), at least {SETTLED_TAU:g} are needed to fix the final value (truncated)")
    if math.sqrt(error / t.size) > CHARGE_LIMIT * abs(final):
        raise ValueError(f"charge waveform: residual over {CHARGE_LIMIT:.0%} of the final value, not an RC charge")
    if not 0 < final < voc:
        raise ValueError(f"charge waveform: final value {final:.4g} V not between 0 and voc = {voc:.4g} V")
    rout = r_load * (voc / final - 1)
    c = tau * (rout + r_load) / (rout * r_load)
    return rout, c
