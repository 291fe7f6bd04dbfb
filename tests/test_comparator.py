import shutil
import subprocess
from pathlib import Path

import pytest

from aubsize import design
from aubsize.circuits import comparator as circuit
from aubsize.layout import comparator as layout
from aubsize.sizing import comparator as sizing
from aubsize.sizing import decision
from aubsize.spice import SpiceError, bench
from aubsize.tables import read_table

ROOT = Path(__file__).resolve().parents[1]
PERIOD = decision.timing()[0] * 1e-9


def simulate(netlist, folder):
    bench(decision.deck(), netlist, folder)
    return decision.measure(read_table(Path(folder) / decision.TABLE, decision.COLUMNS), 1.2, PERIOD)


@pytest.fixture(scope="module")
def extracted():
    if shutil.which("signoff") is None:
        pytest.fail("the signoff command is not on PATH")
    layout.build(ROOT / "build" / "gds" / "comparator.gds")
    subprocess.run(["signoff", "extract", "signoff/sar_adc.toml", "comparator"], cwd=ROOT, check=True,
                   capture_output=True)
    return ROOT / "build" / "extracted" / "comparator.spice"


@pytest.fixture(scope="module")
def extracted_run(extracted, tmp_path_factory):
    return simulate(extracted, tmp_path_factory.mktemp("extracted"))


# SENSE ON THE SCHEMATIC
def test_schematic_senses_both_signs(tmp_path):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(circuit.netlist())
    assert simulate(netlist, tmp_path)["sense_ok"] == 1.0


def test_swapped_outputs_fail_sense(tmp_path):
    ports = " ".join(circuit.PORTS)
    swapped = ports.replace("OUTP OUTN", "OUTN OUTP")
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(circuit.netlist().replace(f".subckt comparator {ports}", f".subckt comparator {swapped}"))
    assert simulate(netlist, tmp_path)["sense_ok"] == 0.0


# HAND ESTIMATES AGAINST THE EXTRACTED COMPARATOR
# The estimate leaves out the regeneration from the first imbalance and the slopes of all
# but one gate, so the simulation takes between 1.05 and 2 times as long. A bench that
# counted one decision twice or lost half of one would fall outside.
def test_decision_time_near_hand_estimate(extracted, extracted_run):
    estimate = sizing.decision_estimate(sizing.wiring(extracted)).total_ns
    assert 1.05 < extracted_run["decision_ns"] / estimate < 2.0


# Short-circuit currents and the CLK input come on top of the switched capacitance.
def test_energy_near_switched_capacitance(extracted, extracted_run):
    estimate, _ = sizing.energy_estimate(sizing.wiring(extracted))
    assert 0.9 < extracted_run["energy_fj"] / estimate < 1.8


# EXTRACTED NETLIST INPUT
def test_wiring_sums_the_pieces_of_a_net(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("C1 a__1 b 1f\nC2 a__2 VSS 2e-15\nC3 b VSS 0.5f\n")
    wires = sizing.wiring(netlist)
    assert wires["a"] == pytest.approx(3.0)
    assert wires["b"] == pytest.approx(1.5)


def test_wiring_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(SpiceError, match="no capacitor"):
        sizing.wiring(netlist)


def test_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("C1 a b one\n")
    with pytest.raises(SpiceError, match="unreadable"):
        sizing.wiring(netlist)


def test_common_mode_comes_from_the_design():
    assert design.choices()["converter"]["common_mode_v"] == pytest.approx(0.6)
