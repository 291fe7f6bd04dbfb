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
