"""Latch cells: netlist reading, fingers, rows and pins over the size range, and DRC, LVS and
extraction of the four cells of both designs."""

import json
import re
import shutil
import subprocess
from types import SimpleNamespace

import pytest

from nilstar import latch as latch_sizing
from nilstar import layout, netlist
from nilstar.headroom import SwitchSize
from nilstar.layout import latch as latch_layout
from nilstar.layout import junctions, magic, parasitics, rows, tech
from nilstar.layout.rows import Device, Row, Slot
from nilstar.layout.tech import LayoutError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "layout"
DESIGNS = {
    "dac10": SwitchSize(msb_w=39.82, lsb_w=4.98, length=0.35, load_w=10.75),
    "dac10_1ua": SwitchSize(msb_w=26.43, lsb_w=3.305, length=0.35, load_w=7.125),
}
# the ends of the range: minimum switches, and switches large enough to widen the latch
EXTREMES = {
    "small": SwitchSize(msb_w=0.42, lsb_w=0.42, length=0.35, load_w=0.42),
    "large": SwitchSize(msb_w=250.0, lsb_w=31.25, length=1.0, load_w=218.75),
}
LATCHES = 78


def _device(name, kind, w, g="A", d="Y", s="VSS", l=150):
    return Device(name=name, kind=kind, lvt=False, w=w, l=l, d=d, g=g, s=s)


def test_parse_reads_ports_devices_and_puts_supplies_on_the_source():
    ports, devices, subcells = latch_layout.parse((CASES / "inverter_pair.spice").read_text())
    assert ports == ("A", "Y", "DVDD", "VSS") and subcells == []
    assert [(d.name, d.kind, d.lvt, d.w, d.l) for d in devices] == [
        ("XN1", "n", False, 420, 150), ("XP1", "p", False, 840, 150),
        ("XN2", "n", False, 16255, 150), ("XP2", "p", True, 32510, 350)]
    assert (devices[3].d, devices[3].s) == ("Y", "DVDD")


@pytest.mark.parametrize("case", ["no_subcircuit", "no_width", "off_grid", "lvt_short"])
def test_parse_refuses_a_broken_netlist(case):
    with pytest.raises(LayoutError):
        latch_layout.parse((CASES / f"{case}.spice").read_text())


def test_a_gate_on_a_supply_is_refused():
    _, devices, _ = latch_layout.parse((CASES / "gate_on_supply.spice").read_text())
    block = rows.Block(rows=[Row(slots=latch_layout.pair(devices), bottom="VSS", top="DVDD",
                                 finger_max=latch_layout.LOGIC_FINGER_NM)])
    with pytest.raises(LayoutError, match="gate on the supply"):
        rows.place(block)


@pytest.mark.parametrize("w, nf", [(420, 1), (4040, 2), (16255, 8), (39820, 4), (32510, 16), (425, 1)])
def test_fingers_keep_the_width_exactly(w, nf):
    mos = tech.load().templates["mos"]
    instance = mos.generate(params={"kind": "n", "w": w, "l": 150, "nf": nf, "columns": {"G": [0]}})
    channels = [element.xy for element in instance.native_elements.values() if element.layer[0] == "nfet"]
    heights = [int(xy[1][1] - xy[0][1]) for xy in channels]
    assert len(heights) == nf and sum(heights) == w
    assert max(heights) - min(heights) <= 5
    assert all(int(xy[1][0] - xy[0][0]) == 150 for xy in channels)


@pytest.mark.parametrize("w, nf", [(4042, 2), (4040, 0)])
def test_fingers_off_the_grid_are_refused(w, nf):
    with pytest.raises(ValueError):
        tech.load().templates["mos"].generate(params={"kind": "n", "w": w, "l": 150, "nf": nf})


@pytest.mark.parametrize("widths", [[3, 1, 1, 1], [1, 1, 1, 3], [1, 3, 1, 1, 2, 2]])
def test_split_keeps_the_widest_row_narrow(widths):
    groups = rows.split(list(range(len(widths))), 2, lambda index: widths[index])
    assert sum(groups, []) == list(range(len(widths)))
    widest = max(sum(widths[index] for index in group) for group in groups)
    best = min(max(sum(widths[:cut]), sum(widths[cut:])) for cut in range(1, len(widths)))
    assert widest == best


def test_split_refuses_more_rows_than_slots():
    with pytest.raises(LayoutError):
        rows.split([0, 1], 3, lambda index: 1)


