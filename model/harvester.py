"""Behavioural model of the seriesharvester macro at one corner, fitted from block simulations.

Multiplier, after "A novel cascading scheme to improve the performance of voltage multiplier
circuits" (S. S. Chouhan and K. Halonen), section 2 (conventional cascading, eq. 9) and section 3
(split storage capacitors, eq. 20). Vp is the paper's peak amplitude on one RF line (the lines
swing +-Vp in antiphase), so the benches' differential peak is Vd = V(RFP) - V(RFN) = 2 Vp.

    split storage (section 3):     Vout = (4N + 2) Vp - N (Vdn + Vdp)
    conventional twin (section 2): Vout = 2N Vp - N (Vdn + Vdp)

The model keeps these forms, with k = 4N + 2 (split) or 2N (twin) and N = 3, and lets the drop
of a stage D = Vdn + Vdp depend on the swing and on the charge that the stage passes a cycle,
q = I / f (f = 433 MHz):

    Vout(Vp, I) = k lambda Vp - N D(q, Vd)
    D(q, Vd) = D0(Vd) + Rout(Vd) f q / N,   D0(Vd) = (k Vp - Voc(Vd)) / N

so that Vout = Voc(Vd) - Rout(Vd) I, a Thevenin source at every swing. The ports cannot tell the
lift lambda from the drop at zero charge, so lambda is taken as 1 and D0 holds both. With
D0 = 0 and Rout = 0 the paper's ideal equations come back exactly.

D is not read at the stages. The block runs see the ports alone, so D is the loss at the output,
k Vp - Vout, divided by N: the mean drop of a stage. The stages differ (device widths rise 20% a
stage), so one stage's drop can be far from D, and only the sum N D is fitted and compared with
the transistors.

Voc and Rout are straight lines of vout against iout, one per swing of the records. Between
swings Voc is interpolated linearly in Vd and ln Rout linearly in Vd, because the stages conduct
in weak inversion at the low swings. Below the lowest swing Voc falls in proportion to Vd and
ln Rout follows the slope of the lowest interval. Above the highest swing both follow the slope
of the highest interval.

Input admittance at the fundamental, between RFP and RFN, from the power that the multiplier
takes, also one straight line per swing:

    P_m = P0(Vd) + s(Vd) I,   Y_in = G + jB,   G = 2 P_m / Vd^2,   B = B0(Vd) + B1(Vd) I

P0 is the input's own loss at zero output current and s = dP/dI (a lossless multiplier has
P0 = 0 and s = k Vp). ln P0 is interpolated like ln Rout, and s, B0 and B1 linearly. Below the
lowest swing s falls in proportion to Vd and B0, B1 hold their values there. A reverse current
(output held over Voc) takes no power beyond P0.

L-match of the benches (outside the macro): a 50 ohm source and an ideal 1:1 balun, a series
inductor Lser in each line of resistance r = 2 pi f Lser / Q_L (Q_L = 30), and Csh across
RFP-RFN. The benches regulate the source so that the power delivered into the match is P_in,
whatever the match's mismatch, so only the inductors' loss enters:

    P_in = Vd^2 (G / 2 + r |Y_in + j 2 pi f Csh|^2)

which is solved for Vp at every output voltage.

Reservoir VRES, with I_lim the current that the limiter, reference and comparator draw
(interpolated in log from a DC sweep), R_load the load and C_res = 20 pF inside the macro:

    steady state:  I(Vp, VRES) = VRES / R_load + I_lim(VRES)
    charge:        (C + C_res) dV/dt = I(Vp, V) - V / R_load - I_lim(V),   V(0) = 0
    PCE = VRES^2 / (R_load P_in)

The charge is quasi-static: the pump nodes are taken as settled at every V, so the start-up
charge of the pump capacitors is not in the charge time.

Power good: the rising and falling thresholds have a mean and a sigma over mismatch samples, and
the highest rising threshold held is mean + 3 sigma.
"""

import bisect
import dataclasses
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
F = 433e6
N_STAGES = 3
Q_L = 30.0
C_RES = 20e-12          # reservoir inside the macro


def dbm_to_w(p_dbm):
    return 1e-3 * 10 ** (p_dbm / 10)


def ideal_output(vp, n_stages=N_STAGES, split=True):
    gain = 4 * n_stages + 2 if split else 2 * n_stages
    return gain * vp


