import random

import gdstk
import pytest

from hewfet import cells, gds
from hewfet.checks import contacts
from hewfet.checks.contacts import FITS, ContactError, check, load, report
from hewfet.geometry import Cell, Polygon, Rect

CUT = 170
STRAP = "diffusion 0.42 um high holds one cut; two need 0.63 um (licon.2, licon.5a)"


def write(tmp_path, *drawn: Cell):
    path = tmp_path / f"{drawn[0].name}.gds"
    gds.write(list(drawn), path)
    return path


def result(tmp_path, cell: Cell):
    return check(load(write(tmp_path, cell)))


def reasons(tmp_path, cell: Cell) -> list[str]:
    return [single.reason for single in result(tmp_path, cell).singles]


def licon(cell: Cell, x: int, y: int) -> None:
    cell.rect("licon1", x, y, x + CUT, y + CUT)


def strip(width: int, height: int, cuts: int = 1, name: str = "strip") -> Cell:
    """n diffusion from (0, 0) with cuts stacked up its left side and an li1 strap well past it."""
    cell = Cell(name)
    cell.rect("diff", 0, 0, width, height)
    cell.rect("nsdm", -130, -130, width + 130, height + 130)
    for k in range(cuts):
        licon(cell, 60, 50 + k * 360)
    cell.rect("li1", -200, -200, width + 200, height + 200)
    return cell


# ONE CUT OR TWO
def test_node_with_two_cuts_is_not_listed(tmp_path):
    found = result(tmp_path, strip(290, 770, cuts=2))
    assert (found.joints, found.singles) == (1, [])
    assert "Every joint has two or more cuts." in report([found])


def test_node_with_one_cut_is_listed_with_its_reason(tmp_path):
    found = result(tmp_path, strip(290, 420))
    assert found.joints == 1
    [single] = found.singles
    assert (single.layer, single.node, single.reason) == ("ndiff", "internal", STRAP)
    assert "| ndiff | internal | 0.145, 0.135 | " + STRAP + " |" in report([found])


def test_strip_on_its_side_is_measured_across_x(tmp_path):
    cell = Cell("side")
    cell.rect("diff", 0, 0, 420, 290)
    licon(cell, 50, 60)
    cell.rect("li1", -200, -200, 620, 490)
    assert reasons(tmp_path, cell) == [STRAP.replace("high", "wide")]


def test_layout_with_no_cuts(tmp_path):
    cell = Cell("bare")
    cell.rect("li1", 0, 0, 1000, 170)
    cell.rect("met1", 0, -240, 1000, 240)
    found = result(tmp_path, cell)
    assert (found.joints, found.singles) == (0, [])
    assert "## bare\n\nThe cell has no cuts.\n" in report([found])


@pytest.mark.parametrize("height, expected", [
    (630, FITS),
    (625, "diffusion 0.625 um high holds one cut; two need 0.63 um (licon.2, licon.5a)"),
])
def test_strip_just_wide_enough_for_two(tmp_path, height, expected):
    assert reasons(tmp_path, strip(290, height)) == [expected]


# GATE CLEARANCE AND OVERLAP
def gated(cut_x: int, gates: list[int], length: int) -> Cell:
    cell = Cell("gated")
    cell.rect("diff", 0, 0, length, 270)
    for x in gates:
        cell.rect("poly", x, -150, x + 150, 420)
    licon(cell, cut_x, 50)
    cell.rect("li1", 0, -100, length, 370)
    return cell


@pytest.mark.parametrize("between, expected", [
    (320, "diffusion 0.32 um wide holds one cut; two need 0.67 um (licon.2, licon.11)"),
    (665, "diffusion 0.665 um wide holds one cut; two need 0.67 um (licon.2, licon.11)"),
    (670, FITS),
])
def test_node_between_gates(tmp_path, between, expected):
    cell = gated(220, [0, 150 + between], 300 + between)
    assert reasons(tmp_path, cell) == [expected]


def test_node_between_diffusion_end_and_gate(tmp_path):
    # 0.27 um across leaves no room for licon.5c there, so it binds at the end
    cell = gated(60, [310], 460)
    assert reasons(tmp_path, cell) == [
        "diffusion 0.31 um wide holds one cut; two need 0.66 um (licon.2, licon.11, licon.5c)"]


def test_crossed_pieces_limit_by_their_overlap(tmp_path):
    cell = Cell("crossed")
    cell.rect("diff", 0, 0, 1000, 290)
    licon(cell, 415, 60)
    cell.rect("li1", 355, -200, 645, 1000)
    assert reasons(tmp_path, cell) == ["diffusion under li1 leaves 0.29 um wide for cuts; two need 0.53 um (licon.2)"]


# GATE CONTACT, MCON AND VIA
def poly_pad(height: int, cuts: int) -> Cell:
    cell = Cell("pad")
    cell.rect("poly", 0, 0, 270, height)
    for k in range(cuts):
        licon(cell, 50, 80 + k * 360)
    cell.rect("li1", -200, -200, 470, height + 200)
    return cell


@pytest.mark.parametrize("height, expected", [
    (400, "poly 0.4 um high holds one cut; two need 0.69 um (licon.2, licon.8a)"),
    (685, "poly 0.685 um high holds one cut; two need 0.69 um (licon.2, licon.8a)"),
    (690, FITS),
])
def test_gate_contact(tmp_path, height, expected):
    assert reasons(tmp_path, poly_pad(height, 1)) == [expected]


def test_gate_contact_with_two_cuts(tmp_path):
    found = result(tmp_path, poly_pad(690, 2))
    assert (found.joints, found.singles) == (1, [])


