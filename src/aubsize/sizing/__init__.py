import math

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def snap_up(length_um, grid_um):
    """Least multiple of the grid at or above a length, both in um."""
    return round(math.ceil(round(length_um / grid_um, 6)) * grid_um, 6)
