"""The MSB and LSB cells' operating points against the headroom step's hand figures."""

import math
import re

import pytest

from nilstar import cells, headroom_report, kit, netlist, spice, windows

# limits of hand minus simulation. The LSB switch's hand V_SG is taken at the MSB cell's V_SB,
# which moves the LSB cell's V_B and its M_CAS and switch margins by up to 7 mV.
VB_TOLERANCE_V = {"msb": 0.002, "lsb": 0.010}
MARGIN_TOLERANCE_V = {"msb": 0.002, "lsb": 0.010}
CURRENT_TOLERANCE = 0.002
OFF_SHARE = 1e-4
STACK_TOLERANCE_V = 0.001
ARRAY_MARGIN_V = 0.05
PLACES = ("tt", "ss_cold", "ff_hot", "smallest margin")
OWN_CELLS = ("unit", "dummy", "quad", "msb", "lsb")


@pytest.fixture(scope="module")
def cell_work(tmp_path_factory):
    return tmp_path_factory.mktemp("cells")


@pytest.fixture(scope="module")
def simulated(dac10_plan, cell_work):
    return cells.check(dac10_plan, cell_work)


@pytest.fixture(scope="module")
def differences(dac10_plan, simulated):
    return cells.compare(dac10_plan, simulated)


@pytest.fixture(scope="module")
def places(dac10_plan):
    """Row of the plan at each compared crossing."""
    summary = headroom_report.summary(dac10_plan)
    entries = summary["crossings"]
    found = {entry["corner"]: index for index, entry in enumerate(entries) if entry["corner"]}
    found["smallest margin"] = next(index for index, entry in enumerate(entries)
                                    if entry["name"] == summary["smallest_margin_crossing"])
    return found


@pytest.fixture(scope="module")
def deck_result(dac10_plan, simulated, cell_work):
    """The first deck's result file, as the check left it, and its crossings."""
    (process, temp), entries = next(iter(cells.groups(dac10_plan).items()))
    folder = spice.cached(*cells.job(dac10_plan, process, temp, entries, cell_work))
    return folder / cells.RESULT, [row["crossing"] for _, row, _ in entries]


# netlists

def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_cell_netlists_carry_the_plan_sizes(dac10_plan):
    design, size, switch = dac10_plan.design, dac10_plan.unit.size, dac10_plan.switch
    msb = netlist.render("msb", design, size, switch)
    lsb = netlist.render("lsb", design, size, switch)
    sized = lambda width: [f"w={width:g}", f"l={switch.length:g}"]

    assert f".subckt {design.name}_msb AVDD VBP VBC GP GN OUTP OUTN" in msb
    assert [line for line in instances(msb) if line[-1] == f"{design.name}_quad"] == [
        [f"XQ{index}", "AVDD", "VBP", "VBC", "NB", f"{design.name}_quad"] for index in range(4)]
    assert [line for line in instances(msb) if line[0].startswith("XSW")] == [
        ["XSWP", "OUTP", "GP", "NB", "AVDD", kit.PMOS_LVT, *sized(switch.msb_w)],
        ["XSWN", "OUTN", "GN", "NB", "AVDD", kit.PMOS_LVT, *sized(switch.msb_w)]]

    # the gate loads sit on the common node and make up the MSB switch's gate area
    load = switch.load_w
    assert load == pytest.approx(switch.msb_w - switch.lsb_w, abs=0.005)
    assert f".subckt {design.name}_lsb AVDD VBP VBC GP GN OUTP OUTN" in lsb
    assert instances(lsb) == [
        ["XU", "AVDD", "VBP", "VBC", "NB", f"{design.name}_unit"],
        ["XSWP", "OUTP", "GP", "NB", "AVDD", kit.PMOS_LVT, *sized(switch.lsb_w)],
        ["XSWN", "OUTN", "GN", "NB", "AVDD", kit.PMOS_LVT, *sized(switch.lsb_w)],
        ["XLP", "NB", "GP", "NB", "AVDD", kit.PMOS_LVT, *sized(load)],
        ["XLN", "NB", "GN", "NB", "AVDD", kit.PMOS_LVT, *sized(load)]]


def test_no_multiplier_on_our_own_cells(dac10_plan, cell_work):
    plan = dac10_plan
    texts = [netlist.render(cell, plan.design, plan.unit.size, plan.switch) for cell in OWN_CELLS]
    (process, temp), entries = next(iter(cells.groups(plan).items()))
    texts.append(cells.deck(plan, process, temp, entries))
    for text in texts:
        for line in instances(text):
            assert not any(re.match(r"m\s*=", field, re.I) for field in line), line


def test_switched_cells_need_the_switch_size(dac10_plan):
    for cell in netlist.SWITCHED_CELLS:
        with pytest.raises(ValueError, match=cell):
            netlist.render(cell, dac10_plan.design, dac10_plan.unit.size)


def test_write_all_adds_the_switched_cells_with_a_switch(dac10_plan, tmp_path):
    design, size = dac10_plan.design, dac10_plan.unit.size
    plain = netlist.write_all(design, size, tmp_path / "plain")
    switched = netlist.write_all(design, size, tmp_path / "switched", dac10_plan.switch)
    assert sorted(plain) == sorted(f"{design.name}_{cell}" for cell in netlist.CELLS)
    assert sorted(switched) == sorted(f"{design.name}_{cell}" for cell in OWN_CELLS)
    assert switched[f"{design.name}_msb"].read_text() == netlist.render("msb", design, size, dac10_plan.switch)


# operating points against the hand figures

