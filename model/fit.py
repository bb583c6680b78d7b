import math

import numpy as np

from model.harvester import (F, N_STAGES, LimiterParams, MultiplierParams, ThresholdParams, load_params,
                             save_params)

__all__ = ["TruncatedWaveform", "check_waveform", "fit_multiplier", "fit_limiter", "fit_thresholds", "fit_charge",
           "save_params", "load_params"]

FIELDS = ("vd", "vout", "iout", "pin", "g_in", "b_in")
MIN_RECORDS = 6
MIN_SWINGS = 3
SWING_GROUP = 0.02          # V, records closer in vd are one swing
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


def swing_groups(vd):
    """Indices of the records grouped by swing, each group within SWING_GROUP of its lowest vd."""
    groups = []
    for index in np.argsort(vd, kind="stable"):
        if groups and vd[index] - vd[groups[-1][0]] <= SWING_GROUP:
            groups[-1].append(int(index))
        else:
            groups.append([int(index)])
    return groups


def fit_swing(vd, vout, iout, pin, b_in):
    """Voc, Rout, P0, s, B0 and B1 of one swing: straight lines in iout."""
    where = f"multiplier records at vd {np.mean(vd):.4f} V"
    columns = [np.ones_like(iout), iout]
    if least_squares(columns, vout) is None:
        raise ValueError(f"{where}: the same current at every output")
    (voc, slope), _ = least_squares(columns, vout)
    (power_zero, power_slope), _ = least_squares(columns, pin)
    (susceptance, susceptance_slope), _ = least_squares(columns, b_in)
    resistance = -slope
    if not resistance > 0:
        raise ValueError(f"{where}: output resistance {resistance:.4g} ohm, not positive (the output must fall as "
                         "the current rises)")
    highest = int(np.argmax(vout))
    if voc < vout[highest]:
        raise ValueError(f"{where}: open-circuit output {voc:.4f} V below the held output {vout[highest]:.4f} V "
                         f"that delivers {iout[highest] * 1e6:.4g} uA")
    return voc, resistance, power_zero, power_slope, susceptance, susceptance_slope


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

    # Only records that deliver current fix the line of a swing: a record held at or over its
    # open-circuit level carries leakage alone, whatever its voltage, and is left out.
    forward = iout > 0
    if forward.sum() < 2 * MIN_SWINGS:
        raise ValueError(f"multiplier records: {int(forward.sum())} deliver current, at least {2 * MIN_SWINGS} needed "
                         f"({int((~forward).sum())} are held at or over their open-circuit output)")

    # One Thevenin source per swing
    lines, used, single = [], [], 0
    for group in swing_groups(vd):
        group = [index for index in group if forward[index]]
        if np.unique(np.round(vout[group], 6)).size < 2:
            single += len(group)
            continue
        lines.append((float(np.mean(vd[group])), *fit_swing(vd[group], vout[group], iout[group], pin[group],
                                                            b_in[group])))
        used += group
    if len(lines) < MIN_SWINGS:
        raise ValueError(f"multiplier records: {len(lines)} swings with two records that deliver current at "
                         f"different outputs, at least {MIN_SWINGS} needed")
    swings, open_voltages, resistances, power_zero, power_slope, susceptance, susceptance_slope = zip(*lines)
    used = np.array(sorted(used))
    fitted = MultiplierParams(
        n_stages=n_stages, f=f, split=split, swings=list(swings), open_voltages=list(open_voltages),
        resistances=list(resistances), power_zero=list(power_zero), power_slope=list(power_slope),
        susceptance=list(susceptance), susceptance_slope=list(susceptance_slope), records=int(used.size),
        reverse_records=int((~forward).sum()), single_records=single, vd_low=float(vd[used].min()),
        vd_high=float(vd[used].max()))

    # Residuals at each record's own swing
    vd, vout, iout, g_in, b_in = vd[used], vout[used], iout[used], g_in[used], b_in[used]
    modelled = np.array([fitted.vout(level / 2, current) for level, current in zip(vd, iout)])
    admittance = np.array([fitted.admittance(level / 2, held, current) for level, held, current in zip(vd, vout, iout)])
    residual_vout = float(np.sqrt(np.mean((modelled - vout) ** 2)))
    if residual_vout > VOUT_LIMIT * np.mean(np.abs(vout)):
        raise ValueError(f"multiplier fit: output residual {residual_vout * 1e3:.1f} mV rms, over "
                         f"{VOUT_LIMIT:.0%} of the mean output {np.mean(np.abs(vout)):.3f} V")
    mean_g = np.mean(g_in)
    residual_g = float(np.sqrt(np.mean((admittance.real - g_in) ** 2)) / mean_g) if mean_g > 0 else math.inf
    if not residual_g <= G_LIMIT:
        raise ValueError(f"multiplier fit: input conductance residual {residual_g:.1%} rms, over {G_LIMIT:.0%}")
    residual_b = np.sqrt(np.mean((admittance.imag - b_in) ** 2))
    if residual_b > B_LIMIT * np.mean(np.abs(b_in)) + 1e-15:
        raise ValueError(f"multiplier fit: input susceptance residual {residual_b * 1e3:.3g} mS rms, over "
                         f"{B_LIMIT:.0%} of its mean")
    fitted.residual_vout, fitted.residual_g = residual_vout, residual_g
    return fitted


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
