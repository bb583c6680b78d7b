import json
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from string import Template

import numpy as np

from model import fit, harvester

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

FREQ = 433e6
PERIOD = 1 / FREQ
SAMPLES_PER_CYCLE = 256

# ---- MULTIPLIER GRID ----------------------------------------------------------------------
# (vd, vout): differential peak at the pins and held output, V. At 0.4 V the higher output lies
# near open circuit (tens of nA at tt).
MULT_POINTS = [
    (0.4, 0.3), (0.4, 0.9),
    (0.55, 0.5), (0.55, 1.3),
    (0.65, 0.7), (0.65, 1.7),
    (0.75, 0.9), (0.75, 1.5), (0.75, 2.0),
    (0.9, 1.2), (0.9, 2.2),
    (1.4, 1.4), (1.4, 2.4),
]
STAGE_SHARE = {
    "p1": 1 / 3, "q1": 1 / 3, "p2": 2 / 3, "q2": 2 / 3,
    "x1": 1 / 6, "y1": 1 / 6, "x2": 1 / 2, "y2": 1 / 2, "x3": 5 / 6, "y3": 5 / 6,
}
PASS_CYCLES = 80                # one run from its presets
WINDOW_CYCLES = 10
WINDOWS = 7                     # the last windows of a run, for extrapolation
MAX_PASSES = 5
SETTLE_REL = 0.02               # change still to come, as a share of the current, plus SETTLE_ABS
SETTLE_ABS = 30e-9
SETTLE_NODE = 5e-3              # change still to come in the mean level of a node pair, V
STEADY_STEPS = 20               # a drift that does not slow down is taken to go on this many windows

# ---- LIMITER AND POWER GOOD ---------------------------------------------------------------
LIMITER_FROM, LIMITER_TO, LIMITER_STEP = 0.9, 2.0, 0.005
PG_SEEDS = tuple(range(1, 31))  # as many mismatch samples as the pg row
PG_TOP = 410e-6                 # end of the rising ramp in decks/pg.sp, s

# ---- MACRO ----------------------------------------------------------------------------------
SENS_DECK = ROOT / "benches" / "sens.sp"
MATCH = ROOT / "benches" / "match.inc"
OWN_CELLS = ("sh_mult", "sh_limiter", "sh_refpg", "sh_switch")
MACRO_DRIFT_PCT = 0.5
# Load, preset of VRES, run time (None: the sens bench's) and extrapolation of each macro run at
# -10 dBm. The 100 kohm run sits on the clamp at tt and ff_hot and is read as the sens bench reads
# it, so the 39 kohm run (VRES near 0.86 to 1.19 V) is the one that checks the multiplier. From a
# fixed preset its VRES still moves at the end (tt: 6 mV over the last 0.5 us of 3.1 us), so its
# figure is the level that the means of three windows of 100 RF cycles, 0.5 us apart, converge to.
# PD is tied to VRES in the 39 kohm run, so the switch stays open: at ff_hot VRES settles at
# 1.18 V, just over PG's rising threshold, and with PD low the switch closed at 4.1 us and took
# VOUT's 10 pF out of VRES (1.183 to 1.166 V) as the figure was read. The comparator then draws
# about 70 nA less (pg bench, tt, 1.5 V) beside 22 to 31 uA into the load, about 1 mV of VRES.
MACRO_RUNS = {"macro": (100e3, 1.70, None, False), "macro_39k": (39e3, 1.0, 3.1e-6, True)}
PD_LOW, PD_HIGH = "Vpd PD 0 0", "Vpd PD VRES 0"
TAIL_SPACING = 0.5e-6
TAIL_LIMIT = 0.05               # largest extrapolated tail, share of VRES
TAIL_STILL = 2e-4               # a last step under this share of VRES is taken as settled
LANES = 3                       # ngspice processes at once; with three corners side by side the
                                # planted fault's rerun keeps eight cores busy

NGSPICE_FAULT = re.compile(
    r"(?im)^\s*(error|fatal)\b(?!\s*=)|^\s*error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
    r"no such (vector|command)|is not a valid .* line|^\s*undefined parameter|unable to open|could not find|"
    r"too (few|many) parameters|ic on non-existent node|measure.*failed|^warning: .*(upper|lower) limit")


