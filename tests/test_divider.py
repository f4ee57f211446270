"""The divider cell (gapass/cells/divider.py): a common-centroid row order for every count it can
centre and one clear error for those it cannot, the chain and dummies of devices(), and a layout
whose pins sit at the cell's top edge and whose drawing lists every device."""
import pytest

from gapass.cells import draw
from gapass.cells.divider import Divider, cc_order
from gapass.design import default_size, load_design

SIZE = default_size()


def moments(seq, kind):
    n = len(seq)
    pos = [2 * k - (n - 1) for k, c in enumerate(seq) if c == kind]   # twice the offset from the centre
    return sum(pos), sum(p * p for p in pos) / len(pos)


@pytest.mark.parametrize("nt,nb", [(a, b) for a in range(1, 9) for b in range(1, 9) if (a % 2 == 0 or b % 2 == 0)]
                         + [(12, 12), (10, 9)])
def test_order_is_common_centroid(nt, nb):
    seq = cc_order(nt, nb)
    assert len(seq) == nt + nb and seq.count("T") == nt and seq.count("B") == nb
    assert moments(seq, "T")[0] == 0 and moments(seq, "B")[0] == 0


def test_four_and_four_cancel_the_quadratic_gradient_too():
    seq = cc_order(4, 4)
    assert seq == "TBBTBTTB"
    assert moments(seq, "T")[1] == moments(seq, "B")[1]


@pytest.mark.parametrize("nt,nb", [(3, 3), (1, 1), (3, 5)])
def test_counts_it_cannot_centre_raise_one_clear_error(nt, nb):
    with pytest.raises(ValueError, match="common-centroid"):
        cc_order(nt, nb)


def test_devices_chain_and_dummies():
    p = load_design(SIZE)["divider"]
    devs = Divider(p).devices()
    nt, nb = int(p["n_top"]), int(p["n_bottom"])
    chain = [d for d in devs if not d.name.startswith("DD")]
    assert [d.name for d in chain] == [f"DT{k}" for k in range(1, nt + 1)] + [f"DB{k}" for k in range(1, nb + 1)]
    assert chain[0].nets[0] == "VOUT" and chain[-1].nets[1] == "VSS" and chain[nt - 1].nets[1] == "fb"
    for a, b in zip(chain, chain[1:]):
        assert a.nets[1] == b.nets[0]
    dummies = [d for d in devs if d.name.startswith("DD")]
    assert [d.name for d in dummies] == ["DD1", "DD2"]
    for d in devs:
        assert d.role == "divider" and d.kind == "rhigh" and (d.w, d.l) == tuple(map(float, (p["segment"]["w"], p["segment"]["l"])))
        assert d.nets[2] == "VSS"
    # one end and the substrate on VSS, the other end on a net nothing else touches (the kit's LVS
    # drops a device with every terminal on one net from the layout side only)
    for d in dummies:
        assert d.nets[0] == "VSS" and d.nets[1] != "VSS"
        assert sum(d.nets[1] in o.nets for o in devs) == 1
    order = Divider(p).order()
    assert order[0] == "DD1" and order[-1] == "DD2" and sorted(order) == sorted(d.name for d in devs)


def _shapes(cell, layer):
    li = cell.layout().find_layer(*draw.LAYERS[layer])
    if li is None:
        return []
    it = cell.begin_shapes_rec(li)
    out = []
    while not it.at_end():
        b = it.shape().bbox().transformed(it.trans())
        out.append(draw.Rect(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
        it.next()
    return out


@pytest.mark.parametrize("nt,nb", [(4, 4), (3, 2), (2, 3), (1, 2), (2, 2)])
def test_layout_pins_at_the_top_edge_and_every_device_drawn(nt, nb):
    p = dict(load_design(SIZE)["divider"], n_top=nt, n_bottom=nb)
    ly = draw.new_layout()
    div = Divider(p)
    blk = div.layout(ly)
    key = lambda d: (d.name, d.kind, d.nets, d.w, d.l)
    assert sorted(map(key, blk.devices)) == sorted(map(key, div.devices()))
    assert {q.net for q in blk.pins} == {"VOUT", "fb", "VSS"}
    top = blk.cell.dbbox().top
    m2 = _shapes(blk.cell, "Metal2")
    for q in blk.pins:
        assert q.layer == "Metal2" and q.pad.w >= 0.5 - 1e-9 and abs(q.pad.y2 - top) < 1e-6
        assert q.pad.x1 - 1e-6 <= q.x - q.width / 2 and q.x + q.width / 2 <= q.pad.x2 + 1e-6
        # nothing else on Metal2 in the pad's column at or above the pad
        others = [r for r in m2 if r.x1 < q.pad.x2 and q.pad.x1 < r.x2 and r.y2 > q.pad.y1 + 1e-6
                  and abs(r.x1 - q.pad.x1) + abs(r.y1 - q.pad.y1) > 1e-6]
        assert not others, (q.net, others)


def test_stretch_draws_one_segment_long_and_keeps_the_schematic():
    p = load_design(SIZE)["divider"]
    ly = draw.new_layout()
    div = Divider(p)
    blk = div.layout(ly, stretch={"DT2": 1.2})
    assert blk.devices == div.devices()
    heights = {c.name: c.dbbox().height() for c in ly.each_cell() if c.name.startswith("rhigh_")}
    assert heights["rhigh_dt2"] == pytest.approx(heights["rhigh_dt1"] + 0.2 * float(p["segment"]["l"]), abs=0.01)
    with pytest.raises(ValueError):
        div.layout(draw.new_layout(), stretch={"DX9": 1.2})
