"""Matched-group centroid tests."""

import pytest
import gdstk

from sapflat import centroid

LI1, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
LICON = (66, 44)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


class Drawing:
    """A toy leaf: devices whose pins run on metal 1 to one metal-2 strip a net."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = {}

    def pin(self, net, x, y, direction):
        """Put a contact stack on a pad at (x, y) and leave it for the net's strip."""
        box(self.cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box(self.cell, LI1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box(self.cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.pins.setdefault((net, direction), []).append((x, y))

    def finish(self, labelled):
        """Run each net's pins to a strip above or below the devices and label it."""
        for level, ((net, direction), points) in enumerate(sorted(self.pins.items())):
            y = 30 + level if direction > 0 else -30 - level
            for x, pad in points:
                box(self.cell, MET1, x - 0.15, min(pad, y) - 0.15, x + 0.15, max(pad, y) + 0.15)
                box(self.cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            xs = [x for x, _ in points]
            box(self.cell, MET2, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
            if net in labelled:
                self.cell.add(gdstk.Label(net, (xs[0], y), layer=69, texttype=5))

    def write(self, path, labelled, reverse=False):
        self.finish(labelled)
        if reverse:
            polygons = list(self.cell.polygons)[::-1]
            self.cell.remove(*self.cell.polygons)
            self.cell.add(*polygons)
        library = gdstk.Library()
        library.add(self.cell)
        library.write_gds(str(path))
        return path


def pnp_array(path, emitters, reverse=False):
    drawing = Drawing("q_array")
    for net, x, y in emitters:
        box(drawing.cell, centroid.PNP_MARK, x - 3, y - 3, x + 3, y + 3)
        box(drawing.cell, centroid.DIFF, x - 1, y - 1, x + 1, y + 1)
        drawing.pin(net, x, y, 1 if net == "A" else -1)
    return drawing.write(path, {"A", "QB"}, reverse)


def transistor(drawing, x, y, kind, gate, drain, source):
    """Draw a vertical gate across a diffusion, its drain pin on the left and source on the right."""
    if kind == "pmos":
        box(drawing.cell, centroid.NWELL, x - 2, y - 1, x + 2, y + 5)
    box(drawing.cell, centroid.DIFF, x - 1.2, y, x + 1.2, y + 4)
    box(drawing.cell, centroid.POLY, x - 0.25, y - 0.5, x + 0.25, y + 6)
    drawing.pin(gate, x, y + 5.6, 1)
    drawing.pin(drain, x - 0.8, y + 2, -1)
    drawing.pin(source, x + 0.8, y + 2, -1)


def input_stage(path, pair, load, reverse=False):
    drawing = Drawing("ea_input")
    for x, gate, drain in pair:
        transistor(drawing, x, 0, "pmos", gate, drain, "TAIL")
    for x, drain in load:
        transistor(drawing, x, -15, "nmos", "OUT1B", drain, "VSS")
    return drawing.write(path, {"INP", "INM", "OUT1", "OUT1B", "TAIL", "VSS"}, reverse)


def resistor(drawing, x, bottom, top):
    """Draw a vertical poly unit with its body between two heads."""
    box(drawing.cell, centroid.POLY, x - 0.5, 0, x + 0.5, 10)
    box(drawing.cell, centroid.POLY_RESISTOR, x - 0.5, 2, x + 0.5, 8)
    drawing.pin(bottom, x, 1, -1)
    drawing.pin(top, x, 9, 1)


def ratio_array(path, units, reverse=False):
    drawing = Drawing("r_ratio")
    for x, bottom, top in units:
        resistor(drawing, x, bottom, top)
    return drawing.write(path, {"B", "QB", "VREF", "TAP4", "TAP0", "RC", "VSS"}, reverse)


@pytest.mark.parametrize("reverse", [False, True])
def test_pnp_known_answer(tmp_path, reverse):
    # Q1 at the origin, two Q2 units whose centre is 4 um above it
    path = pnp_array(tmp_path / "q.gds", [("A", 0, 0), ("QB", -10, 4), ("QB", 10, 4)], reverse)
    assert centroid.measure(path) == {"q1_q2": pytest.approx(4.0)}


def test_pnp_both_orders(tmp_path):
    # exchanging the two sides, or the order of the units in the file, gives the same distance
    first = pnp_array(tmp_path / "a.gds", [("A", 0, 0), ("QB", 7, 0), ("QB", 7, 6)])
    second = pnp_array(tmp_path / "b.gds", [("QB", 7, 6), ("QB", 7, 0), ("A", 0, 0)])
    assert centroid.measure(first) == pytest.approx(centroid.measure(second))
    assert centroid.measure(first)["q1_q2"] == pytest.approx(((7 - 0) ** 2 + 3 ** 2) ** 0.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_input_stage_known_answer(tmp_path, reverse):
    # pair ABBA about x = 15; load AABB below it, its sides 20 um apart
    pair = [(0, "INP", "OUT1B"), (10, "INM", "OUT1"), (20, "INM", "OUT1"), (30, "INP", "OUT1B")]
    load = [(5, "OUT1B"), (15, "OUT1B"), (25, "OUT1"), (35, "OUT1")]
    path = input_stage(tmp_path / "e.gds", pair, load, reverse)
    distances = centroid.measure(path)
    assert distances["pair"] == pytest.approx(0.0, abs=1e-9)
    assert distances["load"] == pytest.approx(20.0)


def test_side_by_side_pair_is_far(tmp_path):
    pair = [(0, "INP", "OUT1B"), (10, "INP", "OUT1B"), (20, "INM", "OUT1"), (30, "INM", "OUT1")]
    load = [(5, "OUT1B"), (15, "OUT1"), (25, "OUT1"), (35, "OUT1B")]
    distances = centroid.measure(input_stage(tmp_path / "e.gds", pair, load))
    assert distances == {"pair": pytest.approx(20.0), "load": pytest.approx(0.0, abs=1e-9)}


@pytest.mark.parametrize("reverse", [False, True])
def test_resistors_weighed_by_their_share(tmp_path, reverse):
    # R_out: one unit at x = 0 in series with two parallel units at x = 6 and 12. The series
    # unit carries two thirds of the voltage, each parallel unit one third, so their weights are
    # 4/9, 1/9 and 1/9 and R_out's centre is at x = 3, where R1's two units centre too. The
    # dummy carries nothing, so R_c's centre is its one unit's.
    units = [(0, "VREF", "TAP4"), (6, "TAP4", "TAP0"), (12, "TAP0", "TAP4"),
             (-4, "B", "MID"), (10, "QB", "MID"), (16, "RC", "VSS"), (20, "VSS", "VSS")]
    path = ratio_array(tmp_path / "r.gds", units, reverse)
    distances = centroid.measure(path)
    assert distances["r1_rout"] == pytest.approx(0.0, abs=1e-9)
    assert distances["r1_rc"] == pytest.approx(13.0)


def test_main_prints_figures(tmp_path, capsys):
    path = pnp_array(tmp_path / "q.gds", [("A", 0, 0), ("QB", 5, 0)])
    assert centroid.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["q1_q2_um = 5.0000", "worst_um = 5.0000"]


def test_missing_file_fails(tmp_path, capsys):
    assert centroid.main([str(tmp_path / "none.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = pnp_array(tmp_path / "q.gds", [("A", 0, 0), ("QB", 5, 0)])
    data = path.read_bytes()
    path.write_bytes(data[:40] + bytes(range(256)) + data[300:])
    assert centroid.main([str(path)]) == 1
    (tmp_path / "text.gds").write_text("not a stream file\n")
    assert centroid.main([str(tmp_path / "text.gds")]) == 1


def test_missing_group_fails(tmp_path):
    path = pnp_array(tmp_path / "q.gds", [("A", 0, 0)])
    with pytest.raises(centroid.LayoutError, match="no device"):
        centroid.measure(path)


def test_unknown_cell_fails(tmp_path):
    path = pnp_array(tmp_path / "q.gds", [("A", 0, 0), ("QB", 5, 0)])
    with pytest.raises(centroid.LayoutError, match="no matched groups"):
        centroid.measure(path, "nokit_cell")


def test_stray_label_fails(tmp_path):
    drawing = Drawing("q_array")
    box(drawing.cell, centroid.PNP_MARK, -3, -3, 3, 3)
    box(drawing.cell, centroid.DIFF, -1, -1, 1, 1)
    drawing.pin("A", 0, 0, 1)
    drawing.cell.add(gdstk.Label("QB", (50, 50), layer=69, texttype=5))
    path = drawing.write(tmp_path / "q.gds", {"A"})
    with pytest.raises(centroid.LayoutError, match="lies on no"):
        centroid.measure(path)


def test_netlist_agrees(tmp_path):
    path = pnp_array(tmp_path / "q.gds", [("A", 0, 0), ("QB", 5, 0), ("QB", -5, 0)])
    netlist = tmp_path / "q.spice"
    netlist.write_text(".subckt q_array A QB VSS\n"
                       "X0 VSS VSS A__label0xt0 sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
                       "X1 VSS VSS QB__label1xt0 sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
                       "X2 VSS VSS QB sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
                       "R0 QB__label1xt0 QB 1.5\n.ends\n")
    assert centroid.measure(path, netlist=netlist) == {"q1_q2": pytest.approx(0.0, abs=1e-9)}


@pytest.mark.parametrize("lines, message", [
    ("X0 VSS VSS A m_pnp\nX1 VSS VSS QB m_pnp\n", "GDS holds 3 pnp devices and the netlist 2"),
    ("X0 VSS VSS A m_pnp\nX1 VSS VSS QB m_pnp\nX2 VSS VSS A m_pnp\n", "GDS gives 1 devices on A and the netlist 2"),
])
def test_netlist_disagrees(tmp_path, lines, message):
    path = pnp_array(tmp_path / "q.gds", [("A", 0, 0), ("QB", 5, 0), ("QB", -5, 0)])
    netlist = tmp_path / "q.spice"
    netlist.write_text(lines)
    with pytest.raises(centroid.LayoutError, match=message):
        centroid.measure(path, netlist=netlist)
    assert centroid.main([str(path), "--netlist", str(netlist)]) == 1


def test_missing_netlist_fails(tmp_path):
    path = pnp_array(tmp_path / "q.gds", [("A", 0, 0), ("QB", 5, 0)])
    assert centroid.main([str(path), "--netlist", str(tmp_path / "none.spice")]) == 1