def mcon_cell(li1: tuple[int, int], met1: tuple[int, int]) -> Cell:
    """One mcon at the origin in li1 and met1 pads of the given width and height, centred on it."""
    cell = Cell("mcon")
    cell.rect("mcon", -85, -85, 85, 85)
    for layer, (width, height) in (("li1", li1), ("met1", met1)):
        cell.rect(layer, -width // 2, -height // 2, width // 2, height // 2)
    return cell


def test_mcon_short_met1(tmp_path):
    cell = mcon_cell((1000, 1000), (230, 400))
    assert reasons(tmp_path, cell) == ["met1 0.4 um high holds one cut; two need 0.65 um (ct.2, m1.5)"]


def test_mcon_names_the_lower_piece_when_both_fall_short(tmp_path):
    cell = mcon_cell((170, 400), (230, 400))
    assert reasons(tmp_path, cell) == ["li1 0.4 um high holds one cut; two need 0.53 um (ct.2)"]


@pytest.mark.parametrize("height, expected", [
    (400, "met1 0.4 um high holds one cut; two need 0.64 um (via.2, via1.5a)"),
    (635, "met1 0.635 um high holds one cut; two need 0.64 um (via.2, via1.5a)"),
    (640, FITS),
])
def test_via(tmp_path, height, expected):
    cell = Cell("via")
    cell.rect("via", -75, -200, 75, -50)
    cell.rect("met1", -130, -285, 130, height - 285)
    cell.rect("met2", -500, -500, 500, 1000)
    assert reasons(tmp_path, cell) == [expected]


def test_placed_cells_are_flattened(tmp_path):
    library = gds.to_library([strip(290, 420)])
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(library["strip"], (1.0, 2.0)))
    library.add(top)
    path = tmp_path / "top.gds"
    library.write_gds(str(path))
    found = check(load(path, "top"))
    assert [(single.place, single.reason) for single in found.singles] == [((2290, 4270), STRAP)]


# NETS AND ORDER
def test_nodes_are_named_by_port_labels(tmp_path):
    cell = Cell("nets")
    for x in (1000, 0):
        cell.rect("diff", x, 0, x + 290, 420)
        licon(cell, x + 60, 50)
        cell.rect("li1", x, -100, x + 290, 520)
    for y in (-60, 300):
        cell.rect("mcon", 1060, y, 1230, y + CUT)
    cell.pin("VGND", Rect("met1", 1000, -200, 1290, 600), "INOUT", "GROUND")
    found = result(tmp_path, cell)
    assert found.joints == 3
    assert [(single.node, single.place) for single in found.singles] == [("internal", (290, 270)),
                                                                         ("VGND", (2290, 270))]


# FAILURES
def test_missing_file_fails(tmp_path):
    with pytest.raises(ContactError, match="no such GDS file"):
        load(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(ContactError, match="gdstk cannot read it"):
        load(path)


def test_two_top_cells_fail(tmp_path):
    path = write(tmp_path, strip(290, 420, name="one"), strip(290, 420, name="two"))
    with pytest.raises(ContactError, match=r"exactly one top cell, has 2 \(one, two\)"):
        load(path)


def test_file_without_cells_fails(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library("empty").write_gds(str(path))
    with pytest.raises(ContactError, match=r"exactly one top cell, has 0 \(none\)"):
        load(path)


def test_wrong_top_cell_fails(tmp_path):
    with pytest.raises(ContactError, match="top cell is strip, not other"):
        load(write(tmp_path, strip(290, 420)), "other")


def test_cut_that_is_no_rectangle_fails(tmp_path):
    cell = strip(290, 420, cuts=0)
    cell.add(Polygon("licon1", ((60, 50), (230, 50), (230, 220), (145, 220), (145, 300), (60, 300))))
    with pytest.raises(ContactError, match="licon1 polygon at .* is not a rectangle"):
        load(write(tmp_path, cell))


def test_overlapping_cuts_that_form_no_rectangle_fail(tmp_path):
    cell = strip(290, 420)
    licon(cell, 100, 100)
    with pytest.raises(ContactError, match="form no rectangle"):
        load(write(tmp_path, cell))


def test_cut_with_nothing_under_it_fails(tmp_path):
    cell = Cell("open")
    licon(cell, 0, 0)
    cell.rect("li1", -100, -100, 270, 270)
    with pytest.raises(ContactError, match="has no diff or tap or poly piece"):
        check(load(write(tmp_path, cell)))


def test_command_fails_on_a_missing_cell(tmp_path, capsys):
    assert contacts.main(["--gds", str(tmp_path), "--out", str(tmp_path / "contacts.md")]) == 1
    assert "hewfet_xor_xnor_1.gds: no such GDS file" in capsys.readouterr().err
    assert not (tmp_path / "contacts.md").exists()


# THE LIBRARY
def test_report_of_the_library(tmp_path):
    folder = tmp_path / "gds"
    for name in cells.NAMES:
        gds.write([cells.build(name)], folder / f"{name}.gds")
    out = tmp_path / "contacts.md"
    assert contacts.main(["--gds", str(folder), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(f"Generated by {contacts.GENERATOR}; do not edit.\n")
    for name in cells.NAMES:
        assert f"\n## {name}\n" in text

    xor = text.split("\n## hewfet_xor_xnor_1\n")[1].split("\n## ")[0]
    rows = [line for line in xor.splitlines() if line.startswith("| ndiff ")]
    assert len(rows) == 6
    assert all(row.endswith(f"| {STRAP} |") for row in rows)

    contacts.main(["--gds", str(folder), "--out", str(tmp_path / "again.md")])
    assert (tmp_path / "again.md").read_bytes() == out.read_bytes()