class BenchError(Exception):
    pass


def note(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


# ---- SIGNAL MEASURES --------------------------------------------------------------------------

def resample(t, y, start, cycles, frequency=FREQ):
    """y on a uniform grid of whole cycles from start, linear between the simulator's points."""
    if cycles < 1 or start < t[0] - 1e-15 or start + cycles / frequency > t[-1] + 1e-15:
        raise BenchError(f"window of {cycles} cycles from {start:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    count = int(cycles) * SAMPLES_PER_CYCLE
    grid = start + np.arange(count) / (SAMPLES_PER_CYCLE * frequency)
    return grid, np.interp(grid, t, y)


def window_mean(t, y, start, cycles, frequency=FREQ):
    return float(np.mean(resample(t, y, start, cycles, frequency)[1]))


def fundamental(t, y, start, cycles, frequency=FREQ):
    """Complex amplitude c of the component at frequency, y ~ Re(c exp(j w t)), over whole cycles."""
    grid, values = resample(t, y, start, cycles, frequency)
    return complex(2 * np.mean(values * np.exp(-2j * math.pi * frequency * grid)))


def admittance(t, vp, vn, ip, i_n, start, cycles, frequency=FREQ):
    """Fundamental admittance between two lines: differential current (ip - in)/2 over vp - vn."""
    voltage = fundamental(t, vp - vn, start, cycles, frequency)
    current = fundamental(t, (ip - i_n) / 2, start, cycles, frequency)
    if abs(voltage) == 0:
        raise BenchError("no differential voltage at the fundamental")
    return current / voltage, abs(voltage)


def crossing(t, x, y, level, rising, after=0.0):
    """x where y first crosses level (upward or downward) at or after time after, interpolated."""
    above = y >= level
    steps = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    steps = steps[t[steps + 1] >= after]
    if not steps.size:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    k = steps[0]
    share = (level - y[k]) / (y[k + 1] - y[k])
    return float(x[k] + share * (x[k + 1] - x[k]))


def remaining(series):
    """Change still to come in a series of window means. Where it moves one way, its geometric tail,
    with the ratio taken between the later and the earlier half of the steps (at most STEADY_STEPS
    last steps where it does not slow down); where it wanders, the larger of its last two steps."""
    steps = np.diff(np.asarray(series, dtype=float))
    if not (np.all(steps > 0) or np.all(steps < 0)):
        return float(np.max(np.abs(steps[-2:])))
    half = len(steps) // 2
    ratio = (np.abs(steps[-half:]).sum() / np.abs(steps[:half]).sum()) ** (1 / (len(steps) - half))
    return float(abs(steps[-1]) * min(ratio / (1 - ratio) if ratio < 1 else math.inf, STEADY_STEPS))


def settled(current, levels):
    """Settle decision of a multiplier pass from its window means: the output current (A) and the
    stage levels (one row of nodes a window, in STAGE_SHARE order, paired P/Q and X/Y). Returns
    (steady, drift, left, moving): steady where the last step and the change still to come are
    within SETTLE_REL of the current plus SETTLE_ABS; moving is the most that a node pair's mean
    level has still to move, V."""
    current = np.asarray(current, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if current.size < 3 or levels.shape != (current.size, len(STAGE_SHARE)):
        raise BenchError(f"settle decision needs {len(STAGE_SHARE)} levels in each of 3 or more windows")
    drift = abs(current[-1] - current[-2])
    left = remaining(current)
    pairs = levels.T.reshape(-1, 2, current.size).mean(axis=1)
    moving = max(remaining(series) for series in pairs)
    steady = max(drift, left) <= SETTLE_REL * abs(current[-1]) + SETTLE_ABS
    return steady, drift, left, moving


def settled_level(means):
    """Level that equally spaced window means converge to: a geometric tail where the steps keep
    their sign and shrink, the last mean where the last step is under TAIL_STILL of it."""
    means = np.asarray(means, dtype=float)
    if means.size != 3 or not np.isfinite(means).all() or not means[-1] > 0:
        raise BenchError(f"three finite window means of a positive level are needed, not {means.tolist()}")
    first, last = np.diff(means)
    if abs(last) <= TAIL_STILL * means[-1]:
        return float(means[-1])
    ratio = last / first if first else math.inf
    if not 0 < ratio < 1:
        raise BenchError(f"window means {', '.join(f'{value:.5f}' for value in means)} do not converge")
    tail = last * ratio / (1 - ratio)
    if abs(tail) > TAIL_LIMIT * means[-1]:
        raise BenchError(f"window means {', '.join(f'{value:.5f}' for value in means)} leave {tail:.4f} to come, "
                         f"over {TAIL_LIMIT:.0%}")
    return float(means[-1] + tail)


def err_pct(model, transistor):
    """The model's distance from the transistors' figure, in % of the latter."""
    if not (math.isfinite(model) and math.isfinite(transistor) and transistor > 0):
        raise BenchError(f"no error against a transistor figure of {transistor} (model {model})")
    return 100 * abs(model - transistor) / transistor


def extrapolate(snapshots):
    """Fixed point of a linearly converging sequence of state vectors (reduced rank extrapolation):
    the weighted sum of the snapshots, weights adding to 1, whose steps cancel best."""
    snapshots = np.asarray(snapshots, dtype=float)
    if not np.isfinite(snapshots).all():
        raise BenchError("a stage level to extrapolate is not finite")
    steps = np.diff(snapshots, axis=0)
    if not np.any(steps):
        return snapshots[-1]
    count = len(steps)
    system = np.zeros((count + 1, count + 1))
    system[:count, :count] = steps @ steps.T
    system[:count, count] = system[count, :count] = 1
    weights = np.linalg.lstsq(system, np.append(np.zeros(count), 1.0), rcond=None)[0][:count]
    return weights @ snapshots[:-1]


def read_table(path, names):
    """The columns of a wrdata file (one scale, vector names on its first line), checked whole."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    heading = lines[0].split()
    if heading != ["time", *names]:
        raise BenchError(f"{path.name} holds {' '.join(heading)}, not time {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numbers: {line[:80]!r}") from None
        if len(row) != len(heading) or not all(map(math.isfinite, row)):
            raise BenchError(f"{path.name} line {number} has {len(row)} values or one not finite")
        rows.append(row)
    data = np.array(rows)
    if len(rows) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path.name} has too few rows or a time that does not rise")
    return {name: data[:, k] for k, name in enumerate(heading)}


def measures(log, names):
    """The values of the named .meas results in an ngspice log; each must appear exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if len(hits) != 1:
            raise BenchError(f"measure {name} appears {len(hits)} times in the log")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise BenchError(f"measure {name} reads {hits[0]!r}") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"measure {name} is {hits[0]}")
    return found


# ---- SIMULATION -------------------------------------------------------------------------------

class Spice:
    def __init__(self, folder, header, netlist, temp):
        self.folder, self.header, self.netlist, self.temp = folder, header, netlist, temp
        self.lock = threading.Lock()
        self.running = set()
        self.stopped = False

    def deck(self, name, template, header=None, **fields):
        text = Template((DECKS / template).read_text()).substitute(header=header or self.header, netlist=self.netlist,
                                                                    **fields)
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def start(self, deck):
        """ngspice on a deck in a process of its own (one thread); finish() waits for it."""
        log = deck.with_suffix(".log")
        with self.lock:
            if self.stopped:
                raise BenchError(f"{deck.name} not started: another run failed")
            with open(log, "w") as stream:
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdin=subprocess.DEVNULL,
                                           stdout=stream, stderr=subprocess.STDOUT)
            self.running.add(process)
        return deck, process

    def finish(self, started):
        deck, process = started
        code = process.wait()
        with self.lock:
            self.running.discard(process)
        log = deck.with_suffix(".log")
        text = log.read_text(errors="replace")
        faults = [line.strip() for line in text.split("\n") if NGSPICE_FAULT.search(line)]
        if code != 0 or faults:
            raise BenchError(f"ngspice on {deck.name} (exit {code}): {'; '.join(faults[:3]) or 'no message'}")
        temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if not temperatures or any(abs(value - self.temp) > 0.01 for value in temperatures):
            raise BenchError(f"{deck.name} ran at {sorted(temperatures)} C, not {self.temp:g} C")
        return text

    def run(self, deck):
        return self.finish(self.start(deck))

    def stop(self):
        """Kills the runs under way and refuses new ones."""
        with self.lock:
            self.stopped = True
            for process in self.running:
                process.kill()


def in_lanes(spice, jobs):
    """The jobs (name: function) in LANES threads, in the order given; the first failure stops
    the others and is raised."""
    with ThreadPoolExecutor(LANES) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        try:
            for future in as_completed(futures.values()):
                future.result()
        except BaseException:
            spice.stop()
            for future in futures.values():
                future.cancel()
            raise
    return {name: future.result() for name, future in futures.items()}


# ---- MULTIPLIER ---------------------------------------------------------------------------------

def multiplier_pass(spice, name, vd, vout, presets, cycles):
    probes = " ".join(f"v(xmult.{node})" for node in STAGE_SHARE)
    lines = " ".join(f"v(xmult.{node})={level:.6g}" for node, level in presets.items())
    data = f"{name}.txt"
    (spice.folder / data).unlink(missing_ok=True)
    deck = spice.deck(name, "mult.sp", vd=f"{vd:g}", vout=f"{vout:g}", presets=f".ic {lines}", probes=probes,
                      tstop=f"{cycles * PERIOD:.9e}", data=data)
    spice.run(deck)
    return read_table(spice.folder / data, ["v(rfp)", "v(rfn)", "v(vres)", "i(vp)", "i(vn)", "i(vhold)", *probes.split()])


def multiplier_point(spice, index, vd, vout):
    """One record at a held output: runs from presets, each next one from the stage levels
    extrapolated from the last, until the mean output current has settled."""
    presets = {node: share * vout for node, share in STAGE_SHARE.items()}
    for attempt in range(1, MAX_PASSES + 1):
        trace = multiplier_pass(spice, f"mult{index}_{attempt}", vd, vout, presets, PASS_CYCLES)
        t = trace["time"]
        if abs(t[-1] - PASS_CYCLES * PERIOD) > 1e-12:
            raise BenchError(f"the run at vd {vd} V, vout {vout} V stops at {t[-1]:.6g} s")
        end = t[-1]
        starts = [end - k * WINDOW_CYCLES * PERIOD for k in range(WINDOWS, 0, -1)]
        current = [window_mean(t, trace["i(vhold)"], start, WINDOW_CYCLES) for start in starts]
        levels = [[window_mean(t, trace[f"v(xmult.{node})"], start, WINDOW_CYCLES) for node in STAGE_SHARE] for start in starts]
        steady, drift, left, moving = settled(current, levels)
        if steady and moving <= SETTLE_NODE:
            break
        if attempt == MAX_PASSES:
            if not steady:
                raise BenchError(f"multiplier at vd {vd} V, vout {vout} V not settled after {MAX_PASSES} runs: window means "
                                 f"{', '.join(f'{value:.5g}' for value in current)} A")
            # Deep in subthreshold (vd near 0.4 V) the stage levels can creep for microseconds after
            # the current has met its limit, so such a point is kept and the log says so.
            note(f"multiplier {index}: stage levels still moving after {MAX_PASSES} runs, current steady")
            break
        guess = extrapolate(levels)
        if np.any(guess < -0.5) or np.any(guess > vout + vd):
            guess = np.array(levels[-1])
        presets = dict(zip(STAGE_SHARE, guess))

    start = starts[-1]
    vp, vn = trace["v(rfp)"], trace["v(rfn)"]
    ip, i_n = -trace["i(vp)"], -trace["i(vn)"]
    y, amplitude = admittance(t, vp, vn, ip, i_n, start, WINDOW_CYCLES)
    power = window_mean(t, vp * ip, start, WINDOW_CYCLES) + window_mean(t, vn * i_n, start, WINDOW_CYCLES)
    record = {"vd": amplitude, "vout": window_mean(t, trace["v(vres)"], start, WINDOW_CYCLES),
              "iout": current[-1], "pin": power, "g_in": y.real, "b_in": y.imag}
    note(f"multiplier {index}: vd {vd:g} V (pins {amplitude:.4f}), vout {vout:g} V, iout {current[-1] * 1e6:.3f} uA, "
         f"pin {power * 1e6:.2f} uW, Y {y.real * 1e3:.4f} + j{y.imag * 1e3:.4f} mS, {attempt} runs, "
         f"last step {drift * 1e9:.1f} nA, {left * 1e9:.1f} nA and {moving * 1e3:.2f} mV to come")
    return record


def multiplier_records(spice):
    return [multiplier_point(spice, index, vd, vout) for index, (vd, vout) in enumerate(MULT_POINTS, 1)]


# ---- LIMITER AND POWER GOOD -------------------------------------------------------------------

def limiter_draw(trace):
    """Current that the limiter and the reference draw from VRES on the grid from LIMITER_FROM, A,
    from the ramp's trace. ngspice gives a source's current into its positive node, so the draw
    is -i(vsrc); the clamp at the top of the ramp must draw current."""
    ramp = trace["time"] >= 50e-6
    vres, current = trace["v(vres)"][ramp], -trace["i(vsrc)"][ramp]
    if vres.size < 2 or np.any(np.diff(vres) < 0) or vres[0] > LIMITER_FROM or vres[-1] < LIMITER_TO - 0.02:
        raise BenchError(f"limiter ramp does not rise steadily over {LIMITER_FROM} to {LIMITER_TO} V")
    grid = np.round(np.arange(LIMITER_FROM, vres[-1] + 1e-9, LIMITER_STEP), 6)
    drawn = np.interp(grid, vres, current)
    if not drawn[-1] > 0:
        raise BenchError(f"limiter draws {drawn[-1]:.3g} A at {grid[-1]:.2f} V: no clamp, or the current's sign is wrong")
    return grid, drawn


def limiter_curve(spice):
    (spice.folder / "limiter.txt").unlink(missing_ok=True)
    spice.run(spice.deck("limiter", "limiter.sp", data="limiter.txt"))
    grid, drawn = limiter_draw(read_table(spice.folder / "limiter.txt", ["v(vres)", "i(vsrc)"]))
    note(f"limiter: {drawn[np.searchsorted(grid, 1.5)] * 1e9:.1f} nA at 1.5 V, {drawn[-1] * 1e6:.1f} uA at {grid[-1]:.2f} V")
    return grid, drawn


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch switch on and the sample's seed."""
    for pattern, value in ((r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1"), (r"(?m)^\.option seed=\d+", f".option seed={seed}")):
        text, count = re.subn(pattern, value, text)
        if count != 1:
            raise BenchError(f"the header has {count} lines of the form {pattern}")
    return text


def pg_sample(spice, seed):
    """Rising and falling threshold of one mismatch sample, V."""
    header = spice.folder / f"header_seed{seed}.spice"
    header.write_text(mismatch_header(spice.header.read_text(), seed))
    data = f"pg{seed}.txt"
    (spice.folder / data).unlink(missing_ok=True)
    spice.run(spice.deck(f"pg{seed}", "pg.sp", header=header, data=data))
    trace = read_table(spice.folder / data, ["v(vres)", "v(pg)"])
    rising = crossing(trace["time"], trace["v(vres)"], trace["v(pg)"], 0.5, True)
    falling = crossing(trace["time"], trace["v(vres)"], trace["v(pg)"], 0.5, False, after=PG_TOP)
    note(f"power good, seed {seed}: rises at {rising:.4f} V, falls at {falling:.4f} V")
    return rising, falling


# ---- MACRO ----------------------------------------------------------------------------------------

def macro_deck(spice, name, load, preset, stop=None, extrapolated=False):
    """benches/sens.sp with the signoff header and netlist in place of its own cell files, at the
    load and the preset of VRES given (the stage nodes start at their shares of the preset), for
    stop seconds where given; an extrapolated run has PD tied to VRES."""
    lines, dropped, set_load, set_stop = [], [], 0, 0
    for line in SENS_DECK.read_text().split("\n"):
        match = re.match(r'(?i)\s*\.include\s+"?([^"\s]+)"?', line)
        if match and Path(match[1]).stem in OWN_CELLS:
            dropped.append(Path(match[1]).stem)
        elif match and Path(match[1]).name == "load.inc" and extrapolated:
            body = (ROOT / match[1]).read_text()
            if body.count(PD_LOW) != 1:
                raise BenchError(f"{match[1]} has no single line {PD_LOW!r}")
            copy = spice.folder / f"{name}_load.inc"
            copy.write_text(body.replace(PD_LOW, PD_HIGH))
            lines.append(f'.include "{copy}"')
        elif match:
            lines.append(f'.include "{ROOT / match[1]}"')
        elif re.match(r"(?i)\.param\b.*\brload=.*\bvpre=", line):
            line, count = re.subn(r"\brload=\S+", f"rload={load:g}", line)
            line, more = re.subn(r"\bvpre=\S+", f"vpre={preset:g}", line)
            set_load += count + more
            lines.append(line)
        elif stop and re.match(r"(?i)\.param\b.*\btstop=", line):
            line, count = re.subn(r"\btstop=\S+", f"tstop={stop:.6g}", line)
            set_stop += count
            lines.append(line)
        else:
            lines.append(line)
    if sorted(dropped) != sorted(OWN_CELLS):
        raise BenchError(f"{SENS_DECK.name} includes the cells {', '.join(dropped)}, not {', '.join(OWN_CELLS)}")
    if set_load != 2 or set_stop != bool(stop):
        raise BenchError(f"{SENS_DECK.name} has no single .param line with rload and vpre, or with tstop")
    lines[0] = f"* model bench: the macro at -10 dBm, {load / 1e3:g} kohm, as the sens bench runs it"
    lines[1:1] = [f'.include "{spice.header}"', f'.include "{spice.netlist}"']
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    lines[end:end] = [f".meas tran vres_tail{count} avg v(VRES) from={{tstop-{ago:.3g}-100/f}} to={{tstop-{ago:.3g}}}"
                      for count, ago in enumerate((2 * TAIL_SPACING, TAIL_SPACING, 0.0))]
    path = spice.folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def macro_vres(spice, name, load, preset, stop, extrapolated):
    """VRES of the macro at the end of its run, the level it converges to (or the end's where not
    extrapolated), its drift over the last 200 cycles and the error of the delivered power."""
    tails = [f"vres_tail{count}" for count in range(3)]
    deck = macro_deck(spice, name, load, preset, stop, extrapolated)
    found = measures(spice.run(deck), ["vres_v", "drift_pct", "pin_err_db", *tails])
    found["vres_settled_v"] = settled_level([found[tail] for tail in tails]) if extrapolated else found["vres_v"]
    level = f", converging to {found['vres_settled_v']:.4f} V" if extrapolated else ""
    note(f"{name}: VRES {found['vres_v']:.4f} V into {load / 1e3:g} kohm{level}, drift {found['drift_pct']:.3f}%, "
         f"power error {found['pin_err_db']:.4f} dB")
    if found["drift_pct"] > MACRO_DRIFT_PCT:
        raise BenchError(f"{name}: VRES not settled, drift {found['drift_pct']:.3f}% against {MACRO_DRIFT_PCT}%")
    return found


# ---- FIT ----------------------------------------------------------------------------------------

def fitted_model(records, vres, drawn, rising, falling):
    try:
        mult = fit.fit_multiplier(records)
        limiter = fit.fit_limiter(vres, drawn)
        thresholds = fit.fit_thresholds(rising, falling)
        lser, csh = harvester.read_match("split", MATCH)
        model = harvester.Harvester(mult, limiter, thresholds, lser, csh)
        point = model.operating_point(-10, 100e3)
        off_clamp = model.operating_point(-10, 39e3)
        margin = model.pg_margin_mv(-14, 1e6)
    except ValueError as error:
        raise BenchError(f"fit: {error}") from None
    figures = {
        "vres_model_v": point.vres,
        "vres_39k_model_v": off_clamp.vres,
        "clamped_model": int(point.clamped),
        "clamped_39k_model": int(off_clamp.clamped),
        "vd_model_v": point.vd,
        "rout_kohm": mult.rout(point.vp, point.iout) / 1e3,
        "ilim_model_ua": point.i_lim * 1e6,
        "pg_m14_margin_mv": margin,
        "vres_m14_model_v": margin / 1e3 + thresholds.highest_rising,
        "highest_rising_v": thresholds.highest_rising,
        "rising_mean_v": thresholds.rising_mean,
        "rising_sigma_mv": thresholds.rising_sigma * 1e3,
        "falling_mean_v": thresholds.falling_mean,
        "pg_samples": thresholds.samples,
        "voc_model_v": mult.open_circuit(point.vp),
        "drop_zero_model_v": mult.drop_zero(point.vp),
        "mult_records": mult.records,
        "mult_swings": len(mult.swings),
        "mult_residual_mv": mult.residual_vout * 1e3,
        "mult_residual_g_pct": mult.residual_g * 100,
    }
    return (mult, limiter, thresholds, lser, csh), figures


# ---- MAIN -----------------------------------------------------------------------------------------

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"run it through signoff: {error} is missing or wrong") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return folder, header, netlist, corner, temp


def main():
    folder, header, netlist, corner, temp = environment()
    spice = Spice(folder, header, netlist, temp)
    note(f"corner {corner}, working in {folder}")

    # The macro runs are the longest and go first; the block runs share the lanes after them.
    jobs = {name: (lambda name=name, run=run: macro_vres(spice, name, *run)) for name, run in MACRO_RUNS.items()}
    jobs["limiter"] = lambda: limiter_curve(spice)
    jobs.update({f"mult{index}": (lambda index=index, vd=vd, vout=vout: multiplier_point(spice, index, vd, vout))
                 for index, (vd, vout) in enumerate(MULT_POINTS, 1)})
    jobs.update({f"pg{seed}": (lambda seed=seed: pg_sample(spice, seed)) for seed in PG_SEEDS})
    done = in_lanes(spice, jobs)

    records = [done[f"mult{index}"] for index in range(1, len(MULT_POINTS) + 1)]
    vres, drawn = done["limiter"]
    rising, falling = (list(values) for values in zip(*(done[f"pg{seed}"] for seed in PG_SEEDS)))
    (folder / "records.json").write_text(json.dumps({"multiplier": records, "limiter": {"vres": vres.tolist(), "i": drawn.tolist()},
                                                     "rising": rising, "falling": falling}, indent=1))
    parts, figures = fitted_model(records, vres, drawn, rising, falling)
    note(f"model: VRES {figures['vres_model_v']:.4f} V at -10 dBm, 100 kohm, {figures['vres_39k_model_v']:.4f} V at "
         f"39 kohm; margin {figures['pg_m14_margin_mv']:.1f} mV at -14 dBm, 1 Mohm")

    macro, off_clamp = done["macro"], done["macro_39k"]
    figures["vres_transistor_v"] = macro["vres_v"]
    figures["macro_drift_pct"] = macro["drift_pct"]
    figures["macro_pin_err_db"] = macro["pin_err_db"]
    figures["err_pct"] = err_pct(figures["vres_model_v"], macro["vres_v"])
    figures["vres_39k_transistor_v"] = off_clamp["vres_settled_v"]
    figures["vres_39k_end_v"] = off_clamp["vres_v"]
    figures["macro_39k_drift_pct"] = off_clamp["drift_pct"]
    figures["macro_39k_pin_err_db"] = off_clamp["pin_err_db"]
    figures["err_39k_pct"] = err_pct(figures["vres_39k_model_v"], off_clamp["vres_settled_v"])

    harvester.save_params(folder / "params.json", *parts, corner=corner, vres_transistor_v=macro["vres_v"],
                          err_pct=figures["err_pct"], vres_39k_transistor_v=off_clamp["vres_settled_v"],
                          err_39k_pct=figures["err_39k_pct"])
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    for name in dict.fromkeys(("err_pct", "err_39k_pct", "pg_m14_margin_mv", *figures)):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        note(f"failed: {error}")
        sys.exit(1)
