import klayout.db as db
import pytest

from uccelldecks import cdl
from uccelldecks.cells import RELEASES
from uccelldecks.layout import build, lef
from uccelldecks.layout.canvas import Canvas, LayoutError

INVERTER = """\
.SUBCKT uc_inv_test Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* one inverter
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w={nmos} l=0.13u ng=1
.ENDS
"""


def inverter(tmp_path, nmos="640n"):
    path = tmp_path / "uc_inv_test.cdl"
    path.write_text(INVERTER.format(nmos=nmos))
    return cdl.read(path)["uc_inv_test"]


def region(canvas, layer, nets=None):
    found = db.Region()
    for shape in canvas.shapes:
        if shape.layer == layer and (nets is None or shape.net in nets):
            found.insert(db.Box(*shape.box))
    return found.merged()


def drawn_inverter(tmp_path):
    canvas = Canvas(inverter(tmp_path), sites=4)
    canvas.frame()

    # both rows and their ties
    lower = canvas.strip("n", 200, 480, ["Y", "MN1", "VSS"])
    upper = canvas.strip("p", 200, 3300, ["Y", "MP1", "VDD"])
    canvas.tie(upper, lower)
    canvas.join_gates("MP1", "MN1")
    x, y = canvas.gate_contact("MN1", y=1900)

    # pins
    canvas.pin("A", (x - 150, y - 150, x + 150, y + 150))
    x, (bottom, top) = lower.column("Y")
    canvas.pin("Y", (x - 80, bottom + 70, x + 80, top - 70))

    # an inner net and Metal2
    canvas.add("m1", (1300, 1500, 1460, 2100), "n1")
    canvas.m2("n1", [(1380, 1800), (1380, 2600)])
    canvas.m2("Y", [(350, 1000), (1000, 1000)])
    canvas.close()
    return canvas


def read_lef(text):
    pins, rectangles = {}, {}
    owner = layer = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = words[1]
            pins[owner] = {}
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] in ("DIRECTION", "USE"):
            pins[owner][words[0]] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            box = db.Box(*(round(float(value) * 1000) for value in words[1:5]))
            rectangles.setdefault((owner, layer), db.Region()).insert(box)
    return pins, rectangles