def solve_bracketed(function, low, high, tolerance=1e-12, iterations=200):
    """Root of function between low and high, where it changes sign (Illinois false position)."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ValueError(f"no sign change between {low:.6g} and {high:.6g}")
    side = 0
    for _ in range(iterations):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if f_middle == 0 or abs(high - low) <= tolerance * (abs(middle) + tolerance):
            return middle
        if (f_middle > 0) == (f_high > 0):
            high, f_high = middle, f_middle
            if side == -1:
                f_low /= 2
            side = -1
        else:
            low, f_low = middle, f_middle
            if side == 1:
                f_high /= 2
            side = 1
    return 0.5 * (low + high)


class Parameters:
    def to_dict(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_dict(cls, data):
        names = {field.name for field in dataclasses.fields(cls)}
        missing = names - set(data)
        if missing:
            raise ValueError(f"{cls.__name__}: missing {', '.join(sorted(missing))}")
        return cls(**{name: data[name] for name in names})


# MULTIPLIER

def between(x, xs, ys, log=False):
    """ys at x, linear in x on the interval of xs that holds x, or on the end interval past the
    ends; in ln ys where log is set and both ends of the interval are positive."""
    index = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    share = (x - x0) / (x1 - x0)
    if log and y0 > 0 and y1 > 0:
        return y0 * math.exp(share * math.log(y1 / y0))
    value = y0 + share * (y1 - y0)
    return max(value, 0.0) if log else value


@dataclass
class MultiplierParams(Parameters):
    n_stages: int
    f: float
    split: bool
    swings: list                # Vd of each group of records, rising, V
    open_voltages: list         # Voc, V
    resistances: list           # Rout, ohm
    power_zero: list            # P0, W
    power_slope: list           # s = dP/dI, V
    susceptance: list           # B0, S
    susceptance_slope: list     # B1 = dB/dI, S/A
    residual_vout: float = 0.0  # rms of the fit, V
    residual_g: float = 0.0     # rms of the fit, relative
    records: int = 0
    reverse_records: int = 0    # held at or over the open-circuit output, left out
    single_records: int = 0     # only one at their swing delivers current, left out
    vd_low: float = 0.0         # range of the records, V
    vd_high: float = 0.0

    def __post_init__(self):
        for name in ("swings", "open_voltages", "resistances", "power_zero", "power_slope", "susceptance",
                     "susceptance_slope"):
            values = [float(value) for value in getattr(self, name)]
            if len(values) != len(self.swings):
                raise ValueError(f"multiplier: {len(values)} values of {name} for {len(self.swings)} swings")
            setattr(self, name, values)
        if len(self.swings) < 2 or any(b <= a for a, b in zip(self.swings, self.swings[1:])):
            raise ValueError("multiplier: at least two swings are needed, in rising order")

    @classmethod
    def ideal(cls, n_stages=N_STAGES, f=F, split=True, drop=0.0, susceptance=0.0, resistance=0.0):
        """Drop of a stage fixed at drop, output resistance fixed, no input loss (P_m = k Vp I)."""
        gain = 4 * n_stages + 2 if split else 2 * n_stages
        swings = [0.1, 1.0, 10.0]
        return cls(n_stages, f, split, swings, [gain * vd / 2 - n_stages * drop for vd in swings],
                   [resistance] * 3, [0.0] * 3, [gain * vd / 2 for vd in swings], [susceptance] * 3, [0.0] * 3,
                   vd_low=swings[0], vd_high=swings[-1])

    @property
    def gain(self):
        return 4 * self.n_stages + 2 if self.split else 2 * self.n_stages

    def thevenin(self, vp):
        """Voc and Rout at swing vp."""
        vd = 2 * vp
        if vd < self.swings[0]:
            voc = self.open_voltages[0] * vd / self.swings[0]
        else:
            voc = between(vd, self.swings, self.open_voltages)
        return voc, between(vd, self.swings, self.resistances, log=True)

    def open_circuit(self, vp):
        return self.thevenin(vp)[0]

    def rout(self, vp, iout=0.0):
        return self.thevenin(vp)[1]

    def drop_zero(self, vp):
        """D0: drop of a stage at zero charge, with the lift taken as whole."""
        return (self.gain * vp - self.open_circuit(vp)) / self.n_stages

    def drop(self, q, vp):
        """Vdn + Vdp of one stage at charge q a cycle and swing vp."""
        return self.drop_zero(vp) + self.rout(vp) * self.f * q / self.n_stages

    def vout(self, vp, iout):
        return self.gain * vp - self.n_stages * self.drop(iout / self.f, vp)

    def iout(self, vp, vout):
        """Current that the multiplier delivers at swing vp into an output held at vout."""
        voc, resistance = self.thevenin(vp)
        if not resistance > 0:
            raise ValueError("the multiplier has no output resistance: its current is undefined at a held output")
        return (voc - vout) / resistance

    def input_power(self, vp, iout):
        vd = 2 * vp
        if vd < self.swings[0]:
            slope = self.power_slope[0] * vd / self.swings[0]
        else:
            slope = between(vd, self.swings, self.power_slope)
        return max(between(vd, self.swings, self.power_zero, log=True) + slope * max(iout, 0.0), 0.0)

    def admittance(self, vp, vout, iout=None):
        if iout is None:
            iout = self.iout(vp, vout)
        vd = 2 * vp
        g = 2 * self.input_power(vp, iout) / vd ** 2
        level = max(vd, self.swings[0])
        b = between(level, self.swings, self.susceptance)
        b += between(level, self.swings, self.susceptance_slope) * max(iout, 0.0)
        return complex(g, b)


# LIMITER AND POWER GOOD

@dataclass
class LimiterParams(Parameters):
    vres: list                  # V, rising
    current: list               # A

    def __post_init__(self):
        self.vres = [float(v) for v in self.vres]
        self.current = [float(i) for i in self.current]
        self._v = np.array(self.vres)
        positive = all(i > 0 for i in self.current)
        self._log = positive
        self._i = np.log(self.current) if positive else np.array(self.current)

    def __call__(self, v):
        first, last = self._v[0], self._v[-1]
        if v <= first:
            # Below the sweep the draw falls in proportion to VRES, to zero at zero.
            return self.current[0] * max(v, 0.0) / first
        if v >= last:
            slope = (self._i[-1] - self._i[-2]) / (last - self._v[-2])
            value = self._i[-1] + max(slope, 0.0) * (v - last)
        else:
            value = float(np.interp(v, self._v, self._i))
        return math.exp(min(value, 50.0)) if self._log else value


@dataclass
class ThresholdParams(Parameters):
    rising_mean: float
    rising_sigma: float
    falling_mean: float
    falling_sigma: float
    highest_rising: float       # rising_mean + 3 rising_sigma
    samples: int


# HARVESTER

@dataclass
class OperatingPoint:
    p_in: float
    r_load: float
    vres: float
    vp: float
    iout: float
    i_lim: float
    p_mult: float
    admittance: complex
    i_floor: float              # the limiter's draw at the top of the working range, 1.5 V

    @property
    def vd(self):
        return 2 * self.vp

    @property
    def pce(self):
        return self.vres ** 2 / self.r_load / self.p_in if math.isfinite(self.r_load) else 0.0

    @property
    def clamped(self):
        """The shunt takes more than 1% of the load's current over the draw at 1.5 V."""
        load = self.vres / self.r_load
        return self.i_lim - self.i_floor > 0.01 * load


