from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from aubsize.circuits import cdac as circuit
from aubsize.layout import LayoutError, cdac, db, layers, record
from aubsize.layout.centroid import KINDS, PlacementError, place
from aubsize.layout.tiles import RULES, SizeError

CASES = Path(__file__).resolve().parent / "cases"
PARTITIONS = [(5, 5), (6, 4), (7, 3)]


def _cdac(msb=6, lsb=4, **change):
    """The committed sizes' drivers with another partition, so that no test hangs on the sizing."""
    drivers = {bit: (0.15, 0.3) for bit in range(msb + lsb)}
    sizes = circuit.Cdac(msb, lsb, 6.93, 7.16, drivers, (0.15, 0.3), (0.3, 0.3), 1.0, 0.13)
    return replace(sizes, **change)


def _units(placement):
    return [s for s in placement.sites if s.kind != "dummy"]


# PLACEMENT
@pytest.fixture(scope="module", params=PARTITIONS, ids=lambda p: f"{p[0]}+{p[1]}")
def placed(request):
    sizes = _cdac(*request.param)
    return sizes, place(sizes)


def test_every_capacitor_has_one_position(placed):
    sizes, placement = placed
    names = Counter(s.name for s in _units(placement))
    assert names == Counter(c.name for c in circuit.capacitors(sizes, "p"))


def test_kinds_match_the_circuit(placed):
    sizes, placement = placed
    bottoms = {c.name: c.bottom for c in circuit.capacitors(sizes, "p")}
    assert {s.kind for s in placement.sites} == set(KINDS)
    for site in _units(placement):
        if site.kind == "msb":
            assert bottoms[site.name] == circuit.plate(site.bit)
        elif site.kind == "range":
            assert bottoms[site.name] == circuit.range_plate(site.bit)
        elif site.kind == "lsb":
            assert bottoms[site.name] == circuit.plate(site.bit) and site.bit < sizes.lsb_bits
        else:
            assert site.kind in ("termination", "bridge")


def _centroid(sites):
    return (sum(s.column for s in sites) / len(sites), sum(s.row for s in sites) / len(sites))


def test_every_msb_bit_has_its_centroid_at_the_centre(placed):
    sizes, placement = placed
    for bit in range(sizes.lowest_msb_bit + 1, sizes.top_bit + 1):
        units = [s for s in placement.sites if s.kind in ("msb", "range") and s.bit == bit]
        assert len(units) == sizes.units(bit)
        assert _centroid(units) == placement.centre


def test_the_odd_unit_pairs_with_the_bridge(placed):
    sizes, placement = placed
    lowest = [s for s in placement.sites if s.bit == sizes.lowest_msb_bit and s.kind in ("msb", "range")]
    bridge = placement.named("bridge")
    assert [s.kind for s in lowest] == ["range"]
    assert _centroid(lowest + [bridge]) == placement.centre


def test_every_lsb_bit_has_its_centroid_at_the_block_centre(placed):
    sizes, placement = placed
    left, bottom, width, height = placement.block
    centre = (left + (width - 1) / 2, bottom + (height - 1) / 2)
    assert centre == placement.centre
    for bit in range(1, sizes.lsb_bits):
        units = [s for s in placement.sites if s.kind == "lsb" and s.bit == bit]
        assert len(units) == 2 ** bit
        assert _centroid(units) == centre
    ends = [placement.named("0_0"), placement.named("termination")]
    assert _centroid(ends) == centre


def test_the_block_holds_the_lsb_array_and_the_bridge_stands_beside_it(placed):
    sizes, placement = placed
    inside = [s for s in placement.sites if placement.in_block(s.row, s.column)]
    assert {s.kind for s in inside} == {"lsb", "termination"}
    assert len(inside) == 2 ** sizes.lsb_bits
    left, bottom, _, _ = placement.block
    bridge = placement.named("bridge")
    assert (bridge.row, bridge.column) == (bottom, left - 1)


def test_a_full_ring_of_dummies_surrounds_the_core(placed):
    _, placement = placed
    ring = [s for s in placement.sites if not placement.in_core(s.row, s.column)]
    assert len(ring) == 2 * (placement.columns + placement.rows) + 4
    assert {s.kind for s in ring} == {"dummy"}


