#!/usr/bin/env python3
"""The long records of evlogq, run on its Verilog-A model, and doc/records.md from them.

    records.py [--params FILE]      the three records; without FILE the model line comes from
                                    the model bench's run at tt in build/records/bench
    records.py step NAME -- CMD     runs CMD, keeping its log, exit code and CPU time as
                                    build/records/NAME.log, .rc and .cpu
"""
import argparse
import glob
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fft import rising_crossings  # noqa: E402  (the osc bench's crossing rule)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "records")
DECKS = os.path.join(ROOT, "benches", "records")
DOC = os.path.join(ROOT, "doc", "records.md")
CONFIG = "signoff/evlogq.toml"
BENCH_PARAMS = os.path.join(BUILD, "bench", "spec", "model", "tt", "model_params.spice")
COMMAND = "make records"

TT = {"temp": 27.0, "vdd": 2.75, "vload": 1.3}
GRID_TEMPS = (-40.0, 27.0, 105.0)
GRID_VDDS = (2.5, 2.75, 3.0)

# spectrum: the record's step and its half, 64 points a cycle on the FFT's grid
SPECTRUM_STEP = 62.5e-12
SETTLE_STEP = 1e-9
MIN_CYCLES = 2000
POINTS_PER_CYCLE = 64
MAIN_LOBE = 8  # bins either side of a tone that the 7-term Blackman-Harris window spreads into
STEP_TOLERANCE_DB = 1.0
LOOP_BAND = (100e3, 600e3)  # offsets from f0 where the amplitude loop's sidebands sit
SETTLED_FOR_FFT = 1e-3  # envelope band around its final value before the FFT's window opens
SPECTRUM_ROWS = 4000

# settling: final values over the last FINAL_SPAN of each interval
FINAL_SPAN = 10e-6
BANDS = (0.10, 0.01)
HYSTERESIS = 0.5e-6  # A, pin current below the running mean that arms the next crossing
PIN_PEAK_PER_IAMP = 4.0  # 40 uA at the pins for 10 uA into iamp

# 7-term Blackman-Harris, sidelobes under -180 dB
BH7 = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
       0.01081174209837, 0.00077658482522, 0.00001388721735)


class RecordError(Exception):
    pass


# waveforms