def test_pairs_follow_the_gate_then_a_shared_net():
    devices = [_device("N1", "n", 420, g="A"), _device("N2", "n", 420, g="B", d="Z"),
               _device("P2", "p", 840, g="B", d="Z", s="DVDD"), _device("P1", "p", 840, g="A", s="DVDD"),
               _device("NT", "n", 420, g="C", d="Q", s="R"), _device("PT", "p", 840, g="E", d="Q", s="R")]
    slots = latch_layout.pair(devices)
    assert [(slot.n.name, slot.p.name) for slot in slots] == [("N1", "P1"), ("N2", "P2"), ("NT", "PT")]


def test_columns_merge_the_nets_of_a_slot():
    slot = Slot(n=_device("N", "n", 420, g="CKB", d="DQ", s="M1"),
                p=_device("P", "p", 840, g="CKI", d="DQ", s="M1"))
    row = Row(slots=[slot], bottom="VSS", top="DVDD", finger_max=2100)
    assert [net for net, _ in rows.slot_columns(slot, row)] == ["DQ", "CKB", "M1", "CKI"]


@pytest.mark.parametrize("msb_w, lsb_w, length", [
    (0.42, 0.42, 0.35), (5.0, 0.63, 0.35), (26.43, 3.305, 0.35), (39.82, 4.98, 0.35),
    (120.0, 15.0, 0.5), (250.0, 31.25, 1.0)])
def test_plan_over_the_size_range(msb_w, lsb_w, length):
    switch = SwitchSize(msb_w=msb_w, lsb_w=lsb_w, length=length, load_w=msb_w - lsb_w if msb_w > lsb_w else None)
    latch_plan = latch_layout.plan("dac10", switch, latch_sizing.size_latch(switch, LATCHES))
    msb, lsb = latch_plan.placed["swlatch_msb"], latch_plan.placed["swlatch_lsb"]
    inner = latch_plan.placed["latch"]
    assert (msb.width, msb.top, msb.bottom) == (lsb.width, lsb.top, lsb.bottom)
    assert msb.width == inner.width and inner.bottom == 0 and msb.bottom < inner.top < msb.top
    assert {net: box[0] for net, box in msb.risers.items()} == {net: box[0] for net, box in lsb.risers.items()}
    assert sorted(msb.pins) == sorted(lsb.pins)
    pins = {net: box for net, layer, box in msb.pins if layer == "M3"}
    assert set(pins) == {"NB", "OUTP", "OUTN"} and all(box[3] == msb.top for box in pins.values())
    assert all(box[1] == 0 for net, layer, box in inner.pins if net == "D")
    for placed in latch_plan.placed.values():
        for layer, box in placed.shapes:
            if layer in ("M1", "M2", "M3"):
                assert 0 <= box[0] < box[2] <= placed.width


def test_switches_wider_than_the_row_are_refused():
    devices = [_device("SW", "p", 39820, g="GP", d="OUTP", s="NB", l=350)]
    with pytest.raises(LayoutError):
        latch_layout._switch_row(devices, 1000)


def test_ports_are_numbered_in_each_cell_own_order():
    script = ("# exporting lib__a\n_laygo2_generate_pin Y M1 { { 0 0 } { 1 1 } } 1 ; # x\n"
              "_laygo2_generate_pin A M1 { { 0 0 } { 1 1 } } 2 ; # x\n"
              "# exporting lib__b\n_laygo2_generate_pin Y M1 { { 0 0 } { 1 1 } } 1 ; # x\n")
    numbered = magic._number_ports_by_cell(script, "lib", {"a": ("A", "Y"), "b": ("Z", "Y")})
    assert "pin Y M1 { { 0 0 } { 1 1 } } 2 ;" in numbered.split("# exporting lib__b")[0]
    assert "pin A M1 { { 0 0 } { 1 1 } } 1 ;" in numbered
    assert "pin Y M1 { { 0 0 } { 1 1 } } 2 ;" in numbered.split("# exporting lib__b")[1]


@pytest.mark.parametrize("name, switch", [*DESIGNS.items(), *(("dac10", size) for size in EXTREMES.values())],
                         ids=[*DESIGNS, *EXTREMES])