class Harvester:
    def __init__(self, mult, limiter, thresholds, lser, csh, q_l=Q_L, f=F, c_res=C_RES):
        self.mult, self.limiter, self.thresholds = mult, limiter, thresholds
        self.lser, self.csh, self.q_l, self.f, self.c_res = lser, csh, q_l, f, c_res
        self.r_series = 2 * math.pi * f * lser / q_l
        self.b_shunt = 2 * math.pi * f * csh
        if not mult.rout(0.5, 0.0) > 0:
            raise ValueError("the multiplier has no output resistance: its current is undefined at a held output")

    @classmethod
    def from_params(cls, params):
        match = params["match"]
        return cls(params["multiplier"], params["limiter"], params["thresholds"], match["lser"], match["csh"],
                   match.get("q_l", Q_L), match.get("f", F))

    @classmethod
    def from_file(cls, path):
        return cls.from_params(load_params(path))

    # Power balance of the match
    def delivered(self, vp, vres):
        iout = self.mult.iout(vp, vres)
        y = self.mult.admittance(vp, vres, iout)
        total = abs(y + 1j * self.b_shunt) ** 2
        vd2 = 4 * vp * vp
        return vd2 * (y.real / 2 + self.r_series * total), iout, y

    def swing(self, p_in, vres):
        """Vp at which the power delivered into the match is p_in, with the output at vres."""
        def excess(vp):
            return self.delivered(vp, vres)[0] - p_in

        low, high = 1e-4, 0.05
        while excess(high) < 0:
            low, high = high, 2 * high
            if high > 50:
                raise ValueError(f"no swing delivers {p_in:.3g} W at VRES = {vres:.3f} V")
        if excess(low) > 0:
            raise ValueError(f"the match takes over {p_in:.3g} W at the smallest swing (VRES = {vres:.3f} V)")
        return solve_bracketed(excess, low, high)

    def net_current(self, p_in, r_load, v):
        vp = self.swing(p_in, v)
        return self.mult.iout(vp, v) - v / r_load - self.limiter(v), vp

    def operating_point(self, p_in_dbm, r_load):
        p_in = dbm_to_w(p_in_dbm)
        if self.net_current(p_in, r_load, 0.0)[0] <= 0:
            vres = 0.0
        else:
            high = 1.0
            while self.net_current(p_in, r_load, high)[0] > 0:
                high *= 2
                if high > 100:
                    raise ValueError(f"no steady state under 100 V at {p_in_dbm} dBm")
            vres = solve_bracketed(lambda v: self.net_current(p_in, r_load, v)[0], 0.0, high)
        vp = self.swing(p_in, vres)
        _, iout, y = self.delivered(vp, vres)
        iout = max(iout, 0.0)
        p_mult = 2 * vp * vp * y.real
        return OperatingPoint(p_in, r_load, vres, vp, iout, self.limiter(vres), p_mult, y,
                              self.limiter(1.5))

    def vres(self, p_in_dbm, r_load):
        point = self.operating_point(p_in_dbm, r_load)
        return point.vres, point.pce, point.vp

    def charge(self, p_in_dbm, r_load, c=1e-9, t_end=None, samples=1001):
        """V(t) from V = 0 at RF on, and the time to the highest rising threshold (None if never)."""
        p_in = dbm_to_w(p_in_dbm)
        capacitance = c + self.c_res
        final = self.operating_point(p_in_dbm, r_load).vres
        threshold = self.thresholds.highest_rising
        if final <= 0:
            t = np.linspace(0.0, t_end or 1e-6, samples)
            return t, np.zeros_like(t), None

        # Time to each level on a grid dense near the final value: t(V) = C int dV / F(V),
        # F linear between grid points
        fraction = np.unique(np.concatenate([np.linspace(0, 0.9, 200), 1 - np.logspace(-1, -6, 150)]))
        levels = final * fraction
        if 0 < threshold < final:
            levels = np.unique(np.append(levels, threshold))
        drive = np.array([self.net_current(p_in, r_load, v)[0] for v in levels])
        if np.any(drive <= 0):
            raise ValueError(f"charging current not positive below the final VRES at {p_in_dbm} dBm")
        step = np.diff(levels)
        ratio = drive[:-1] / drive[1:]
        near = np.abs(ratio - 1) < 1e-9
        ratio[near] = 1.0 + 1e-9
        per_volt = np.where(near, 1 / drive[:-1], np.log(ratio) / (drive[:-1] - drive[1:]))
        t_levels = np.concatenate([[0.0], np.cumsum(capacitance * step * per_volt)])
        tail = capacitance * (final - levels[-1]) / drive[-1]

        if t_end is None:
            t_end = 2 * float(np.interp(0.95 * final, levels, t_levels))
        t = np.linspace(0.0, t_end, samples)
        v = np.interp(t, t_levels, levels)
        after = t > t_levels[-1]
        v[after] = final - (final - levels[-1]) * np.exp(-(t[after] - t_levels[-1]) / tail)
        t_pg = float(np.interp(threshold, levels, t_levels)) if 0 < threshold < final else None
        return t, v, t_pg

    def pg_margin_mv(self, p_in_dbm=-14, r_load=1e6):
        vres = self.operating_point(p_in_dbm, r_load).vres
        return 1e3 * (vres - self.thresholds.highest_rising)