def read_raw(path):
    """{name: array} from an ngspice binary raw file of real vectors."""
    if not os.path.exists(path):
        raise RecordError("no waveform file %s" % os.path.relpath(path, ROOT))
    with open(path, "rb") as fh:
        blob = fh.read()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise RecordError("%s is not a binary raw file" % os.path.relpath(path, ROOT))
    header = blob[:mark].decode("ascii", "replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
        names = re.search(r"Variables:\s*\n(.*)", header, re.S).group(1).strip().splitlines()
    except AttributeError:
        raise RecordError("%s has a garbled header" % os.path.relpath(path, ROOT))
    if "complex" in header.split("Flags:")[-1].splitlines()[0]:
        raise RecordError("%s holds complex data" % os.path.relpath(path, ROOT))
    names = [line.split()[1].lower() for line in names[:count]]
    data = np.frombuffer(blob, dtype="<f8", offset=mark + 8)
    if data.size < count * points:
        raise RecordError("%s ends after %d of %d points" % (os.path.relpath(path, ROOT),
                                                           data.size // count, points))
    data = data[:count * points].reshape(points, count)
    return {name: data[:, k] for k, name in enumerate(names)}


def trace(wave, name):
    if name in wave:
        return wave[name]
    raise RecordError("the waveform has no %s (it has %s)" % (name, ", ".join(sorted(wave))))


def uniform(t, x, dt):
    tu = np.arange(t[0], t[-1], dt)
    return tu, np.interp(tu, t, x)


def lagrange4(t, x, tu):
    """x at tu by 4-point Lagrange interpolation on the simulator's own points."""
    k = np.clip(np.searchsorted(t, tu) - 2, 0, len(t) - 4)
    out = np.zeros_like(tu)
    for j in range(4):
        w = np.ones_like(tu)
        for m in range(4):
            if m != j:
                w *= (tu - t[k + m]) / (t[k + j] - t[k + m])
        out += w * x[k + j]
    return out


def running_mean(x, n):
    c = np.concatenate(([0.0], np.cumsum(x)))
    m = (c[n:] - c[:-n]) / n
    pad = n // 2
    return np.concatenate((np.full(pad, m[0]), m, np.full(len(x) - len(m) - pad, m[-1])))


def period_of(t, x):
    """Mean period over the last 5 us, from rising crossings of the mean there."""
    keep = t > t[-1] - 5e-6
    y = x[keep] - x[keep].mean()
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(k) < 3:
        raise RecordError("no oscillation in the last 5 us")
    tk = t[keep][k]
    return (tk[-1] - tk[0]) / (len(tk) - 1)


def cycles(t, x, period, hysteresis=HYSTERESIS):
    """Index bounds of whole cycles: rising crossings of x's running mean over one period,
    each armed by x falling HYSTERESIS under that mean since the last one."""
    dt = t[1] - t[0]
    y = x - running_mean(x, max(int(round(period / dt)), 2))
    cand = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0] + 1
    kept = []
    last = 0
    for k in cand:
        if y[last:k].min() < -hysteresis:
            kept.append(k)
            last = k
    return np.array(kept, dtype=int)


def refined(y, k):
    """Peak value of y near index k by a parabola through three points."""
    k = int(np.clip(k, 1, len(y) - 2))
    a, b, c = y[k - 1], y[k], y[k + 1]
    den = a - 2 * b + c
    return b if den == 0 else b - (a - c) ** 2 / (8 * den)


def envelope(t, x, period):
    """(time of each cycle's middle, its half peak-to-peak), cycle by cycle."""
    bounds = cycles(t, x, period)
    if len(bounds) < 3:
        raise RecordError("fewer than two whole cycles")
    mids, crests = [], []
    for a, b in zip(bounds[:-1], bounds[1:]):
        # a step of the pins' DC is no cycle
        if abs((t[b] - t[a]) / period - 1) > 0.2:
            continue
        seg = x[a:b]
        hi = refined(x, a + int(np.argmax(seg)))
        lo = -refined(-x, a + int(np.argmin(seg)))
        mids.append(0.5 * (t[a] + t[b]))
        crests.append(0.5 * (hi - lo))
    return np.array(mids), np.array(crests)


# settling

def last_outside(tm, env, final, band):
    out = np.nonzero(np.abs(env / final - 1) > band)[0]
    return tm[out[-1]] if len(out) else None


def settled_after(tm, env, final, band, period):
    """End of the last cycle outside the band, or the start of the first cycle."""
    last = last_outside(tm, env, final, band)
    return tm[0] - period / 2 if last is None else last + period / 2


def event_figures(tm, env_i, env_q, t_event, t_end, start_level, period):
    """Settling of one event: envelope times from t_event to t_end."""
    # whole cycles that end before the next event
    inside = (tm > t_event) & (tm + 0.6 * period < t_end)
    tail = inside & (tm > t_end - FINAL_SPAN)
    if tail.sum() < 10:
        raise RecordError("fewer than 10 cycles in the last %.0f us before %.1f us"
                          % (FINAL_SPAN * 1e6, t_end * 1e6))
    final_i, final_q = env_i[tail].mean(), env_q[tail].mean()
    drift = np.ptp(env_i[tail]) / final_i
    figs = {"final_i": final_i, "final_q": final_q, "tail_ptp": drift}
    for band in BANDS:
        key = "t%g" % (band * 100)
        if drift > band:
            figs[key] = None
            continue
        figs[key] = settled_after(tm[inside], env_i[inside], final_i, band, period) - t_event
    change = final_i - start_level
    after = inside & (tm > t_event + period)
    ext = env_i[after].max() if change > 0 else env_i[after].min()
    figs["overshoot"] = max(0.0, (ext - final_i) / change)
    figs["extreme"] = ext
    return figs


def record_settle(params):
    folder = run_deck("settle", params, TT, SETTLE_STEP)
    wave = read_raw(os.path.join(folder, "settle.raw"))
    t = trace(wave, "time")
    pin_i, pin_q = -trace(wave, "i(vli)"), -trace(wave, "i(vlq)")
    vk, en = trace(wave, "v(ndut#vkf)"), trace(wave, "v(en)")
    iamp = trace(wave, "i(@iamp[current])")
    dt = float(np.median(np.diff(t)))
    tu, xi = uniform(t, pin_i, dt)
    xq = np.interp(tu, t, pin_q)
    vku = np.interp(tu, t, vk)
    period = period_of(tu, xi)
    tm_i, env_i = envelope(tu, xi, period)
    tm_q, env_q = envelope(tu, xq, period)
    env_q_on_i = np.interp(tm_i, tm_q, env_q)
    n = max(int(round(period / dt)), 2)
    vk_mean = np.interp(tm_i, tu, running_mean(vku, n))
    with open(os.path.join(BUILD, "settle.txt"), "w") as fh:
        fh.write("time_us crest_i_ua crest_q_ua vk_v\n")
        for row in zip(tm_i * 1e6, env_i * 1e6, env_q_on_i * 1e6, vk_mean):
            fh.write("%.5f %.5f %.5f %.6f\n" % row)

    if en.max() < 0.5 * TT["vdd"]:
        raise RecordError("en never rises")
    t_en = t[np.argmax(en > 0.5 * TT["vdd"])]
    # iamp's edges: where it leaves its level of 1 us before by more than 0.5%
    lag = np.searchsorted(t, t - 1e-6)
    moved = (np.abs(iamp - iamp[lag]) > 0.005 * np.abs(iamp[lag])) & (t > t_en)
    starts = np.nonzero(moved[1:] & ~moved[:-1])[0] + 1
    starts = [k for n, k in enumerate(starts) if n == 0 or t[k] - t[starts[n - 1]] > 2e-6]
    if len(starts) != 2:
        raise RecordError("expected two steps of iamp after en, found %d" % len(starts))
    events = [("en rises", t_en, 0.0, iamp[np.argmax(t > t_en)])]
    for k in starts:
        before, after = iamp[lag[k]], iamp[min(np.searchsorted(t, t[k] + 1e-6), len(t) - 1)]
        t_edge = t[k] - (t[k] - t[k - 1]) * 0.5
        events.append(("iamp %.3g to %.3g uA" % (1e6 * before, 1e6 * after), t_edge, None, after))
    rows = []
    for k, (label, t_event, start, level) in enumerate(events):
        t_end = events[k + 1][1] if k + 1 < len(events) else t[-1]
        if start is None:
            before = (tm_i > t_event - 2e-6) & (tm_i < t_event)
            start = env_i[before].mean()
        figs = event_figures(tm_i, env_i, env_q_on_i, t_event, t_end, start, period)
        figs.update(label=label, t_event=t_event, t_end=t_end, iamp=level, start=start)
        rows.append(figs)
    return {"rows": rows, "period": period, "step": dt, "folder": folder,
            "f0": 1 / period, "vk_end": vk_mean[-1]}


def settle_markdown(result):
    lines = ["One run of 210 us: en rises at 1 us, and iamp, sourced into its pin through 100 "
             "Mohm and 1 pF, steps from 10 to 11 uA at 70 us and to 9 uA at 140 us on 10 ns "
             "edges, with both pins held at %.1f V. The envelope of pin I is half its "
             "peak-to-peak over each whole cycle (between rising crossings of its running mean), "
             "and its final value after each event is its mean over the last %.0f us before the "
             "next. The settling times are the end of the last cycle outside each band around "
             "that value, counted from the event. Overshoot is the envelope's largest excursion "
             "past the final value, from one period after the event on, as a fraction of the "
             "change." % (TT["vload"], FINAL_SPAN * 1e6), "",
             "| event | at (us) | iamp (uA) | within 10% after (us) | within 1% after (us) | "
             "overshoot | final peak I (uA) | final peak Q (uA) | peak I per uA of iamp | "
             "envelope p-p over the last 10 us |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in result["rows"]:
        def settled(key):
            return "not settled" if r[key] is None else "%.3f" % (r[key] * 1e6)
        lines.append("| %s | %.2f | %.3g | %s | %s | %.2f%% | %.3f | %.3f | %.4f | %.4f%% |" % (
            r["label"], r["t_event"] * 1e6, r["iamp"] * 1e6, settled("t10"), settled("t1"),
            100 * r["overshoot"], r["final_i"] * 1e6, r["final_q"] * 1e6,
            r["final_i"] / r["iamp"], 100 * r["tail_ptp"]))
    lines += ["", "iamp also sets the class-A level, so a 10 ns edge knocks the oscillation off "
              "centre and the overshoot here is larger than the loop's own. The specification's "
              "row loop_overshoot uses a 0.5 us raised-cosine edge for that reason, and this "
              "record is not that row.",
              "", "The pins' peak should be %.0f uA per uA of iamp (40 uA at 10 uA). The run steps "
              "at %.3g ns, and the oscillation runs at %.4f MHz at its end. The envelope, crest "
              "of Q and vk, one row a cycle, are in build/records/settle.txt."
              % (PIN_PEAK_PER_IAMP, result["step"] * 1e9, result["f0"] / 1e6)]
    return lines


# spectrum

def blackman_harris7(n):
    phase = 2 * np.pi * np.arange(n) / n
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(BH7))


def spectrum_of(step, params):
    folder = run_deck("spectrum", params, TT, step, tag="spectrum_%gps" % (step * 1e12))
    wave = read_raw(os.path.join(folder, "spectrum.raw"))
    t = trace(wave, "time")
    pins = {"i": -trace(wave, "i(vli)"), "q": -trace(wave, "i(vlq)")}
    dt = float(np.median(np.diff(t)))
    tu, xi = uniform(t, pins["i"], dt)
    period = period_of(tu, xi)
    tm, env = envelope(tu, xi, period)
    final = env[tm > tm[-1] - FINAL_SPAN].mean()
    t_settled = last_outside(tm, env, final, SETTLED_FOR_FFT)
    t_settled = tm[0] if t_settled is None else t_settled
    keep = t > t_settled
    y = pins["i"][keep] - pins["i"][keep].mean()
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    tk = t[keep]
    zc = tk[k] - y[k] * (tk[k + 1] - tk[k]) / (y[k + 1] - y[k])
    n_cyc = len(zc) - 1
    if n_cyc < MIN_CYCLES:
        raise RecordError("only %d whole cycles after the envelope settled at %.1f us"
                          % (n_cyc, t_settled * 1e6))
    f0 = n_cyc / (zc[-1] - zc[0])
    n = n_cyc * POINTS_PER_CYCLE
    grid = zc[0] + (zc[-1] - zc[0]) * np.arange(n) / n
    window = blackman_harris7(n)
    out = {"f0": f0, "cycles": n_cyc, "t0": zc[0], "t1": zc[-1], "step": dt, "folder": folder,
           "bin": f0 / n_cyc}
    for name, x in pins.items():
        xu = lagrange4(t, x, grid)
        spec = np.abs(np.fft.rfft((xu - xu.mean()) * window))
        db = 20 * np.log10(np.maximum(spec / spec[n_cyc], 1e-30))
        out[name] = db
        out["thd_" + name] = 100 * np.sqrt(np.sum((spec[2 * n_cyc:11 * n_cyc:n_cyc]
                                                   / spec[n_cyc]) ** 2))
        out["peak_" + name] = 0.5 * np.ptp(xu)
    return out


def spectrum_figures(s):
    n_cyc = s["cycles"]
    bins = np.arange(len(s["i"]))
    offset = (bins - n_cyc) * s["bin"]
    tone = np.zeros(len(bins), bool)
    for h in range(0, 11):
        tone[max(h * n_cyc - MAIN_LOBE, 0):h * n_cyc + MAIN_LOBE + 1] = True
    loop = ~tone & (np.abs(offset) >= LOOP_BAND[0]) & (np.abs(offset) <= LOOP_BAND[1])
    refresh = ~tone & (np.abs((bins - 4 * n_cyc) * s["bin"]) <= LOOP_BAND[1])
    quiet = ~tone & (bins > n_cyc // 10) & (bins < int(5.5 * n_cyc))
    figs = {}
    for name in ("i", "q"):
        db = s[name]
        for h in range(2, 6):
            figs["hd%d_%s" % (h, name)] = db[h * n_cyc]
        j = int(np.argmax(np.where(loop, db, -np.inf)))
        figs["loop_%s" % name] = db[j]
        figs["loop_at_%s" % name] = offset[j]
        j = int(np.argmax(np.where(refresh, db, -np.inf)))
        figs["refresh_%s" % name] = db[j]
        figs["refresh_at_%s" % name] = (j - 4 * n_cyc) * s["bin"]
        figs["floor_%s" % name] = float(np.median(db[quiet]))
        figs["thd_%s" % name] = 20 * np.log10(s["thd_" + name] / 100)
    return figs


def record_spectrum(params):
    fine = spectrum_of(SPECTRUM_STEP / 2, params)
    coarse = spectrum_of(SPECTRUM_STEP, params)
    ff, fc = spectrum_figures(fine), spectrum_figures(coarse)
    resolved = {key: abs(ff[key] - fc[key]) <= STEP_TOLERANCE_DB for key in ff
                if not key.startswith(("loop_at", "refresh_at", "floor"))}
    with open(os.path.join(BUILD, "spectrum.txt"), "w") as fh:
        fh.write("freq_mhz dbc_i dbc_q\n")
        last = 11 * fine["cycles"]
        group = max(1, last // SPECTRUM_ROWS)
        for a in range(1, last, group):
            j = a + int(np.argmax(fine["i"][a:a + group]))
            fh.write("%.6f %.2f %.2f\n" % (j * fine["bin"] / 1e6, fine["i"][j],
                                         fine["q"][a:a + group].max()))
    return {"fine": fine, "coarse": coarse, "ff": ff, "fc": fc, "resolved": resolved,
            "step_ok": resolved["thd_i"] and resolved["thd_q"] and resolved["hd2_i"]
            and resolved["hd2_q"]}


def spectrum_markdown(result):
    f, c, ff, fc, ok = result["fine"], result["coarse"], result["ff"], result["fc"], result["resolved"]

    def cell(key):
        text = "%.1f (%.1f)" % (ff[key], fc[key])
        return text if ok[key] else text + ", not resolved"

    lines = ["%d whole cycles of pin I and Q at %.4f MHz, %.1f to %.1f us, once the envelope of "
             "I has stayed within %.1f%% of its final value; 4-point interpolation onto %d points "
             "a cycle, a 7-term Blackman-Harris window, levels against the fundamental. Each "
             "figure is given at a step of %.4g ns, with the step of %.4g ns in brackets. A "
             "figure that moves by more than %.0f dB between the two steps is the integration's, "
             "not the model's, and is marked not resolved."
             % (f["cycles"], f["f0"] / 1e6, f["t0"] * 1e6, f["t1"] * 1e6, 100 * SETTLED_FOR_FFT,
                POINTS_PER_CYCLE, f["step"] * 1e9, c["step"] * 1e9, STEP_TOLERANCE_DB), "",
             "| figure | I (dBc) | Q (dBc) |", "|---|---|---|"]
    for h in range(2, 6):
        lines.append("| HD%d | %s | %s |" % (h, cell("hd%d_i" % h), cell("hd%d_q" % h)))
    lines.append("| THD, HD2 to HD10 | %s, %.4f%% | %s, %.4f%% |" % (
        cell("thd_i"), f["thd_i"], cell("thd_q"), f["thd_q"]))
    lines.append("| largest spur %.0f to %.0f kHz from f0 | %s at %+.1f kHz | %s at %+.1f kHz |" % (
        LOOP_BAND[0] / 1e3, LOOP_BAND[1] / 1e3, cell("loop_i"), ff["loop_at_i"] / 1e3,
        cell("loop_q"), ff["loop_at_q"] / 1e3))
    lines.append("| largest spur within %.0f kHz of 4·f0, HD4 left out | %s at %+.1f kHz | "
                 "%s at %+.1f kHz |" % (LOOP_BAND[1] / 1e3, cell("refresh_i"),
                                        ff["refresh_at_i"] / 1e3, cell("refresh_q"),
                                        ff["refresh_at_q"] / 1e3))
    lines.append("| floor, median of the bins from 0.1·f0 to 5.5·f0 off the tones | %.1f (%.1f) | "
                 "%.1f (%.1f) |" % (ff["floor_i"], fc["floor_i"], ff["floor_q"], fc["floor_q"]))
    lines += ["", "The model has no noise sources and its detector reads the crests continuously "
              "(it has no four-phase refresh), so its spectrum holds only its own distortion and "
              "the integration's error; the floor is the integration's, not a noise floor. A "
              "bin is %.2f kHz wide. The spectrum at %.4g ns is in build/records/spectrum.txt "
              "(the largest bin of each group of bins)."
              % (f["bin"] / 1e3, f["step"] * 1e9)]
    if not result["step_ok"]:
        lines.append("")
        lines.append("THD or HD2 moved by more than %.0f dB with the step: the step is not fit "
                     "for this record." % STEP_TOLERANCE_DB)
    return lines


# frequency against temperature and supply

def grid_point_folders(out):
    return sorted(glob.glob(os.path.join(out, "spec", "model", "*")))


def frequency_of(params, conditions, tag):
    folder = run_deck("freq", params, conditions, 1e-9, tag=tag)
    wave = read_raw(os.path.join(folder, "freq.raw"))
    t = trace(wave, "time")
    x = -trace(wave, "i(vli)")
    keep = t > t[-1] - 10e-6
    zc = rising_crossings(t[keep], x[keep])
    if len(zc) < 33:
        raise RecordError("the model does not oscillate at %s" % tag)
    return (len(zc) - 1) / (zc[-1] - zc[0])


def record_grid():
    out = os.path.join(BUILD, "grid")
    command = ["signoff", "sim", CONFIG, "model", "--corner", "tt", "--samples", "0",
               "--at", "temp=" + ",".join("%g" % v for v in GRID_TEMPS),
               "--at", "vdd=" + ",".join("%g" % v for v in GRID_VDDS), "-j", "2", "--out",
               os.path.relpath(out, ROOT)]
    if shutil.which("signoff") is None:
        raise RecordError("signoff is not on PATH")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(BUILD, "grid.log"), "w") as fh:
        fh.write(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    rows = []
    for temp in GRID_TEMPS:
        for vdd in GRID_VDDS:
            label = r"model tt temp=%s vdd=%s:" % (re.escape(repr(temp)), re.escape(repr(vdd)))
            line = re.search(label + r"(.*)", text)
            row = {"temp": temp, "vdd": vdd}
            if line:
                for key in ("f_tr_mhz", "f_model_mhz"):
                    hit = re.search(r"(?:model\.)?%s=([-+0-9.eE]+)" % key, line.group(1))
                    row[key] = float(hit.group(1)) if hit else None
                if not row.get("f_tr_mhz"):
                    row["why_bench"] = line.group(1).strip().split("; see ")[0]
            rows.append(row)
    if done.returncode != 0 and not any(r.get("f_tr_mhz") for r in rows):
        reason = (done.stderr.strip() or done.stdout.strip()).splitlines()
        raise RecordError("the model bench did not run (`%s` exited %d: %s)"
                          % (" ".join(command), done.returncode, reason[-1] if reason else "no output"))
    for row in rows:
        found = [f for f in grid_point_folders(out)
                 if re.search(r"temp_%s_vdd_%s$" % (re.escape(repr(row["temp"])),
                                                    re.escape(repr(row["vdd"]))), f)]
        params = os.path.join(found[0], "model_params.spice") if found else None
        row["params"] = params
        try:
            if params is None or not os.path.exists(params):
                raise RecordError("no model_params.spice")
            row["f_record_mhz"] = frequency_of(params, {"temp": row["temp"], "vdd": row["vdd"],
                                                        "vload": TT["vload"]},
                                               "grid_t%g_v%g" % (row["temp"], row["vdd"])) / 1e6
        except RecordError as err:
            row["f_record_mhz"] = None
            row["why"] = str(err)
    return {"rows": rows, "command": " ".join(command), "rc": done.returncode}


def grid_markdown(result):
    lines = ["The model bench at each point (`%s`) simulates the blocks there, writes the model's "
             "parameters and prints the transistors' frequency (f_tr) and the model's (f_model). "
             "The record also runs the model with that point's parameters for 25 us and reads "
             "its frequency over the last 10 us (f_record)." % result["command"], "",
             "| temp (C) | vdd (V) | f_tr (MHz) | f_model (MHz) | f_model - f_tr | f_record (MHz) |",
             "|---|---|---|---|---|---|"]
    for r in result["rows"]:
        ft, fm, fr = r.get("f_tr_mhz"), r.get("f_model_mhz"), r.get("f_record_mhz")
        diff = "%+.3f%%" % (100 * (fm / ft - 1)) if ft and fm else "not measured"
        lines.append("| %g | %g | %s | %s | %s | %s |" % (
            r["temp"], r["vdd"], "%.4f" % ft if ft else "not measured",
            "%.4f" % fm if fm else "not measured", diff,
            "%.4f" % fr if fr else "not measured (%s)" % r.get("why", "")))
    return lines


# runs

def write_conditions(folder, conditions, step):
    with open(os.path.join(folder, "conditions.spice"), "w") as fh:
        fh.write(".temp %g\n.param vdd=%g vload=%g\n.csparam tstep=%g\n"
                 % (conditions["temp"], conditions["vdd"], conditions["vload"], step))


def run_deck(deck, params, conditions, step, tag=None):
    """Run benches/records/DECK.sp in its own folder under build/records."""
    folder = os.path.join(BUILD, "run_" + (tag or deck))
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    osdi = os.path.join(BUILD, "evlogq.osdi")
    if not os.path.exists(osdi):
        raise RecordError("no compiled model build/records/evlogq.osdi")
    os.symlink(osdi, os.path.join(folder, "evlogq.osdi"))
    shutil.copy(params, os.path.join(folder, "params.spice"))
    write_conditions(folder, conditions, step)
    if shutil.which("ngspice") is None:
        raise RecordError("ngspice is not on PATH")
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", os.path.join(DECKS, deck + ".sp")], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "ngspice.log")) as log:
        text = log.read()
    if done.returncode != 0 or re.search(r"(?im)^\s*error|timestep too small|doAnalyses: ", text):
        tail = [line for line in text.splitlines() if line.strip()][-3:]
        raise RecordError("ngspice failed on %s (exit %d): %s"
                          % (deck, done.returncode, " / ".join(tail)))
    return folder


def check_params(path):
    if path is None or not os.path.exists(path):
        raise RecordError("no parameter file %s" % path)
    with open(path) as fh:
        text = fh.read()
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    joined = " ".join(lines)
    hit = re.match(r"(?i)\s*\.model\s+evlogq_m\s+evlogq\b\s*\(?(.*?)\)?\s*$", joined)
    if not hit:
        raise RecordError("%s holds no line `.model evlogq_m evlogq (...)`" % path)
    return dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+\w*)", hit.group(1)))


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def cpu_minutes():
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (use.ru_utime + use.ru_stime) / 60


def timed(name, function, *args):
    start = cpu_minutes()
    try:
        result, error = function(*args), None
    except RecordError as err:
        result, error = None, str(err)
    return {"name": name, "result": result, "error": error, "cpu": cpu_minutes() - start}


def step(argv):
    name, command = argv[0], argv[argv.index("--") + 1:]
    os.makedirs(BUILD, exist_ok=True)
    start = cpu_minutes()
    with open(os.path.join(BUILD, name + ".log"), "w") as log:
        try:
            code = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
        except FileNotFoundError as err:
            log.write("%s\n" % err)
            code = 127
    for suffix, value in ((".rc", "%d" % code), (".cpu", "%.4f" % (cpu_minutes() - start)),
                          (".cmd", " ".join(command))):
        with open(os.path.join(BUILD, name + suffix), "w") as fh:
            fh.write(value + "\n")
    return 0


def bench_status():
    """(exit code, CPU-minutes, command, last line of its log) of make's model bench run."""
    def read(suffix):
        path = os.path.join(BUILD, "bench" + suffix)
        return open(path).read().strip() if os.path.exists(path) else None
    log = read(".log") or ""
    last = [line for line in log.splitlines() if line.strip()]
    return (None if read(".rc") is None else int(read(".rc")), read(".cpu"), read(".cmd"),
            last[-1] if last else "no output")


def main(argv):
    if argv and argv[0] == "step":
        return step(argv[1:])
    parser = argparse.ArgumentParser(prog="records.py")
    parser.add_argument("--params", help="a model line `.model evlogq_m evlogq (...)` for tt")
    args = parser.parse_args(argv)
    os.makedirs(BUILD, exist_ok=True)
    # this page is the records' own output, so it does not make the tree dirty
    commit = git("rev-parse", "--short", "HEAD")
    dirty = any(not line.endswith("doc/records.md") for line in git("status", "--porcelain").splitlines())
    rc, bench_cpu, bench_cmd, bench_last = bench_status()
    failures = []
    params = os.path.abspath(args.params) if args.params else BENCH_PARAMS
    try:
        values = check_params(params)
    except RecordError as err:
        values, params_error = None, str(err)
    else:
        params_error = None

    if rc is None:
        bench_line = "The model bench was not run before the records."
        failures.append(("model bench", "not run"))
    elif rc != 0:
        bench_line = ("The model bench at tt (`%s`, run folder build/records/bench) failed "
                      "(exit %d): %s" % (bench_cmd, rc, bench_last))
        failures.append(("model bench at tt", "exit %d: %s" % (rc, bench_last)))
    else:
        bench_line = ("The model bench at tt ran (`%s`, run folder build/records/bench, %s "
                      "CPU-minutes)." % (bench_cmd, bench_cpu))
    if args.params:
        source = ("a model line given to the records, %s, %s"
                  % (os.path.relpath(params, ROOT),
                     "with the model's own defaults (no parameter set on it), not parameters from "
                     "block simulations" if values == {} else
                     "setting %s" % ", ".join(sorted(values)) if values else "unreadable"))
    else:
        source = "the model bench's parameters at tt, %s" % os.path.relpath(params, ROOT)

    records = []
    for name, function in (("Amplitude settling", record_settle),
                           ("Spectrum", record_spectrum)):
        if params_error:
            records.append({"name": name, "result": None, "cpu": 0.0,
                            "error": "no parameters: " + params_error})
        else:
            records.append(timed(name, function, params))
    records.append(timed("Frequency against temperature and supply", record_grid))
    for record in records:
        if record["error"]:
            failures.append((record["name"], record["error"]))
    grid = records[2]["result"]
    for row in (grid or {}).get("rows", []):
        if not (row.get("f_tr_mhz") and row.get("f_model_mhz")):
            failures.append(("Frequency at %g C, %g V" % (row["temp"], row["vdd"]),
                             row.get("why_bench") or "the model bench printed no frequency"))
    spectrum = records[1]["result"]
    if spectrum and not spectrum["step_ok"]:
        failures.append(("Spectrum", "THD or HD2 moves by more than %.0f dB when the step is "
                         "halved" % STEP_TOLERANCE_DB))

    lines = ["<!-- generated by `%s` (benches/records.py); edit that, not this file -->" % COMMAND,
             "", "# Long records on the Verilog-A model", "",
             "Every figure on this page is from the Verilog-A model of evlogq (compiled by "
             "OpenVAF and run in ngspice), not from transistors. The records are too long for CI "
             "and are run with `%s`, which compiles the model, runs the model bench at tt for "
             "its parameters, runs the three records and writes this page." % COMMAND, "",
             "| run | value |", "|---|---|",
             "| commit | %s, %s |" % (commit or "unknown", "with uncommitted changes" if dirty
                                     else "clean tree"),
             "| parameters | %s |" % source,
             "| conditions | tt, %.2f V, %g C, pins held at %.1f V, iamp 10 uA |"
             % (TT["vdd"], TT["temp"], TT["vload"]),
             "| CPU-minutes | %s |" % ", ".join(
                 ["model bench %s" % (bench_cpu or "not run")]
                 + ["%s %.2f" % (label, r["cpu"]) for label, r in zip(("settling", "spectrum", "grid"),
                                                                       records)]),
             "", bench_line]
    if args.params and values == {}:
        lines += ["", "The parameters are the model's defaults, so these figures show the model "
                  "itself, not the blocks as simulated at tt."]
    for record in records:
        lines += ["", "## " + record["name"], ""]
        if record["error"]:
            lines.append("Failed: %s." % record["error"].rstrip("."))
            continue
        render = {"Amplitude settling": settle_markdown, "Spectrum": spectrum_markdown}.get(
            record["name"], grid_markdown)
        lines += render(record["result"])
    lines += ["", "## Failed", ""]
    lines += ["| record | reason |", "|---|---|"] + ["| %s | %s |" % (name, why.replace("|", "/"))
                                                      for name, why in failures] \
        if failures else ["None of the records failed."]
    with open(DOC, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    for name, why in failures:
        print("records.py: %s failed: %s" % (name, why), file=sys.stderr)
    print("records.py: wrote %s" % os.path.relpath(DOC, ROOT))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
