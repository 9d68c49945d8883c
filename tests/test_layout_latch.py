"""Latch cells: netlist reading, fingers, rows and pins over the size range, and DRC, LVS and
extraction of the four cells of both designs."""

import json
import shutil
import subprocess
from types import SimpleNamespace

import pytest

from nilstar import latch as latch_sizing
from nilstar import layout, netlist
from nilstar.headroom import SwitchSize
from nilstar.layout import latch as latch_layout
from nilstar.layout import magic, parasitics, rows, tech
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
    for cell in latch_layout.CELLS:
        text = netlist.render(cell, SimpleNamespace(name=name), None, switch, latch=latch_size)
        (tmp_path / "netlist" / f"{name}_{cell}.spice").write_text(text)
    latch_plan = latch_layout.plan(name, switch, latch_size)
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
