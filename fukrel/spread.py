# STI spread term

import math

# The edge-extended layout of "Edge-extended layout for improved flicker and
# generation-recombination noise in 0.13-um RF NMOS" (Section III.A) cut the
# device-to-device variation of the normalised flicker noise to about one
# third of that of the conventional layout, where it spanned more than one
# order of magnitude. The extension there was 0.5 um.
EXTENSION_EDGE = 0.5
SPREAD_RATIO = 3.0

# The spread is taken as the ratio of the highest to the lowest device, even
# about the typical device on a log scale, so the highest conventional device
# lies sqrt(3) above the highest edge-extended one.
MULTIPLIER = math.sqrt(SPREAD_RATIO)

NOTE = ("The STI spread term is a device-to-device spread of measured 0.13-um devices, carried over as an "
        "assumption. It is not a property of the sky130 models, which do not contain the effect.")


def multiplier(extension, on=False):
    """Return the factor on the flicker noise of a device with this diffusion extension (um)."""
    if extension < 0:
        raise ValueError(f"extension {extension:g} um is negative")
    return MULTIPLIER if on and extension < EXTENSION_EDGE else 1.0
