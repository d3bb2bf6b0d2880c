#!/usr/bin/env python3
# ==============================================================================
# ring.py  oscillator bench, bands, gain and injection
# ==============================================================================

import concurrent.futures
import math
import sys

import numpy as np

from nonivo import measure, ngspice
from nonivo.ngspice import SimulationError

BANDS = range(32)
WINDOW_LOW = 0.80          # V, where tune still holds biasn 0.2 V up
WINDOW_HEADROOM = 0.55     # V, window top below vdd
TARGET_MHZ = 750.0
REFERENCE_MHZ = 100.0
GAIN_STEP = 0.02           # V
OFFSETS_PCT = (0.25, 0.5, 1, 2, 4)
WORKERS = 3               # one ngspice process and folder each
FAST_BANDS = 8


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def circuit(corner, injection):
    vdd = corner.vdd
    lines = ngspice.header_lines(corner) + [
        f"vdd      vdd    0  {vdd:g}",
        "vctrl    vctrl  0  0.9",
        f"ven      en_s   0  pulse(0 {vdd:g} 1n 60p 60p 1 2)",
        "ren      en_s   en 100",
        "vbiasen  bias_en 0 {vdd}",
    ]
    for bit in range(5):
        lines.append(f"vband{bit}   band{bit}  0  0")
    if injection:
        lines += [f"vinj     inj_s  0  pulse(0 {vdd:g} 5n 60p 60p 240p 10n)",
                  "rinj     inj_s  inj 200"]
    else:
        lines.append("vinj     inj    0  0")
    lines += [
        "xbias    bias_en ib_tune ib0 ib1 ib2 ib3 ib_spare ib_ring vdd 0 bias",
        "xtune    vctrl biasn ib_tune vdd 0 tune",
        "xring    vctrl biasn band0 band1 band2 band3 band4 inj en ib_ring",
        "+        p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring",
        "xd2s0    p0 n0 out0 ib0 vdd 0 d2s",
        "xd2s1    p1 n1 out1 ib1 vdd 0 d2s",
        "xd2s2    p2 n2 out2 ib2 vdd 0 d2s",
        "xd2s3    p3 n3 out3 ib3 vdd 0 d2s",
        "cout1    out1   0  20f",
        "cout3    out3   0  20f",
        "rspare   ib_spare 0 50k",
    ]
    return lines


def band_sources(band, vdd):
    return [f"alter vband{bit} dc={vdd if (band >> bit) & 1 else 0:g}" for bit in range(5)]


def transient_runs(corner, runs, stop_ns, injection, name):
    """runs: list of (label, band, vctrl); each writes label.txt in its worker's folder."""
    step = 1e3 / (50 * 1200)   # ns, 50 steps a cycle of the fastest band
    chunks = [runs[i::WORKERS] for i in range(WORKERS)]
    jobs = []
    for index, chunk in enumerate(chunk for chunk in chunks if chunk):
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for label, band, vctrl in chunk:
            control += ["reset"] + band_sources(band, corner.vdd) + [
                f"alter vctrl dc={vctrl:.4f}",
                f"tran {step:.4f}n {stop_ns}n 0 {step:.4f}n",
                f"wrdata {label}.txt v(p0) v(n0) v(biasn) i(vdd)",
            ]
        control += ["quit", ".endc", ".end"]
        deck = "\n".join([f"* {name} worker {index}"] + circuit(corner, injection) + control) + "\n"
        jobs.append((deck, corner.folder / f"{name}{index}", name, chunk))
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        list(pool.map(lambda job: ngspice.run(job[0], job[1], job[2]), jobs))
    return {label: measure.read_wrdata(folder / f"{label}.txt")
            for _, folder, _, chunk in jobs for label, _, _ in chunk}


def ring_frequency(wave, t0, t1):
    t = wave["time"]
    t1 = min(t1, t[-1])   # the last point can fall a rounding short of the stop time
    return measure.frequency(t, wave["v(p0)"] - wave["v(n0)"], 0.0, t0, t1) / 1e6