def test_cdl_reads_two_devices(tmp_path):
    circuit = inverter(tmp_path)
    assert circuit.name == "uc_inv_test"
    assert circuit.ports == ["Y", "A", "VDD", "VSS"]
    assert circuit.directions == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert circuit.devices == {
        "MP1": cdl.Device("MP1", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", 1000, 130),
        "MN1": cdl.Device("MN1", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", 640, 130),
    }
    assert [device.kind for device in circuit.devices.values()] == ["p", "n"]
    assert circuit.terminals("Y") == [("MP1", "drain"), ("MN1", "drain")]


@pytest.mark.parametrize("text, message", [
    (".SUBCKT c A B\nMN1 A B A A sg13_lv_nmos l=130n\n.ENDS\n", "without w and l"),
    (".SUBCKT c A B\nMN1 A B A A sg13_lv_nmos w=640n\n.ENDS\n", "without w and l"),
    (".SUBCKT c A B\nR1 A B 1k\n.ENDS\n", "unparsed line"),
    ("* no cell here\n", "no subcircuit"),
])
def test_cdl_refuses(tmp_path, text, message):
    path = tmp_path / "bad.cdl"
    path.write_text(text)
    with pytest.raises(cdl.CdlError, match=message):
        cdl.read(path)


@pytest.mark.parametrize("spread", [{"*": 40}, {"MN1": 40}])
def test_strip_places_contacts_and_gate(tmp_path, spread):
    canvas = Canvas(inverter(tmp_path), sites=4)
    strip = canvas.strip("n", 200, 480, ["Y", "MN1", "VSS"], spread)
    gate = 200 + 70 + 160 + 110 + 40
    assert strip.x == {"Y": [200 + 70 + 80], "VSS": [gate + 130 + 110 + 40 + 80]}
    assert strip.gates == {"MN1": (gate, gate + 130, 640)}
    assert strip.right == gate + 130 + 110 + 40 + 160 + 70

    # drawn contacts and gate
    contacts = sorted({shape.box[0] for shape in canvas.shapes if shape.layer == "ndc"})
    assert contacts == [200 + 70, gate + 130 + 110 + 40]
    assert [shape.box for shape in canvas.shapes if shape.layer == "nmos"] == [(gate, 480, gate + 130, 480 + 640)]


def test_fingers_in_two_strips_share_the_width(tmp_path):
    canvas = Canvas(inverter(tmp_path), sites=8)
    upper = canvas.strip("n", 200, 1900, ["Y", "MN1.1", "VSS"], fingers={"MN1": 2})
    lower = canvas.strip("n", 200, 480, ["Y", "MN1.2", "VSS"], fingers={"MN1": 2})
    assert upper.gates["MN1.1"][2] == lower.gates["MN1.2"][2] == 320


def test_fingers_off_the_grid_refused(tmp_path):
    canvas = Canvas(inverter(tmp_path, nmos="155n"), sites=8)
    with pytest.raises(LayoutError, match="does not split into 2 fingers"):
        canvas.strip("n", 200, 480, ["Y", "MN1.1", "VSS"], fingers={"MN1": 2})


@pytest.mark.parametrize("net", ["Y", "VSS"])
def test_column_metal_as_drawn(tmp_path, net):
    canvas = Canvas(inverter(tmp_path), sites=4)
    strip = canvas.strip("n", 200, 480, ["Y", "MN1", "VSS"])
    x, bottom, top = strip.metal(net)
    assert (x - 80, bottom, x + 80, top) in [shape.box for shape in canvas.shapes if shape.layer == "m1"]


@pytest.mark.parametrize("kind, y, count, contacts", [
    ("n", 480, 1, [(1050, 1210)]),
    ("n", 480, 2, [(710, 870), (1050, 1210)]),
    ("p", 3300, 1, [(2370, 2530)]),
    ("p", 3300, 9, [(2370, 2530), (2710, 2870), (3050, 3210)]),
])
def test_short_column_faces_the_other_row(tmp_path, kind, y, count, contacts):
    items = ["Y", "MN1", "VSS"] if kind == "n" else ["Y", "MP1", "VDD"]
    canvas = Canvas(inverter(tmp_path, nmos="800n"), sites=4)
    strip = canvas.strip(kind, 200, y, items, short={"Y": count})
    x = strip.x["Y"][0]
    drawn = sorted((box[1], box[3]) for box in (shape.box for shape in canvas.shapes if shape.layer.endswith("dc"))
                   if box[0] == x - 80)
    assert drawn == contacts

    # the column's Metal1 follows its contacts, and the other column keeps its centred stack
    _, bottom, top = strip.metal("Y")
    assert (bottom, top) == (contacts[0][0] - 50, contacts[-1][1] + 50)
    assert (x - 80, bottom, x + 80, top) in [shape.box for shape in canvas.shapes if shape.layer == "m1"]
    other = items[2]
    assert strip.metal(other) == canvas.strip(kind, 200, y, items, draw=False).metal(other)


def offset_fingers(tmp_path, shift):
    canvas = Canvas(inverter(tmp_path), sites=8)
    canvas.strip("n", 200, 1900, ["Y", "MN1.1", "VSS"], fingers={"MN1": 2})
    canvas.strip("n", 200 + shift, 480, ["Y", "MN1.2", "VSS"], fingers={"MN1": 2})
    return canvas


@pytest.mark.parametrize("bend, refused", [(930, True), (935, False), (1765, False), (1770, True)])
def test_offset_gates_join_on_a_bar(tmp_path, bend, refused):
    canvas = offset_fingers(tmp_path, 140)
    with pytest.raises(LayoutError, match="do not share a gate line"):
        canvas.join_gates("MN1.1", "MN1.2")
    if refused:
        with pytest.raises(LayoutError, match="comes near their diffusion"):
            canvas.join_gates("MN1.1", "MN1.2", bend=bend)
        return
    canvas.join_gates("MN1.1", "MN1.2", bend=bend)
    left = canvas.gate_x("MN1.1")[1].gates["MN1.1"][0]
    bar = db.Region(db.Box(left, bend - 65, left + 140 + 130, bend + 65))
    assert (bar - region(canvas, "poly", {"A"})).is_empty()


def test_contact_on_a_wire_takes_no_pad(tmp_path):
    canvas = Canvas(inverter(tmp_path), sites=4)
    canvas.strip("n", 200, 480, ["Y", "MN1", "VSS"])
    x, y = canvas.gate_contact("MN1", y=1400, metal_pad=False)
    assert [shape.box for shape in canvas.shapes if shape.layer == "m1"][-1] == (x - 130, y - 80, x + 130, y + 80)


def test_contact_on_a_vertical_wire_takes_its_endcaps_along_it(tmp_path):
    canvas = Canvas(inverter(tmp_path), sites=4)
    canvas.strip("n", 200, 480, ["Y", "MN1", "VSS"])
    x, y = canvas.gate_contact("MN1", y=1400, metal_pad=False, endcaps="y")
    assert [shape.box for shape in canvas.shapes if shape.layer == "m1"][-1] == (x - 80, y - 130, x + 80, y + 130)


@pytest.mark.parametrize("dx, jog", [(300, False), (1100, True)])
def test_bare_line_from_a_wide_gate(tmp_path, dx, jog):
    path = tmp_path / "uc_keeper_test.cdl"
    path.write_text(INVERTER.replace("uc_inv_test", "uc_keeper_test").format(nmos="150n").replace(
        "l=0.13u", "l=1.00u"))
    canvas = Canvas(cdl.read(path)["uc_keeper_test"], sites=8)
    canvas.strip("n", 200, 480, ["Y", "MN1", "VSS"])
    left, right, width = canvas.strips[0].gates["MN1"]
    end = 480 + width + 180
    x, y = canvas.gate_contact("MN1", y=end + 180 + 150, dx=left + dx - (left + right) // 2, bend=end, narrow=True)

    # a line Gat_a wide from the gate's end up to the pad, and a jog along the end only from outside the gate
    assert (db.Region(db.Box(x - 65, end, x + 65, y)) - region(canvas, "poly", {"A"})).is_empty()
    assert not (db.Region(db.Box(x - 66, end, x + 66, y - 150)) - region(canvas, "poly", {"A"})).is_empty()
    jogs = [shape for shape in canvas.shapes if shape.layer == "poly" and shape.box[1] == end - 65]
    assert bool(jogs) == jog


def test_strip_refuses_wrong_neighbours(tmp_path):
    canvas = Canvas(inverter(tmp_path), sites=4)
    with pytest.raises(LayoutError, match="MN1 joins Y and VSS"):
        canvas.strip("n", 200, 480, ["Y", "MN1", "A"])


def test_strip_refuses_wrong_kind(tmp_path):
    canvas = Canvas(inverter(tmp_path), sites=4)
    with pytest.raises(LayoutError, match="MN1 is not p"):
        canvas.strip("p", 200, 3300, ["Y", "MN1", "VSS"])


@pytest.mark.parametrize("width, gap", [("200n", 140), ("300n", 110), ("640n", 110)])
def test_contact_to_narrow_gate(tmp_path, width, gap):
    canvas = Canvas(inverter(tmp_path, nmos=width), sites=4)
    strip = canvas.strip("n", 200, 480, ["Y", "MN1", "VSS"])
    left, right = strip.gates["MN1"][:2]
    contacts = [shape.box for shape in canvas.shapes if shape.layer == "ndc"]
    assert {max(left - box[2], box[0] - right) for box in contacts} == {gap}


def test_narrow_gate_steps_diffusion_back(tmp_path):
    canvas = Canvas(inverter(tmp_path, nmos="200n"), sites=4)
    strip = canvas.strip("n", 200, 480, ["Y", "MN1", "VSS"])
    left, right = strip.gates["MN1"][:2]
    diffusion = region(canvas, "ndiff")

    # gate width for 0.07 um either side of the gate
    step = db.Region(db.Box(left - 70, 480, right + 70, 480 + 200))
    assert (step - diffusion).is_empty()
    above = db.Region(db.Box(left - 70, 480 + 200, right + 70, 480 + 300))
    assert (above & diffusion).is_empty()

    # full contact height beyond the step
    assert (db.Region(db.Box(200, 480, left - 70, 480 + 300)) - diffusion).is_empty()
    assert (db.Region(db.Box(right + 70, 480, strip.right, 480 + 300)) - diffusion).is_empty()


@pytest.mark.parametrize("y, refused", [(520, True), (530, False), (3250, False), (3260, True)])
def test_metal2_edge_keepout(tmp_path, y, refused):
    canvas = Canvas(inverter(tmp_path), sites=4)
    if refused:
        with pytest.raises(LayoutError, match="keep-out"):
            canvas.m2("n1", [(500, y), (1500, y)])
    else:
        canvas.m2("n1", [(500, y), (1500, y)])
        assert [shape.box for shape in canvas.shapes] == [(400, y - 100, 1600, y + 100)]


@pytest.mark.parametrize("island, refused", [
    ((2090, 3000), True),
    ((2100, 3000), False),
    ((6000, 7510), True),
    ((6000, 7500), False),
])
def test_island_window(tmp_path, island, refused):
    canvas = Canvas(inverter(tmp_path), sites=20)
    if refused:
        with pytest.raises(LayoutError, match="outside the window"):
            canvas.frame(island=island)
    else:
        canvas.frame(island=island)
        assert canvas.island == (island[0], 390, island[1], 1590)


def test_vddh_well_cut_back_over_island(tmp_path):
    canvas = Canvas(inverter(tmp_path), sites=20)
    canvas.frame(island=(2100, 3000))
    expected = db.Region(db.Box(-240, 1750, 9600 + 240, 4170)) - db.Region(db.Box(2100 - 1800, 1750, 3000 + 1800, 3390))
    assert (region(canvas, "nwell", {"VDD"}) ^ expected).is_empty()
    assert (region(canvas, "nwell", {"VDDL"}) ^ db.Region(db.Box(2100, 390, 3000, 1590))).is_empty()


def test_lef_macro(tmp_path):
    canvas = drawn_inverter(tmp_path)
    text = lef.write(canvas)
    lines = [line.strip() for line in text.splitlines()]
    assert "MACRO uc_inv_test" in lines
    assert "SIZE 1.920 BY 3.780 ;" in lines
    assert "SITE CoreSite ;" in lines
    assert "CLASS CORE ;" in lines

    # pins
    pins, rectangles = read_lef(text)
    assert pins == {
        "Y": {"DIRECTION": "OUTPUT", "USE": "SIGNAL"},
        "A": {"DIRECTION": "INPUT", "USE": "SIGNAL"},
        "VDD": {"DIRECTION": "INOUT", "USE": "POWER"},
        "VSS": {"DIRECTION": "INOUT", "USE": "GROUND"},
    }
    assert list(pins) == canvas.circuit.ports
    for port in canvas.circuit.ports:
        assert (rectangles[(port, "Metal1")] ^ region(canvas, "m1", {port})).is_empty()

    # a signal pin's Metal2 is part of the pin
    assert not region(canvas, "m2", {"Y"}).is_empty()
    assert (rectangles[("Y", "Metal2")] ^ region(canvas, "m2", {"Y"})).is_empty()
    assert ("A", "Metal2") not in rectangles

    # obstructions
    assert (rectangles[("OBS", "Metal1")] ^ region(canvas, "m1", {"n1"})).is_empty()
    assert (rectangles[("OBS", "Metal2")] ^ region(canvas, "m2", {"n1"})).is_empty()


def test_tcl_script(tmp_path):
    canvas = drawn_inverter(tmp_path)
    lines = build.tcl(canvas).splitlines()
    assert lines[0].startswith("# generated by uccelldecks build")
    labels = [line.split()[1] for line in lines if line.startswith("label ")]
    assert labels == ["Y", "A", "VDD", "VSS"]
    assert [line for line in lines if line.startswith("port make")] == [f"port make {number}" for number in range(1, 5)]
    assert "property FIXED_BBOX {0 0 1.920 3.780}" in lines


@pytest.mark.parametrize("cells, names", [
    ("core", RELEASES["core"]),
    ("uc_pgen2_x1,uc_lcfff_x1", ["uc_pgen2_x1", "uc_lcfff_x1"]),
    ("uc_lcfff_x1,", ["uc_lcfff_x1"]),
])
def test_expand(cells, names):
    assert build.expand(cells) == names


def test_unknown_cell_builds_nothing(tmp_path, monkeypatch, capsys):
    built = []
    monkeypatch.setattr(build, "build_cell", lambda name, out: built.append(name))
    assert build.build_cells("uc_pgen2_x1,uc_none_x1", tmp_path / "out") == 2
    assert built == []
    assert not (tmp_path / "out").exists()
    assert "no layout description for uc_none_x1" in capsys.readouterr().err


def write_cell(folder, name, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 960, 3780))
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{name}.gds"))


def test_library_holds_each_cell(tmp_path, monkeypatch, capsys):
    def build_cell(name, out):
        write_cell(tmp_path, name)
        return Canvas(inverter(tmp_path), sites=2)

    monkeypatch.setattr(build, "build_cell", build_cell)
    assert build.build_cells("core", tmp_path) == 0
    library = tmp_path / "gds" / "uccelldecks.gds"
    assert f"build: library {library}" in capsys.readouterr().out

    # each built cell is a top cell with its shapes
    layout = db.Layout()
    layout.read(str(library))
    assert layout.dbu == 0.001
    assert sorted(cell.name for cell in layout.top_cells()) == sorted(RELEASES["core"])
    for name in RELEASES["core"]:
        shapes = db.Region(layout.cell(name).shapes(layout.layer(8, 0)))
        assert (shapes ^ db.Region(db.Box(0, 0, 960, 3780))).is_empty()


def test_library_refuses_mixed_units(tmp_path):
    write_cell(tmp_path, "uc_pgen2_x1")
    write_cell(tmp_path, "uc_lcfff_x1", dbu=0.005)
    with pytest.raises(LayoutError, match="database unit"):
        build.write_library(["uc_pgen2_x1", "uc_lcfff_x1"], tmp_path)
