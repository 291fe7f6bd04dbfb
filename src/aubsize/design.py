import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class DesignError(RuntimeError):
    pass


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DesignError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} can't be read: {error}") from None


def choices(root=ROOT):
    return _read(Path(root) / "design" / "sar_adc.toml")


def limits(root=ROOT):
    return _read(Path(root) / "signoff" / "sar_adc.limits.toml")


def configuration(root=ROOT):
    """The sign-off configuration, whose own rows add to the locked limits."""
    return _read(Path(root) / "signoff" / "sar_adc.toml")


def spec_row(name, root=ROOT):
    for row in limits(root).get("spec", []):
        if row["name"] == name:
            return row
    raise DesignError(f"the specification has no row {name}")


def spec_max(table, name):
    for row in table.get("spec", []):
        if row.get("name") == name and "max" in row:
            return row["max"]
    raise DesignError(f"the specification has no row {name} with a max")


def lsb(root=ROOT):
    """One LSB of the differential input, from the full scale of the specification."""
    return spec_row("full_scale_vpp", root)["min"] / 2 ** choices(root)["converter"]["bits"]


def tracking_s(clock):
    """TRACK high in s, from the first rising edge of CLK to the falling edge of the last
    tracking cycle at the shortest high phase, the shortest tracking that the sequence allows."""
    if not isinstance(clock, dict):
        raise DesignError(f"the clock is {clock!r}, not a table of settings")
    try:
        cycles, high, megahertz = clock["tracking_cycles"], clock["shortest_high"], clock["frequency_mhz"]
    except KeyError as error:
        raise DesignError(f"the clock has no {error.args[0]}") from None
    if not (isinstance(cycles, int) and not isinstance(cycles, bool) and cycles >= 1):
        raise DesignError(f"tracking_cycles must be a whole number of at least 1, not {cycles!r}")
    if not (isinstance(high, (int, float)) and not isinstance(high, bool) and 0 < high < 1):
        raise DesignError(f"shortest_high must lie between 0 and 1, not {high!r}")
    if not (isinstance(megahertz, (int, float)) and not isinstance(megahertz, bool) and megahertz > 0):
        raise DesignError(f"frequency_mhz must be positive, not {megahertz!r}")
    return (cycles - 1 + high) / (megahertz * 1e6)
