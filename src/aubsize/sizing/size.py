import json
import math

from .. import design
from . import capacitor, cdac, pair, switch

GENERATOR = ("aubsize size, from design/sar_adc.toml, the locked signoff/sar_adc.limits.toml and "
             "design/device_table.csv; edit those and rerun, not this file")
DIGITS = 6


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.{DIGITS}g}") if math.isfinite(value) else value
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_rounded(item) for item in value]
    return value


def sizes(choices=None, limits=None, configuration=None):
    choices = design.choices() if choices is None else choices
    limits = design.limits() if limits is None else limits
    configuration = design.configuration() if configuration is None else configuration
    clock = choices["clock"]
    signal = choices["test_signal"]
    rate_mhz = clock["frequency_mhz"] / clock["cycles_per_conversion"]
    lsb = design.lsb()

    # CDAC UNIT
    capacitors = capacitor.size(choices, limits)

    # SAMPLING SWITCH
    # The switch is sized against the largest sampled capacitance of any corner, so the
    # slow corners see the wcs capacitors that they run with.
    values = capacitor.kit_values()
    largest = max(capacitor.area_factor(corner, values) for corner in limits["corner"])
    sampled_f = (capacitors["msb_units"] + 1) * capacitor.unit_capacitance_ff(
        capacitors["unit_side_um"], values, largest) * 1e-15
    switches = switch.size(choices, limits, sampled_capacitance_f=sampled_f)

    # CDAC BRIDGE, FULL SCALE, DRIVERS, RESET AND CHARGE
    array = cdac.size(choices, limits, capacitors, switches)

    # COMPARATOR INPUT PAIR
    pairs = pair.size(choices, limits)
    added = pair.wiring(choices["comparator"])
    runs = {}

    def run(input_pair, corner):
        key = (input_pair, corner["name"])
        if key not in runs:
            runs[key] = pair.schematic_run(input_pair, corner)
        return runs[key]

    for name in ("noise", "offset"):
        pairs[name].update(pair.estimate(pair.input_pair(pairs[name]), limits, added, run=run))
    pairs["wiring"] = added
    pairs["drawn"] = pair.choose({name: pairs[name] for name in ("noise", "offset")}, pair.own_rows(configuration))

    # DRAWN COMPARATOR AT EVERY CORNER
    pairs["drawn"]["corners"] = pair.drawn_corners(pair.input_pair(pairs["drawn"]), choices, limits, added, run=run)

    # NOISE BUDGET
    comparator_lsb = pairs["drawn"]["noise_lsb"]
    noise = {"ktc_lsb": capacitors["ktc_lsb"], "comparator_lsb": comparator_lsb,
             "total_lsb": math.hypot(capacitors["ktc_lsb"], comparator_lsb),
             "limit_lsb": design.spec_max(limits, "noise_lsb")}

    converter = {"bits": choices["converter"]["bits"], "msb_bits": choices["converter"]["msb_bits"],
                 "lsb_uv": lsb * 1e6, "sample_rate_mhz": rate_mhz,
                 "tracking_ns": design.tracking_s(clock) * 1e9,
                 "test_tone_khz": rate_mhz * 1e3 * signal["periods"] / signal["samples"],
                 "test_amplitude_dbfs": signal["amplitude_dbfs"]}
    return _rounded({"generated_by": GENERATOR, "converter": converter, "capacitor": capacitors,
                     "switch": switches, "comparator_pair": pairs, "noise": noise, "cdac": array})


def text(choices=None, limits=None):
    return json.dumps(sizes(choices, limits), indent=2) + "\n"