def test_cells_pass_drc_lvs_and_extraction(tmp_path, name, switch):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    latch_size = latch_sizing.size_latch(switch, LATCHES)
    (tmp_path / "netlist").mkdir()
    (tmp_path / "signoff").mkdir()
    cells = [f"{name}_{cell}" for cell in latch_layout.CELLS]
    latch_plan = latch_layout.plan(name, switch, latch_size)
    for cell in latch_layout.CELLS:
        text = netlist.render(cell, SimpleNamespace(name=name), None, switch, latch=latch_size,
                              junctions=latch_plan.junctions[cell])
        (tmp_path / "netlist" / f"{name}_{cell}.spice").write_text(text)
    magic.export(layout.latch_library(latch_plan, name), list(latch_layout.CELLS), tmp_path / "build",
                 ports={cell: latch_plan.ports[cell] for cell in latch_layout.CELLS})
    listed = ", ".join(f'"{cell}"' for cell in cells)
    (tmp_path / "signoff" / "cells.toml").write_text(
        f'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = [{listed}]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "netlist/{cell}.spice"\nparasitics = "rc"\n')
    result = subprocess.run(["signoff", "run", "signoff/cells.toml", "--only", "drc,lvs,pex"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    report = json.loads((tmp_path / "build" / "signoff" / "cells" / "report.json").read_text())
    for check in ("drc", "lvs", "pex"):
        items = {item["name"]: item["status"] for item in report["checks"][check]["items"]}
        assert items == {cell: "pass" for cell in cells}, (check, output)
    extracted = parasitics.read(tmp_path / "build" / "signoff" / "cells" / "netlists" / f"{name}_clkbuf.spice")
    assert parasitics.misses(extracted, parasitics.CLOCK_BUFFER_BOUNDS) == []
    assert junction_misses(name, tmp_path / "netlist", tmp_path / "build" / "signoff" / "cells" / "netlists") == {}


def junction_misses(name, schematic, extracted):
    """{cell: misses} of the drawn junctions in the netlists under schematic against the extractions under
    extracted, for the four cells of a design."""
    latch_text = (schematic / f"{name}_latch.spice").read_text()
    found = {}
    for cell in latch_layout.CELLS:
        drawn = junctions.devices((schematic / f"{name}_{cell}.spice").read_text(), cell, {f"{name}_latch": latch_text})
        seen = junctions.devices(parasitics.read(extracted / f"{name}_{cell}.spice"), f"{cell}, extracted")
        misses = junctions.misses(junctions.groups(drawn), junctions.groups(seen))
        if misses:
            found[cell] = misses
    return found


@pytest.mark.parametrize("name", DESIGNS)
def test_drawn_junctions_match_the_extraction_of_the_build(name, request):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    build = ROOT / "build" if name == "dac10" else request.getfixturevalue("second_build")
    cells = [f"{name}_{cell}" for cell in latch_layout.CELLS]
    for cell in cells:
        (ROOT / "build" / "extracted" / f"{cell}.spice").unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", f"signoff/{name}.toml", *cells], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert junction_misses(name, build / "netlist", ROOT / "build" / "extracted") == {}


# drawn junctions

def test_junctions_of_fingers_and_islands_by_hand():
    mos = tech.load().templates["mos"]
    # every region runs 60 + 170 + 60 = 290 nm from a gate's edge, and its outline goes all round
    single = (290 * 420, 2 * (290 + 420))
    assert mos.junctions({"kind": "n", "w": 420, "l": 150, "nf": 1}) == {"S": single, "D": single}
    # two fingers: the source at both ends, the drain between the gates
    assert mos.junctions({"kind": "n", "w": 4040, "l": 150, "nf": 2}) == {
        "S": (2 * 290 * 2020, 4 * (290 + 2020)), "D": (290 * 2020, 2 * (290 + 2020))}
    # 34840 nm in 3 fingers: an island of two 11615 nm fingers (S D S) and one of 11610 nm (S D)
    assert mos.junctions({"kind": "p", "lvt": True, "w": 34840, "l": 350, "nf": 3}) == {
        "S": (290 * (2 * 11615 + 11610), 4 * (290 + 11615) + 2 * (290 + 11610)),
        "D": (290 * (11615 + 11610), 2 * (290 + 11615) + 2 * (290 + 11610))}


def test_drawn_junctions_follow_the_netlist_order_of_drain_and_source():
    _, devices, _ = latch_layout.parse((CASES / "inverter_pair.spice").read_text())
    row = Row(slots=latch_layout.pair(devices), bottom="VSS", top="DVDD", finger_max=latch_layout.LOGIC_FINGER_NM)
    placed = rows.place(rows.Block(rows=[row]))
    found = latch_layout.drawn_junctions(devices, placed)
    # XP2 is written with its drain on DVDD, which the layout draws as the source of 16 fingers, at both ends
    drawn = tech.load().templates["mos"].junctions({"kind": "p", "w": 32510, "l": 350, "nf": 16})
    assert found["XP2"] == {"ad": drawn["S"][0] / 1e6, "as": drawn["D"][0] / 1e6,
                            "pd": drawn["S"][1] / 1e3, "ps": drawn["D"][1] / 1e3}
    assert found["XP2"]["ad"] > found["XP2"]["as"]
    assert found["XN1"] == {"ad": 0.1218, "as": 0.1218, "pd": 1.42, "ps": 1.42}
    with pytest.raises(LayoutError, match="are not the netlist's"):
        latch_layout.drawn_junctions(devices[:3], placed)


def _device_lines(text):
    return {line.split()[0]: dict(re.findall(r"(\w+)=(\S+)", line)) for line in text.splitlines()
            if line.startswith("X") and "sky130_fd_pr__" in line}


@pytest.mark.parametrize("name", DESIGNS)
def test_latch_netlists_carry_the_drawn_junctions_and_draw_the_same_layout(name):
    switch = DESIGNS[name]
    size = latch_sizing.size_latch(switch, LATCHES)
    latch_plan = latch_layout.plan(name, switch, size)
    for cell in latch_layout.CELLS:
        drawn = netlist.render(cell, SimpleNamespace(name=name), None, switch, latch=size,
                               junctions=latch_plan.junctions[cell])
        bare = netlist.render(cell, SimpleNamespace(name=name), None, switch, latch=size)
        assert latch_layout.parse(drawn) == latch_layout.parse(bare)
        lines = _device_lines(drawn)
        assert set(lines) == set(latch_plan.junctions[cell])
        for device, values in lines.items():
            assert {key: float(values[key]) for key in ("ad", "as", "pd", "ps")} == pytest.approx(
                latch_plan.junctions[cell][device], abs=1e-6)
        assert all("ad" not in values for values in _device_lines(bare).values())


@pytest.mark.parametrize("change, message", [
    (lambda found: {device: value for device, value in found.items() if device != "XNGA"}, "XNGA has no drawn"),
    (lambda found: dict(found, XNEW=found["XNGA"]), r"drawn devices \['XNEW'\] are not in the netlist"),
], ids=["missing", "extra"])
def test_a_latch_netlist_whose_drawn_devices_differ_is_refused(change, message):
    switch = DESIGNS["dac10"]
    size = latch_sizing.size_latch(switch, LATCHES)
    found = latch_layout.junctions("dac10", switch, size)["latch"]
    with pytest.raises(ValueError, match=message):
        netlist.render("latch", SimpleNamespace(name="dac10"), None, switch, latch=size, junctions=change(found))


def test_junctions_are_refused_on_a_cell_without_them_and_needed_to_write_the_latch_cells(tmp_path):
    switch = DESIGNS["dac10"]
    size = latch_sizing.size_latch(switch, LATCHES)
    found = latch_layout.junctions("dac10", switch, size)
    with pytest.raises(ValueError, match="the msb cell takes no drawn junctions"):
        netlist.render("msb", SimpleNamespace(name="dac10"), None, switch, junctions=found["latch"])
    with pytest.raises(ValueError, match="the latch cells need their drawn junctions"):
        netlist.write_all(SimpleNamespace(name="dac10"), None, tmp_path / "netlist", switch, latch=size)
    assert not (tmp_path / "netlist").exists()


# the junctions check on a hand-written cell and its extraction

SCHEMATIC = (CASES / "junction_cell.spice").read_text()
EXTRACTED = (CASES / "junction_cell_extracted.spice").read_text()
PULLDOWN = "ad=0.5858 as=1.1716 pd=4.62 ps=9.24"
LOAD = "ad=0.29 pd=2.58 as=0 ps=0"


def hand_misses(schematic=SCHEMATIC, extracted=EXTRACTED):
    inner = (CASES / "junction_inner.spice").read_text()
    drawn = junctions.groups(junctions.devices(schematic, "jcell", {"jinner": inner}))
    return junctions.misses(drawn, junctions.groups(junctions.devices(extracted, "extracted")))


def test_junctions_agree_with_a_hand_extraction():
    assert hand_misses() == []


@pytest.mark.parametrize("figures, missed", [
    ("ad=1.1716 as=0.5858 pd=9.24 ps=4.62", ["area on vswl", "area on y", "perimeter on vswl", "perimeter on y"]),
    ("ad=1.1716 as=1.1716 pd=4.62 ps=9.24", ["area on y"]),
    ("ad=0.5858 as=0.5858 pd=4.62 ps=9.24", ["area on vswl"]),
    ("ad=0.5865 as=1.1716 pd=4.62 ps=9.24", ["area on y"]),
    ("ad=0.5863 as=1.1716 pd=4.62 ps=9.24", []),
], ids=["swapped", "drain doubled", "source halved", "just past", "just inside"])
def test_junctions_that_differ_from_the_extraction_are_missed(figures, missed):
    found = hand_misses(schematic=SCHEMATIC.replace(PULLDOWN, figures))
    assert [miss[1] for miss in found] == missed


# the gate load's drawn 0.29 + 0.29 um^2 on NB, of which Magic counts between a third and all
@pytest.mark.parametrize("area, agrees", [(0.58, True), (0.5812, False), (0.1934, True), (0.1928, False)])
def test_a_shared_net_takes_a_third_to_all_of_its_drawn_figure(area, agrees):
    found = hand_misses(extracted=EXTRACTED.replace(LOAD, f"ad={area} pd=2.58 as=0 ps=0"))
    assert found == ([] if agrees else [(found[0][0], "area on nb", 0.58, area)])


def test_a_device_missing_from_the_extraction_or_of_another_width_is_missed():
    missing = hand_misses(extracted="\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X5 ")))
    assert [(miss[1], miss[2], miss[3]) for miss in missing] == [("device", True, False)]
    wider = hand_misses(extracted=EXTRACTED.replace("w=0.84", "w=0.86"))
    assert [(miss[1], miss[2], miss[3]) for miss in wider] == [("w", 0.84, 0.86)]


