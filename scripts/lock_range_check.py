#!/usr/bin/env python3
# ==============================================================================
# lock_range_check.py  locking range by ramp against bisection
# ==============================================================================
# Runs at tt outside sign-off, on the extracted ring, at the band and vctrl of
# the sequencer's 750 MHz band as the ring bench finds them.

import concurrent.futures
import pathlib
import sys
import time

from nonivo import characterise, injection, ngspice, ring

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED_RING = ROOT / "build" / "extracted" / "ring_merged.spice"


def main(folder):
    corner = ngspice.kit_corner(pathlib.Path(folder).resolve() / "tt", "tt", 1.8, 27,
                                drawn={"ring": EXTRACTED_RING})

    # band and vctrl of the sequencer's search
    ends = ring.window(corner)
    with concurrent.futures.ThreadPoolExecutor(characterise.WORKERS) as pool:
        searched = characterise.band_curves(corner, corner.folder / "characterise", ends, pool,
                                            {15: characterise.TARGETS_HZ[15]}, neighbours=False)
    band, vctrl = characterise.lock_point(searched)

    # gain fit, as injection_figures makes it
    points = ring.fit_points(vctrl, ends)
    runs = [(f"fit{i}", band, v) for i, v in enumerate(points)]
    waves = ring.transient_runs(corner, runs, 30, False, "fit", workers=ring.WORKERS)
    freqs = [ring.ring_frequency(waves[label], 12e-9, 30e-9) for label, _, _ in runs]
    slope, vlock = ring.fit_gain(points, freqs, ring.TARGET_MHZ)
    fit = {"band": band, "kvco": slope, "vlock": vlock, "volts": points, "freqs": freqs}
    print(f"band {band}, vctrl {vctrl:.4f} V, Kvco {slope:.1f} MHz/V, vlock {vlock:.4f} V", file=sys.stderr)

    # bisection
    begun = time.time()
    bisected = ring.locking_range(corner, band, fit, ring.WORKERS)
    bisection_s = time.time() - begun

    # ramps
    begun = time.time()
    ramps = injection.ramp_figures(corner, band, fit)
    ramp_s = time.time() - begun

    report = {"band": band, "vctrl_v": vctrl, "kvco_mhz_per_v": slope,
              "bisection_fast_mhz": bisected["fast"], "bisection_slow_mhz": bisected["slow"],
              "ramp_fast_mhz": ramps["lock_range_fast_mhz"], "ramp_slow_mhz": ramps["lock_range_slow_mhz"]}
    for side in injection.SIDES:
        report[f"ramp_last_pulse_{side}_mhz"] = ramps["sides"][side]["last_pulse_hz"] / 1e6
    report.update({"ramp_mhz_per_period": ramps["ramp_mhz_per_period"],
                   "ramp_ns": injection.HOLD_NS + injection.RAMP_NS + injection.TAIL_NS,
                   "injection_offset_ps": ramps["injection_offset_ps"],
                   "curve_points": len(ramps["held_curve"]["detuning_hz"]),
                   "bisection_s": bisection_s, "ramp_s": ramp_s})
    ngspice.print_figures(report)
    for error, detuning in zip(ramps["held_curve"]["error_cycles"], ramps["held_curve"]["detuning_hz"]):
        print(f"held {error:+.4f} cycles at {detuning / 1e6:+7.2f} MHz", file=sys.stderr)


if __name__ == "__main__":
    ngspice.bench_main(lambda: main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "lock_range_check"),
                       "lock range check")
