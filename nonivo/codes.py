# ==============================================================================
# codes.py  preset code tables shared by benches and the sequencer
# ==============================================================================

# Pump code by band. The relative oscillator gain is near -0.8 /V in every band
# at tt, and Kvco/N stays near 50 MHz x that figure for the three ratios, so one
# code serves every band in this first cut.
PUMP_CODE_BY_BAND = {band: 3 for band in range(32)}

PUMP_UNIT_UA = 5.0
DELAY_CODES = 256
DELAY_BITS  = 8
TRIM_START  = 128
RATIO_BITS = {11: (1, 1, 0), 13: (1, 0, 1), 15: (1, 1, 1)}   # ratio0, ratio1, ratio2


def pump_current_ua(code):
    return PUMP_UNIT_UA * (code + 1)


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]