@pytest.mark.parametrize("schematic, error", [
    (SCHEMATIC.replace(" ad=0.29 as=0.29", ""), "XLD has no ad, as"),
    (SCHEMATIC.replace("ad=0.5858", "ad=0.58x58"), "no value in"),
    (SCHEMATIC.replace("jinner", "jother"), "XI is an instance of jother, which is not given"),
    (SCHEMATIC.replace(".ends jcell", ""), "no complete subcircuit"),
], ids=["no area", "garbled", "no subcell", "no end"])
def test_a_missing_or_garbled_netlist_fails(schematic, error):
    with pytest.raises(parasitics.ParasiticsError, match=error):
        hand_misses(schematic=schematic)


def test_a_latch_placed_on_other_nets_is_refused(monkeypatch):
    render = latch_layout._render

    def swapped(cell, name, switch, latch):
        text = render(cell, name, switch, latch)
        return text.replace("XL D CK GP GN ", "XL D CK GN GP ") if cell == "swlatch_lsb" else text

    monkeypatch.setattr(latch_layout, "_render", swapped)
    switch = DESIGNS["dac10"]
    with pytest.raises(LayoutError, match="swlatch_lsb must hold the latch once"):
        latch_layout.plan("dac10", switch, latch_sizing.size_latch(switch, LATCHES))


