#!/usr/bin/env python3
# ==============================================================================
# ring.py  oscillator bench, bands, gain, overdrive and drift
# ==============================================================================

import sys

from nonivo import measure, ngspice
from nonivo.ring import (BANDS, COMPARE_MHZ, FIT_POINTS, RATIOS, band_table, committed_pump_codes, crossing_level,
                         drift_headroom, gain_fits, largest_step, lock_band, loop_gain_spread, overlap,
                         switch_figures, window)


def main():
    corner = ngspice.Corner.from_environment()
    ends = window(corner)
    table, _ = band_table(corner, ends)
    bands = {ratio: lock_band(table, ratio * COMPARE_MHZ) for ratio in RATIOS}
    fits, gain_waves = gain_fits(corner, bands, table, ends)
    fit = fits[15]
    middle = gain_waves[f"gain15_{FIT_POINTS // 2}"]
    crossing = crossing_level(middle, 15e-9)
    switch = switch_figures(corner, bands[15], fit["vlock"], crossing)
    headroom, found = drift_headroom(corner, bands[15])
    t = middle["time"]
    # vring carries the ring's supply current from its + node, so its current is positive
    ring_power = measure.average_power(t, -middle["i(vring)"], corner.vdd, 12e-9, t[-1]) * 1e3

    report = {
        "f_min_mhz": min(table.values()),
        "f_max_mhz": max(table.values()),
        "overlap_pct": overlap(table),
        "step_max_pct": largest_step(table),
        "window_low_v": ends[0],
        "window_high_v": ends[1],
        "inj_overdrive_v": switch["overdrive"],
        "inj_ron_ohm": switch["ron"],
        "crossing_v": crossing,
        "loop_gain_spread_pct": loop_gain_spread(fits, committed_pump_codes()),
        "drift_headroom_mv": headroom * 1e3,
        "drift_band_cold": found[0],
        "drift_band_hot": found[1],
        "ring_power_mw": ring_power,
    }
    for ratio in RATIOS:
        report[f"lock_band_{ratio}"] = fits[ratio]["band"]
        report[f"kvco_{ratio}_mhz_per_v"] = fits[ratio]["kvco"]
        report[f"lock_vctrl_{ratio}_v"] = fits[ratio]["vlock"]
    for index, (volts, freq) in enumerate(zip(fit["volts"], fit["freqs"])):
        report[f"gain_point{index}_mhz"] = freq
    for band_code in BANDS:
        print(f"band {band_code:2d}: {table[(band_code, 'low')]:7.1f} MHz at the window bottom, "
              f"{table[(band_code, 'high')]:7.1f} MHz at the top", file=sys.stderr)
    ngspice.print_figures(report)


if __name__ == "__main__":
    ngspice.bench_main(main, "ring")
