"""The layout's leaf cells on their own (the PCell library only, no DRC/LVS run): the guard ring is a
closed tap loop with its ties as pins; the EA and its bias come as one block inside a substrate
ring with the PMOS inside an N-well ring; matched groups keep their order and one orientation;
the dummies are in the schematic of record, tied off the way the kit's LVS can match."""
import klayout.db as db
import pytest

from gapass.cells import draw
from gapass.cells.ea import ErrorAmp
from gapass.cells.guard_ring import GuardRing
from gapass.design import default_size
from gapass.ldo import Ldo

SIZE = default_size()


def region(cell, layer):
    ly = cell.layout()
    li = ly.find_layer(*draw.LAYERS[layer])
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


def inside(outer, inner):
    return outer.contains(inner.p1) and outer.contains(inner.p2)


def um_box(r):
    return db.Box(draw.um(r.x1), draw.um(r.y1), draw.um(r.x2), draw.um(r.y2))


@pytest.fixture(scope="module")
def ly():
    return draw.new_layout()


@pytest.fixture(scope="module")
def ea(ly):
    devs = Ldo(SIZE).devices()
    blk = ErrorAmp(Ldo(SIZE).p["ea"]).layout(ly, [d for d in devs if d.role in ("ea", "bias")])
    return blk, devs


@pytest.mark.parametrize("kind,net", [("p", "VSS"), ("n", "VIN")])
def test_guard_ring_is_a_closed_tap_loop(ly, kind, net):
    inner = draw.Rect(0.0, 0.0, 12.0, 5.0)
    ring = GuardRing(kind, net)
    blk = ring.layout(ly, f"ring_{kind}", inner)
    assert ring.devices() == [] and blk.devices == []
    act = region(blk.cell, "Activ")
    assert act.count() == 1 and act.holes().count() == 1        # one closed loop
    assert inside(act.holes().bbox(), um_box(inner))          # around the region, clear of it
    assert (region(blk.cell, "Metal1") ^ act).is_empty()       # Metal1 on the whole loop
    assert region(blk.cell, "Cont").count() > 100
    if kind == "p":
        assert (act - region(blk.cell, "pSD")).is_empty() and region(blk.cell, "NWell").is_empty()
    else:
        assert region(blk.cell, "pSD").is_empty()
        assert inside(region(blk.cell, "NWell").bbox(), act.bbox())
        assert blk.nwell and blk.marks["outer"] == blk.nwell[0]
    assert len(blk.pins) == 2 and {p.net for p in blk.pins} == {net}
    for p in blk.pins:                                         # ties: pads on the ring's Metal1
        assert p.layer == "Metal1" and (db.Region(um_box(p.pad)) - act).is_empty()
    assert blk.marks["outer"].x1 == pytest.approx(inner.x1 - ring.outset(), abs=0.006)


def test_ea_and_bias_sit_inside_a_substrate_ring_and_the_pmos_inside_an_nwell_ring(ly, ea):
    blk, devs = ea
    kids = {ly.cell(i).name: ly.cell(i) for i in blk.cell.each_child_cell()}
    row, sub, nw = kids["ea_row"], kids["ea_sub_ring"], kids["ea_nwell_ring"]
    hole = region(sub, "Activ").holes()
    assert hole.count() == 1 and inside(hole.bbox(), row.dbbox().to_itype(ly.dbu))
    assert inside(hole.bbox(), region(nw, "NWell").bbox())
    pact = region(row, "Activ") & region(row, "NWell")         # PMOS devices and their taps
    ring_hole = region(nw, "Activ").holes()
    assert not pact.is_empty() and (pact - ring_hole).is_empty()
    assert (region(blk.cell, "NWell") & region(sub, "Activ")).is_empty()
    # the ties are pins (two a ring), their pads on the ring's own tap
    for ring, net in ((sub, "VSS"), (nw, "VIN")):
        act = region(ring, "Activ")
        ties = [p for p in blk.pins if (db.Region(um_box(p.pad)) - act).is_empty()]
        assert len(ties) == 2 and {p.net for p in ties} == {net}
    # the tiler's check: the block draws exactly the EA's and the bias's devices
    assert sorted(d.name for d in blk.devices) == sorted(d.name for d in devs if d.role in ("ea", "bias"))


def units(ly, cell_name):
    cell = ly.cell(cell_name)
    insts = sorted(cell.each_inst(), key=lambda i: i.dbbox().left)
    return [i.cell.name.split("_", 1)[1].upper() for i in insts], [i.trans.is_mirror() for i in insts]


def test_matched_groups_keep_their_order_and_one_orientation(ly, ea):
    blk, _devs = ea
    names, mirrored = units(ly, "grp_ead1_ea2_ea1_ead2")
    assert names == ["EAD1", "EA2", "EA1", "EA1", "EA2", "EAD2"] and not any(mirrored)
    names, mirrored = units(ly, "grp_ead3_eat_bn1_ead4")
    assert names == ["EAD3"] + ["EAT"] * 3 + ["BN1"] + ["EAT"] * 4 + ["EAD4"] and not any(mirrored)
    for pair in (("EA3", "EA5"), ("EA4", "EA6"), ("EA7", "EA8"), ("EAS1", "EAS2"), ("EA7C", "EA8C"),
                 ("EAB1", "EAB2"), ("BP", "BP1")):
        names, mirrored = units(ly, "grp_" + "_".join(n.lower() for n in pair))
        assert names == list(pair) and not any(mirrored)
    row = ly.cell("ea_row")
    assert not any(i.trans.is_mirror() for i in row.each_inst() if i.cell.name.startswith("grp_"))


def test_dummies_are_in_the_schematic_tied_off_not_shorted():
    devs = {d.name: d for d in Ldo(SIZE).devices()}
    for name, like in (("EAD1", "EA2"), ("EAD2", "EA2"), ("EAD3", "EAT"), ("EAD4", "EAT")):
        d, n = devs[name], devs[like]
        assert d.role == "ea" and d.kind == n.kind == "nmos"
        assert d.nets == ("VIN", "VSS", "VIN", "VSS")           # gate = body (off), drain = source
        assert (d.w, d.l, d.ng, d.m) == (n.w / n.ng, n.l, 1, 1)