def test_terminal_resistance_of_a_hand_worked_net():
    text = (CASES / "net_pieces.spice").read_text()
    # C3: 200 + 600 || 600 between the second and third gates; CK: one piece of 1k
    assert parasitics.terminal_resistance(text, "C3") == pytest.approx(500.0)
    assert parasitics.terminal_resistance(text, "CK") == pytest.approx(1000.0)


def test_terminal_resistance_in_either_line_order():
    lines = (CASES / "net_pieces.spice").read_text().splitlines()
    for order in (lines, lines[:2] + lines[2:-1][::-1] + lines[-1:]):
        assert parasitics.terminal_resistance("\n".join(order), "C3") == pytest.approx(500.0)


@pytest.mark.parametrize("net", sorted(parasitics.CLOCK_BUFFER_BOUNDS))
def test_clock_buffer_bound_just_past(net):
    bound = parasitics.CLOCK_BUFFER_BOUNDS[net]

    def two_ends(ohms):
        return (f"X1 {net}__a G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                f"X2 {net}__b G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                f"R1 {net}__a {net}__b {ohms}\n")

    assert parasitics.misses(two_ends(bound * 0.999), {net: bound}) == []
    assert [miss[0] for miss in parasitics.misses(two_ends(bound * 1.001), {net: bound})] == [net]


@pytest.mark.parametrize("text, net", [
    ("X1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR1 B B__x ohm\n", "B"),
    ("X1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR1 B\n", "B"),
    ("X1 A B__1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
     "X2 A B__2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "B"),
    ("X1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "C3"),
    ("", "CK"),
], ids=["garbled value", "no value", "pieces apart", "no such net", "empty"])
def test_terminal_resistance_refuses(text, net):
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.terminal_resistance(text, net)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.read(tmp_path / "dac10_clkbuf.spice")