# PARAMETER FILES

def read_match(key="split", path=None):
    """Lser and Csh of one multiplier from the benches' generated match file."""
    path = Path(path) if path else ROOT / "benches/match.inc"
    text = path.read_text()
    values = {}
    for name in ("lser", "csh"):
        found = re.search(rf"\b{name}_{key}\s*=\s*([0-9.eE+-]+)", text)
        if not found:
            raise ValueError(f"{path}: no {name}_{key}")
        values[name] = float(found.group(1))
    return values["lser"], values["csh"]


def save_params(path, multiplier, limiter, thresholds, lser=None, csh=None, q_l=Q_L, **info):
    if lser is None or csh is None:
        lser, csh = read_match("split" if multiplier.split else "conv")
    data = {
        "multiplier": multiplier.to_dict(),
        "limiter": limiter.to_dict(),
        "thresholds": thresholds.to_dict(),
        "match": {"lser": lser, "csh": csh, "q_l": q_l, "f": multiplier.f},
        "info": info,
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def load_params(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        return {
            "multiplier": MultiplierParams.from_dict(data["multiplier"]),
            "limiter": LimiterParams.from_dict(data["limiter"]),
            "thresholds": ThresholdParams.from_dict(data["thresholds"]),
            "match": data["match"],
            "info": data.get("info", {}),
        }
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: not a model parameter file ({error})") from None