def test_every_active_unit_has_a_unit_or_dummy_on_all_four_sides(placed):
    _, placement = placed
    taken = {(s.row, s.column) for s in placement.sites}
    for site in _units(placement):
        for dr, dc in ((0, 1), (0, -1), (1, 0), (-1, 0)):
            assert (site.row + dr, site.column + dc) in taken, site


def test_no_two_units_of_the_top_bit_share_an_edge(placed):
    sizes, placement = placed
    top = {(s.row, s.column) for s in placement.sites if s.bit == sizes.top_bit and s.kind in ("msb", "range")}
    assert not [p for p in top if (p[0] + 1, p[1]) in top or (p[0], p[1] + 1) in top]


def test_every_bit_of_four_units_or_more_fills_the_four_quadrants_alike(placed):
    _, placement = placed
    columns, rows = placement.centre
    quadrants = {}
    for site in placement.sites:
        if site.bit is not None and site.kind in ("msb", "range", "lsb"):
            key = (site.kind == "lsb", site.bit)
            quadrants.setdefault(key, Counter())[(site.column > columns, site.row > rows)] += 1
    for key, counts in quadrants.items():
        if sum(counts.values()) >= 4:
            assert len(set(counts.values())) == 1 and len(counts) == 4, (key, counts)


def test_the_drawn_partition_follows_the_floorplan():
    placement = place(_cdac(6, 4))
    assert (placement.columns, placement.rows, placement.block) == (10, 8, (3, 2, 4, 4))
    assert (placement.at(5, 7).kind, placement.at(5, 7).bit) == ("range", 4)
    assert placement.at(2, 2).kind == "bridge"


def test_a_partition_too_small_to_pair_fails():
    with pytest.raises(PlacementError, match="too few bits"):
        place(_cdac(1, 9))


# DRAWING
@pytest.fixture(scope="module", params=circuit.SIDES)
def drawn(request, tmp_path_factory):
    path = tmp_path_factory.mktemp(request.param) / f"cdac_{request.param}.gds"
    built = cdac.build(path, request.param)
    return request.param, path, built


def test_every_port_is_labelled_on_pin_and_text(drawn):
    side, path, _ = drawn
    measured = record.measure(path)
    for purpose in ("pin", "text"):
        texts = sorted(label["text"] for label in measured["labels"] if label["layer"].endswith(purpose))
        assert texts == sorted(circuit.ports(circuit.drawn_cdac()))
    assert [label["layer"] for label in measured["labels"] if label["text"] == "T"] == \
        ["TopMetal1.pin", "TopMetal1.text"]


def test_drawing_equals_its_record(drawn):
    side, _, _ = drawn
    changes = record.differences(record.read(CASES / f"cdac_{side}_layout.json"), record.record(f"cdac_{side}"))
    assert not changes, f"the cdac_{side} drawing changed:\n" + "\n".join(changes)


