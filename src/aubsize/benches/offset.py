from .. import design
from ..sizing.decision import EDGE_NS, timing
from . import MeasurementError, main_guard, run_folder, supply

LOG = "run.log"
MARK = "offset_step"
SPAN_LSB = 8
STEPS = 10
SETTLE_NS = 0.1
READ_NS = 6.0

# With at most 50 ps a time step, two samples tripped within 25 uV of a 5 ps run, inside the
# resolution of the search, at a tenth of the CPU time.
MAX_STEP_PS = 50

# The search echoes the input difference with six significant digits.
ROUNDING = 1e-5


def span():
    """Search range each side of zero in volts."""
    return SPAN_LSB * design.lsb()


def resolution():
    return 2 * span() / 2 ** STEPS


def deck():
    common = design.choices()["converter"]["common_mode_v"]
    period, high = timing()
    if EDGE_NS + READ_NS >= high:
        raise design.DesignError(f"the outputs are read {READ_NS:g} ns after the edge, past the high phase of {high:g} ns")
    stop = SETTLE_NS + EDGE_NS + READ_NS
    return f"""* offset bench of the comparator, written by aubsize bench offset
.param common = {common:g}    $ V, input common mode
.param difference = 0    $ V, INP - INN, set by the search
.param settle = {SETTLE_NS:g}n    $ s, CLK low before its first rising edge
.param edge = {EDGE_NS:g}n    $ s
.param width = {high - EDGE_NS:.4f}n    $ s, CLK high
.param period = {period:.4f}n    $ s
* KLU saves about a quarter of the CPU time. Its first iteration of an operating point can
* report a singular matrix, and gmin stepping then reaches the state that Sparse finds.
.option klu
vdd vdd 0 {{vdd}}
vss vss 0 0
vclk clk 0 pulse(0 {{vdd}} {{settle}} {{edge}} {{edge}} {{width}} {{period}})
vinp inp 0 {{common + difference / 2}}
vinn inn 0 {{common - difference / 2}}
xdut inp inn clk outp outn valid vdd vss comparator
* The output latch holds the last decision through the reset. The operating point would
* leave it balanced between its states, and its fall to one side during the decision kicks
* the latch nodes, so each step starts from OUTN high.
.ic v(outp)=0 v(outn)={{vdd}}
.control
* SEARCH
* Each step is one decision from the reset state, read {READ_NS:g} ns after the rising edge.
* The two ends of the range come first, then {STEPS} halvings of the bracket.
let span = {span():.6e}
let steps = {STEPS}
let low = -span
let high = span
let number = 0
while number < steps + 2
  if number eq 0
    let applied = low
  else
    if number eq 1
      let applied = high
    else
      let applied = (low + high) / 2
    end
  end
  alterparam difference = $&applied
  reset
  tran {MAX_STEP_PS}p {stop:g}n
  let last = length(time) - 1
  let p_end = v(outp)[last]
  let n_end = v(outn)[last]
  let valid_end = v(valid)[last]
  echo {MARK} $&number $&applied $&p_end $&n_end $&valid_end
  if number > 1
    if p_end > n_end
      let high = applied
    else
      let low = applied
    end
  end
  let number = number + 1
end
.endc
.end
"""


# STEP LOG
def steps(text):
    """(input difference, OUTP, OUTN, VALID) of each logged step, in order."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != MARK:
            continue
        if len(fields) != 6:
            raise MeasurementError(f"line {number} of the step log has {len(fields)} fields, not 6: {line.strip()!r}")
        try:
            index = int(fields[1])
            values = tuple(float(field) for field in fields[2:])
        except ValueError:
            raise MeasurementError(f"line {number} of the step log holds a field that is not a number: {line.strip()!r}") from None
        if index != len(found):
            raise MeasurementError(f"line {number} of the step log is step {index}, where step {len(found)} was due")
        found.append(values)
    if len(found) != STEPS + 2:
        raise MeasurementError(f"the step log holds {len(found)} steps, not {STEPS + 2}")
    return found


def decision(step, vdd):
    """+1 when OUTP is high, -1 when OUTN is high, each with VALID high."""
    _, outp, outn, valid = step
    high, low = 0.9 * vdd, 0.1 * vdd
    if valid > high and outp > high and outn < low:
        return 1
    if valid > high and outn > high and outp < low:
        return -1
    raise MeasurementError(f"undecided at {step[0] * 1e3:.6g} mV: OUTP {outp:.3g} V, OUTN {outn:.3g} V, VALID {valid:.3g} V")


def trip_point(found, vdd, half_range, narrowest):
    """Input difference at which the decision turns from OUTN to OUTP, in volts, from the
    logged steps. The first two steps are the ends of the range."""
    tolerance = ROUNDING * half_range
    for step, end in zip(found[:2], (-half_range, half_range)):
        if abs(step[0] - end) > tolerance:
            raise MeasurementError(f"an end step is at {step[0] * 1e3:.6g} mV, not at {end * 1e3:.6g} mV")
    below, above = decision(found[0], vdd), decision(found[1], vdd)
    if below == above == 1:
        raise MeasurementError(f"OUTP wins at both ends, so the trip point lies below {-half_range * 1e3:.4g} mV")
    if below == above == -1:
        raise MeasurementError(f"OUTN wins at both ends, so the trip point lies above {half_range * 1e3:.4g} mV")
    if below == 1:
        raise MeasurementError("the decisions at the ends of the range are reversed")

    low, high = -half_range, half_range
    for step in found[2:]:
        if not low < step[0] < high:
            raise MeasurementError(f"a step at {step[0] * 1e3:.6g} mV lies outside the bracket "
                                   f"{low * 1e3:.6g} to {high * 1e3:.6g} mV")
        if decision(step, vdd) > 0:
            high = step[0]
        else:
            low = step[0]
    if high - low > narrowest * (1 + ROUNDING) + tolerance:
        raise MeasurementError(f"the last bracket is {(high - low) * 1e6:.4g} uV wide, more than {narrowest * 1e6:.4g} uV")
    return (low + high) / 2


def measure(text, vdd):
    return {"offset_mv": trip_point(steps(text), vdd, span(), resolution()) * 1e3}


def main():
    def run():
        path = run_folder() / LOG
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        return measure(path.read_text(), supply())
    main_guard(run)


if __name__ == "__main__":
    main()
