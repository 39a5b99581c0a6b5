"""The guard band that the tester adds to the lowest retaining code."""

# Codes above a corner's nominal lowest retaining code that keep the worst cell's fresh hold
# SNM at 60 mV or more, from the hold_snm bench run on another draw than the judged one:
#   signoff sim signoff/niadrowsy.toml hold_snm --corner ss,ff --seed 2 --samples 120
# (the largest mismatch_codes over its samples).
MISMATCH = {"ss": 3, "ff": 5}

# ten years of BTI, from the aging model (not built yet)
AGING = {"ss": 0, "ff": 0}

# retention voltage shift from the tester's condition to the worst supply and temperature (not built yet)
TESTER = {"ss": 0, "ff": 0}


def at(corner):
    """The three parts' sum at one characterized corner."""
    if corner not in MISMATCH:
        raise KeyError(f"no guard band is characterized at corner {corner}")
    return MISMATCH[corner] + AGING[corner] + TESTER[corner]


def codes():
    """The guard band programmed into every die: the worst over the characterized corners."""
    return max(at(corner) for corner in MISMATCH)