# ------------------------------------------------------------------------------
# Bands at the window ends
# ------------------------------------------------------------------------------

def band_table(corner, window):
    table, waves = {}, {}
    # slow bands need a longer run to show enough cycles at ss_hot
    for name, bands, stop in (("bands", BANDS[:FAST_BANDS], 40), ("slowbands", BANDS[FAST_BANDS:], 120)):
        runs = [(f"band{band}_{end}", band, vctrl)
                for band in bands for end, vctrl in zip(("low", "high"), window)]
        waves.update(transient_runs(corner, runs, stop, False, name))
        for label, band, _ in runs:
            end = label.split("_")[1]
            table[(band, end)] = ring_frequency(waves[label], stop * 0.35e-9, stop * 1e-9)
    biasn = {end: float(np.mean(waves[f"band0_{end}"]["v(biasn)"][-200:]))
             for end in ("low", "high")}
    return table, biasn


def overlap(table):
    """Smallest overlap of adjacent bands, percent of the faster band's bottom."""
    worst = math.inf
    for band in BANDS[:-1]:
        fast_bottom = table[(band, "high")]
        slow_top = table[(band + 1, "low")]
        worst = min(worst, 100.0 * (slow_top - fast_bottom) / fast_bottom)
    return worst


def lock_band(table):
    """Band whose window brackets the target most centrally (geometric mean)."""
    best, best_score = None, math.inf
    for band in sorted({band for band, _ in table}):
        top, bottom = table[(band, "low")], table[(band, "high")]
        if bottom < TARGET_MHZ < top:
            score = abs(math.log(TARGET_MHZ / math.sqrt(top * bottom)))
            if score < best_score:
                best, best_score = band, score
    if best is None:
        raise SimulationError(f"no band brackets {TARGET_MHZ:g} MHz")
    return best


# ------------------------------------------------------------------------------
# Gain and injection
# ------------------------------------------------------------------------------

def gain_points(corner, band, window):
    low, high = window
    middle = 0.5 * (low + high)
    points = {"low": (low, low + GAIN_STEP), "mid": (middle - GAIN_STEP / 2, middle + GAIN_STEP / 2),
              "high": (high - GAIN_STEP, high)}
    runs = [(f"gain_{key}_{i}", band, v) for key, pair in points.items() for i, v in enumerate(pair)]
    waves = transient_runs(corner, runs, 60, False, "gain")
    gains, curve = {}, []
    for key, (v0, v1) in points.items():
        f0 = ring_frequency(waves[f"gain_{key}_0"], 30e-9, 60e-9)
        f1 = ring_frequency(waves[f"gain_{key}_1"], 30e-9, 60e-9)
        gains[key] = (f1 - f0) / (v1 - v0)
        curve += [(v0, f0), (v1, f1)]
    mid = waves["gain_mid_0"]
    t, p0, n0 = mid["time"], mid["v(p0)"], mid["v(n0)"]
    times = measure.crossings(t, p0 - n0, 0.0, "rise")
    times = times[times > 30e-9]
    crossing = float(np.mean(np.interp(times, t, p0)))
    return gains, sorted(curve), crossing


def switch_figures(corner, band, vctrl, crossing):
    """On-resistance and overdrive of the injection switch at the crossing."""
    vdd = corner.vdd
    device = "@m.xring.xinj.msky130_fd_pr__nfet_03v3_nvt"
    lines = circuit(corner, False)
    lines = [line for line in lines if not line.startswith("vinj")]
    lines += ["vinj     inj    0  0",
              f"vp0      p0     0  {crossing + 0.005:.4f}",
              f"vn0      n0     0  {crossing - 0.005:.4f}"]
    control = [".control", "set num_threads=1"] + band_sources(band, vdd) + [
        f"alter vctrl dc={vctrl:.4f}",
        "op", "let ioff = i(vp0)", 'echo "ioff = $&ioff"',
        f"alter vinj dc={vdd:g}",
        "op", "let ion = i(vp0)", 'echo "ion = $&ion"',
        f"let vgs = {device}[vgs]", f"let vth = {device}[vth]",
        'echo "vgs = $&vgs"', 'echo "vth = $&vth"',
        "quit", ".endc", ".end"]
    log = ngspice.run("\n".join(["* switch"] + lines + control) + "\n", corner.folder, "switch")
    found = ngspice.figures(log, ["ioff", "ion", "vgs", "vth"])
    if found["ion"] == found["ioff"]:
        raise SimulationError("the injection switch carries no current when on")
    return {"ron": 0.01 / abs(found["ion"] - found["ioff"]), "overdrive": found["vgs"] - found["vth"]}