@pytest.mark.parametrize("where", PLACES)
def test_common_node_matches_hand(where, places, differences):
    entry = differences[places[where]]
    for kind, tolerance in VB_TOLERANCE_V.items():
        assert abs(entry["vb_v"][kind]) <= tolerance, (entry["crossing"].name, kind, entry["vb_v"][kind])


@pytest.mark.parametrize("where", PLACES)
def test_margins_match_hand(where, places, differences, simulated):
    entry, found = differences[places[where]], simulated[places[where]]
    for kind, tolerance in MARGIN_TOLERANCE_V.items():
        for device, difference in entry["headroom_v"][kind].items():
            hand = entry["hand"]["headroom_v"][kind][device]
            margin = found["headroom_v"][kind][device]
            assert abs(difference) <= tolerance, (entry["crossing"].name, kind, device, difference)
            assert math.copysign(1, hand) == math.copysign(1, margin), (entry["crossing"].name, kind, device)
        assert found["switch_saturated"][kind]


@pytest.mark.parametrize("where", PLACES)
def test_output_currents_match_hand(where, places, differences, simulated):
    entry, found = differences[places[where]], simulated[places[where]]
    for kind in cells.KINDS:
        hand = entry["hand"]["output_a"][kind]
        assert abs(entry["output_a"][kind]) <= CURRENT_TOLERANCE * hand, (entry["crossing"].name, kind)
        assert abs(found["off_a"][kind]) <= OFF_SHARE * hand, (entry["crossing"].name, kind)


@pytest.mark.parametrize("where", PLACES)
def test_printed_drops_add_up(where, places, simulated, dac10_plan):
    """The printed V_SD belong to the stack: AVDD down to V_B, and V_B down to the highest output."""
    found = simulated[places[where]]
    vdd, vout = found["crossing"].vdd, windows.highest_output(dac10_plan.design)
    for kind in cells.KINDS:
        vsd, vb = found["vsd_v"][kind], found["vb_v"][kind]
        assert vdd - vsd["cs"] - vsd["cas"] == pytest.approx(vb, abs=STACK_TOLERANCE_V)
        assert vb - vsd["switch"] == pytest.approx(vout, abs=STACK_TOLERANCE_V)


def test_array_saturated_at_ss_cold(places, simulated):
    """Finding 1: every M_CS and M_CAS of both cells keeps 50 mV in the simulation itself."""
    found = simulated[places["ss_cold"]]
    for kind in cells.KINDS:
        for device in ("cs", "cas"):
            assert found["headroom_v"][kind][device] >= ARRAY_MARGIN_V, (kind, device)


def test_switch_saturation_just_either_side():
    values = {key: 0.3 for key, _ in cells.probes(0)}
    crossing = windows.Crossing("tt", 27.0, 1.8, "typical")
    for vsd, saturated in ((0.3001, True), (0.2999, False)):
        values[("lsb", "switch", "vds")] = vsd
        result = cells.figures(crossing, values)
        assert result["switch_saturated"] == {"msb": False, "lsb": saturated}
        assert math.copysign(1, result["headroom_v"]["lsb"]["switch"]) == (1 if saturated else -1)


def test_compare_refuses_figures_out_of_order(dac10_plan, simulated):
    with pytest.raises(cells.CellError, match=re.escape(simulated[0]["crossing"].name)):
        cells.compare(dac10_plan, list(reversed(simulated)))


# results that must fail, each naming its crossing

def garble(lines, index):
    lines[index * len(cells.probes(0)) + 3] = f"@m.xmsb{index}.xq0.xu0.xcs = 4.7e-0!"
    return lines


def unparsed_value(lines, index):
    name = lines[index * len(cells.probes(0))].split(" = ")[0]
    lines[index * len(cells.probes(0))] = f"{name} = 8.57e-01x"
    return lines


def not_a_number(lines, index):
    name = lines[index * len(cells.probes(0)) + 1].split(" = ")[0]
    lines[index * len(cells.probes(0)) + 1] = f"{name} = nan"
    return lines


def truncate(lines, index):
    return lines[:index * len(cells.probes(0)) + 5]


def drop_device(lines, index):
    """The LSB cell's M_CAS lines of one crossing left out."""
    return [line for line in lines if not line.startswith(f"@m.xlsb{index}.xu.xcas.")]


@pytest.mark.parametrize("damage", [garble, unparsed_value, not_a_number, truncate, drop_device],
                         ids=lambda damage: damage.__name__)
def test_damaged_result_names_its_crossing(damage, deck_result, tmp_path):
    path, crossings = deck_result
    lines = path.read_text().splitlines()
    assert len(cells.read(path, crossings)) == len(crossings)
    index = 4
    damaged = tmp_path / cells.RESULT
    damaged.write_text("\n".join(damage(list(lines), index)) + "\n")
    with pytest.raises(cells.CellError, match=re.escape(crossings[index].name)):
        cells.read(damaged, crossings)


def test_result_past_its_crossings_fails(deck_result, tmp_path):
    path, crossings = deck_result
    damaged = tmp_path / cells.RESULT
    damaged.write_text(path.read_text() + "v(xmsb9.nb) = 8.571706e-01\n")
    with pytest.raises(cells.CellError, match=re.escape(crossings[-1].name)):
        cells.read(damaged, crossings)


def test_missing_result_fails(deck_result, tmp_path):
    _, crossings = deck_result
    with pytest.raises(cells.CellError, match=re.escape(crossings[0].name)):
        cells.read(tmp_path / "nothing.txt", crossings)
