import math

import numpy as np

LEAST_SAMPLES = 32
MOST_SAMPLES = 2 ** 20


class ModelError(ValueError):
    pass


def _whole(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name} must be a whole number, not {value!r}")
    return int(value)


def coherent(samples, periods):
    """Phase of each sample of a coherent record, 2 pi (M/N) n."""
    samples = _whole("the sample count N", samples)
    periods = _whole("the period count M", periods)
    if not LEAST_SAMPLES <= samples <= MOST_SAMPLES:
        raise ModelError(f"N = {samples} lies outside {LEAST_SAMPLES} to {MOST_SAMPLES}")
    if not 1 <= periods < samples / 2:
        raise ModelError(f"M = {periods} must lie between 1 and N/2 = {samples / 2:g}, excluded")
    if math.gcd(samples, periods) != 1:
        raise ModelError(f"M = {periods} and N = {samples} share the factor {math.gcd(samples, periods)}, "
                         "so the record is not coherent")
    return 2 * np.pi * periods * np.arange(samples) / samples