CONDUCTORS = ["Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "Vmim", "MIM"]


class Nets:
    """The drawing's nets from Metal2 up, with each MIM joined to its top plate through Vmim."""

    def __init__(self, path):
        layout = db().Layout()
        layout.read(str(path))
        self.top = layout.top_cells()[0]
        self.l2n = db().LayoutToNetlist(self.top.name, layout.dbu)
        self.regions = {}
        for name in CONDUCTORS:
            layer = layout.find_layer(*layers()[f"{name}.drawing"])
            region = db().Region(self.top.begin_shapes_rec(layer)) if layer is not None else db().Region()
            self.regions[name] = region
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for lower, via, upper in (("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
                                  ("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1"),
                                  ("MIM", "Vmim", "TopMetal1")):
            self.l2n.connect(self.regions[lower], self.regions[via])
            self.l2n.connect(self.regions[via], self.regions[upper])
        self.l2n.extract_netlist()
        self.dbu = layout.dbu

    def at(self, name, x, y):
        return self.l2n.probe_net(self.regions[name], db().DPoint(x, y))

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.regions[name], True)

    def all(self):
        return list(self.l2n.netlist().top_circuit().each_net())


@pytest.fixture(scope="module")
def nets(drawn):
    """The nets of T, X and VSS, told apart by the label on T and by their count of MIMs."""
    side, path, built = drawn
    found = Nets(path)
    _, x, y = built.pins["T"]
    t = found.at("TopMetal1", x, y)
    mims = {net.cluster_id: found.shapes(net, "MIM").count() for net in found.all()}
    placement = place(circuit.drawn_cdac())
    lsb = 2 ** circuit.drawn_cdac().lsb_bits
    ring = 2 * (placement.columns + placement.rows) + 4
    x_nets = [net for net in found.all() if mims[net.cluster_id] == lsb and net.cluster_id != t.cluster_id]
    vss_nets = [net for net in found.all() if mims[net.cluster_id] == ring]
    assert len(x_nets) == 1 and len(vss_nets) == 1
    return found, t, x_nets[0], vss_nets[0]


def _under(found, plate_net, vss, margin_um):
    """What of nets other than VSS lies under the top-plate metal of plate_net, beyond the
    bottom plates of plate_net's own units, by layer."""
    cover = found.shapes(plate_net, "TopMetal1")
    own = found.shapes(plate_net, "MIM").sized(round(margin_um / found.dbu))
    exposed = {}
    for net in found.all():
        if net.cluster_id in (plate_net.cluster_id, vss.cluster_id):
            continue
        for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
            region = found.shapes(net, name) & cover
            if name == "Metal5":
                region -= own
            if not region.is_empty():
                exposed.setdefault(name, []).append(str(region.bbox()))
    return exposed


def test_no_wire_lies_under_t(nets):
    found, t, _, vss = nets
    assert _under(found, t, vss, RULES["Mim_c"]) == {}


def test_no_wire_lies_under_x(nets):
    found, _, x, vss = nets
    assert _under(found, x, vss, RULES["Mim_c"]) == {}


def test_nothing_lies_under_t_but_its_own_units(nets):
    found, t, _, vss = nets
    cover = found.shapes(t, "TopMetal1")
    assert (found.shapes(vss, "Metal3") & cover).is_empty()
    assert (found.shapes(vss, "Metal4") & cover).is_empty()


def test_a_vss_ring_of_topmetal1_parts_x_from_t(nets):
    found, t, x, vss = nets
    x_plates = found.shapes(x, "TopMetal1")
    enclosing = []
    for polygon in found.shapes(vss, "TopMetal1").merged().each():
        for hole in range(polygon.holes()):
            inside = db().Region(db().Polygon([p for p in polygon.each_point_hole(hole)]))
            if (x_plates - inside).is_empty():
                enclosing.append(inside)
    assert len(enclosing) == 1
    assert (found.shapes(t, "TopMetal1") & enclosing[0]).is_empty()


# SIZES AND PARTITIONS THE GENERATOR CAN'T DRAW
@pytest.mark.parametrize("change, says", [
    (dict(unit_side_um=4.995), "unit: side 4.995 um lies outside the 5 to 10 um"),
    (dict(unit_side_um=10.005), "unit: side 10.005 um lies outside the 5 to 10 um"),
    (dict(bridge_side_um=7.165), "bridge: half the side, 3.5825 um, is off the 0.005 um grid"),
    (dict(bridge_side_um=8.67), "bridge: side 8.67 um is more than 1.25 units"),
])
def test_size_past_the_generator_fails(tmp_path, change, says):
    path = tmp_path / "cdac_p.gds"
    with pytest.raises(SizeError, match=says):
        cdac.build(path, "p", _cdac(**change))
    assert not path.exists()


def test_sizes_at_both_ends_build(tmp_path):
    for side_um, bridge_um in ((5.0, 5.15), (10.0, 10.3)):
        cdac.build(tmp_path / f"cdac_{side_um:g}.gds", "n", _cdac(unit_side_um=side_um, bridge_side_um=bridge_um))


@pytest.mark.parametrize("partition", [(5, 5), (7, 3)])
def test_a_core_with_fillers_is_refused(tmp_path, partition):
    with pytest.raises(LayoutError, match="filler dummies"):
        cdac.build(tmp_path / "cdac_p.gds", "p", _cdac(*partition))


def test_an_unknown_side_fails(tmp_path):
    with pytest.raises(Exception, match="a CDAC side is one of p, n"):
        cdac.build(tmp_path / "cdac_q.gds", "q")
