"""Input-referred thermal noise of the pipeline, from per-stage figures.

The sampled kT/C of stage i is at its own input, so it reaches the converter's input divided by
4^(i-1). The amplification-phase noise from .noise is at the stage output, so it is divided by 4^i
(Power Reduction in Pipelined A/D Converters, section 4.2, equation 12).
"""

import math

BOLTZMANN = 1.380649e-23


def ktc_differential(capacitance_per_side, temp_c):
    """Variance of the differential sampled noise, V^2, with capacitance_per_side sampling each side."""
    if capacitance_per_side <= 0:
        raise ValueError("a sampling capacitance must be positive")
    return 2 * BOLTZMANN * (temp_c + 273.15) / capacitance_per_side


def input_referred(stages, flash_variance=0.0):
    """rms noise at the converter's input, V.

    stages lists, from stage 1 on, (sampled variance at the stage input, amplification variance at
    the stage output), both in V^2 differential. flash_variance is at the flash input.
    """
    if not stages:
        raise ValueError("at least one stage is needed")
    total = 0.0
    for index, (sampled, amplified) in enumerate(stages):
        if not all(map(math.isfinite, (sampled, amplified))) or sampled < 0 or amplified < 0:
            raise ValueError(f"stage {index + 1} has a noise variance that is negative or not finite")
        total += sampled / 4 ** index + amplified / 4 ** (index + 1)
    if flash_variance < 0 or not math.isfinite(flash_variance):
        raise ValueError("the flash noise variance is negative or not finite")
    total += flash_variance / 4 ** len(stages)
    return math.sqrt(total)