def held_phase(wave, stop):
    """True when the ring keeps one phase to the injected edges over the last 160 ns."""
    t, diff = wave["time"], wave["v(p0)"] - wave["v(n0)"]
    rising = measure.crossings(t, diff, 0.0, "rise")
    period = 2.0 / (REFERENCE_MHZ * 1e6)   # 7.5 ring cycles a reference period, so every other edge
    edges = np.arange(5e-9, stop - period, period)[-8:]
    phases = []
    for edge in edges:
        after = rising[rising > edge]
        if after.size == 0:
            raise measure.MeasureError("no ring edge after an injected edge")
        phases.append(after[0] - edge)
    frequency = measure.frequency(t, diff, 0.0, edges[0], edges[-1]) / 1e6
    return max(phases) - min(phases) < 10e-12 and abs(frequency - TARGET_MHZ) < 0.01 * TARGET_MHZ


def locking_range(corner, band, curve):
    """Largest free-running offset on each side at which injection holds 750 MHz."""
    volts = np.array([v for v, _ in curve])
    freqs = np.array([f for _, f in curve])
    order = np.argsort(freqs)
    runs = []
    for sign in (1, -1):
        for pct in OFFSETS_PCT:
            target = TARGET_MHZ * (1 + sign * pct / 100)
            vctrl = float(np.interp(target, freqs[order], volts[order]))
            runs.append((f"inject_{'up' if sign > 0 else 'down'}{pct}", band, vctrl))
    free = transient_runs(corner, [(f"free_{label}", band, v) for label, band, v in runs], 40, False, "free")
    injected = transient_runs(corner, runs, 300, True, "inject")
    reach = {}
    for side in ("up", "down"):
        reach[side] = 0.0
        for pct in OFFSETS_PCT:
            label = f"inject_{side}{pct}"
            if not held_phase(injected[label], 300e-9):
                break
            reach[side] = abs(ring_frequency(free[f"free_{label}"], 15e-9, 40e-9) - TARGET_MHZ)
    return reach


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = ngspice.Corner.from_environment()
    window = (WINDOW_LOW, corner.vdd - WINDOW_HEADROOM)
    table, biasn = band_table(corner, window)
    band = lock_band(table)
    gains, curve, crossing = gain_points(corner, band, window)
    switch = switch_figures(corner, band, 0.5 * sum(window), crossing)
    reach = locking_range(corner, band, curve)

    report = {
        "f_min_mhz": min(table.values()),
        "f_max_mhz": max(table.values()),
        "overlap_pct": overlap(table),
        "lock_band": band,
        "gain_low_mhz_per_v": gains["low"],
        "gain_mid_mhz_per_v": gains["mid"],
        "gain_high_mhz_per_v": gains["high"],
        "biasn_low_v": biasn["low"],
        "biasn_high_v": biasn["high"],
        "crossing_v": crossing,
        "inj_overdrive_v": switch["overdrive"],
        "inj_ron_ohm": switch["ron"],
        "lock_range_up_mhz": reach["up"],
        "lock_range_down_mhz": reach["down"],
    }
    for band_code in BANDS:
        print(f"band {band_code:2d}: {table[(band_code, 'low')]:7.1f} MHz at the window bottom, "
              f"{table[(band_code, 'high')]:7.1f} MHz at the top", file=sys.stderr)
    ngspice.print_figures(report)


if __name__ == "__main__":
    ngspice.bench_main(main, "ring")
