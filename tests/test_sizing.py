"""Hand figures of the unit against an ngspice operating point of the generated unit netlist."""

import numpy as np
import pytest

from nilstar import devices, kit, netlist, sizing, spice

DEVICES = {"cs": ("xcs", kit.PMOS), "cas": ("xcas", kit.PMOS_LVT)}
PROCESS = {"tt": ("tt", 27), "ss_cold": ("ss", -40)}


def test_sigma_target_by_hand():
    # 1 / (2 * 3.2905 * 32) for 99.9 % at 0.5 LSB and 10 bits
    assert sizing.sigma_target(10, 0.999) == pytest.approx(1 / (2 * 3.2905 * 32), rel=1e-4)
    assert sizing.sigma_target(12, 0.999) == pytest.approx(sizing.sigma_target(10, 0.999) / 2)


def operating_point(design, result, corner, workdir):
    """The unit biased with the hand V_SG of both devices, OUT held at the edge of the stack's budget."""
    point_cs = result.point("cs", corner)
    point_cas = result.point("cas", corner)
    vdd = point_cs.vdd
    ncs = vdd - point_cs.vsd
    process, temp = PROCESS[corner]
    saves = []
    for device, (instance, model) in DEVICES.items():
        saves += [f"@m.xu.{instance}.m{model}[{name}]" for name in ("gm", "vdsat", "id")]
    deck = "\n".join([
        f"unit operating point at {corner}",
        f".lib {kit.model_library()} {process}",
        f".option temp={temp}",
        netlist.render("unit", design, result.size),
        f"VDD avdd 0 {vdd}",
        f"VBP vbp 0 {vdd - point_cs.vsg:.6f}",
        f"VBC vbc 0 {ncs - point_cas.vsg:.6f}",
        f"VOUT out 0 {ncs - point_cas.vsd:.6f}",
        f"XU avdd vbp vbc out {design.name}_unit",
        ".save all " + " ".join(saves),
        ".control",
        "set num_threads=1",
        "op",
        "wrdata op.txt i(VOUT) v(xu.ncs) " + " ".join(saves),
        ".endc",
        ".end",
    ])
    folder = spice.run(deck, workdir / corner, name="op")
    values = [float(column[0]) for column in spice.read_columns(folder / "op.txt", 2 + len(saves))]
    # the unit sources its current into OUT, so it enters VOUT at its positive node
    figures = {"current": values[0], "ncs": values[1]}
    for index, device in enumerate(DEVICES):
        gm, vdsat, current = values[2 + 3 * index: 5 + 3 * index]
        figures[device] = {"gm_over_i": abs(gm / current), "vdsat": abs(vdsat)}
    return figures


@pytest.fixture(scope="module")
def points(dac10, dac10_sizing, tmp_path_factory):
    workdir = tmp_path_factory.mktemp("unit-op")
    return {corner: operating_point(dac10, dac10_sizing, corner, workdir) for corner in PROCESS}


@pytest.mark.parametrize("corner", list(PROCESS))
def test_hand_vsg_gives_unit_current(dac10, dac10_sizing, points, corner):
    # 2 % of current is about 4 mV of V_SG at g_m/I = 5.5 per volt
    assert points[corner]["current"] == pytest.approx(dac10.unit_current_a, rel=0.02)
    # the cascode's V_SG puts the source's drain where the budget has it
    expected_ncs = dac10_sizing.point("cs", corner).vdd - dac10_sizing.point("cs", corner).vsd
    assert points[corner]["ncs"] == pytest.approx(expected_ncs, abs=0.01)


@pytest.mark.parametrize("device", list(DEVICES))
def test_hand_vdsat_and_gm_over_i(dac10_sizing, points, device):
    hand = dac10_sizing.point(device, "tt")
    simulated = points["tt"][device]
    assert hand.vdsat == pytest.approx(simulated["vdsat"], rel=0.05)
    assert hand.gm_over_i == pytest.approx(simulated["gm_over_i"], rel=0.05)


def test_hand_sigma_of_the_source(dac10_sizing, points):
    # A_VT is the kit's sw_mm_vth0 of pfet_01v8, 5.856 mV um; the fit to the currents lies within about 5 %
    # of it, so 10 % holds that gap and refuses a fit off by a factor of 2
    avt_kit = 5.856e-3
    assert dac10_sizing.avt_cs_kit == pytest.approx(avt_kit, rel=1e-6)
    size = dac10_sizing.size
    from_op = points["tt"]["cs"]["gm_over_i"] * avt_kit / np.sqrt(size.cs_w * size.cs_l)
    assert dac10_sizing.sigma_cs == pytest.approx(from_op, rel=0.10)
    assert dac10_sizing.sigma_unit <= dac10_sizing.sigma_target


def test_design_point_matches_the_plan(dac10, dac10_sizing):
    size = dac10_sizing.size
    # the plan's starting point: WL near 50 um2 for 0.46 %; the cascode is sized for its allocation at
    # V_dsat + 0.1 V and sits at its in-cell V_SD here, where DIBL lowers its V_dsat by up to 30 mV
    assert 40 <= size.cs_w * size.cs_l <= 65
    assert size.cas_l >= 0.35
    assert dac10_sizing.point("cas", "tt").vdsat == pytest.approx(dac10.cas_vdsat_v, abs=0.03)


def square_law_sweep(lengths, width=5.0, mobility=30e-6):
    """A synthetic sweep: V_T = 1 V, V_dsat = V_ov, g_m/I = 2 / V_ov, g_ds = 0.05 I."""
    vsg = np.linspace(1.0, 1.8, 801)
    overdrive = vsg - 1.0
    current = np.array([0.5 * mobility * width / length * overdrive**2 for length in lengths])
    gm = np.array([mobility * width / length * overdrive for length in lengths])
    return sizing.Sweep(
        device="square law", width=width, lengths=tuple(lengths), vsg=vsg, current=current, gm=gm,
        gds=0.05 * current, vdsat=np.tile(overdrive, (len(lengths), 1)), vth=np.ones((len(lengths), vsg.size)),
    )


def hand_sigma(length, current=2e-6, vdsat=0.3, avt=5.856e-3, mobility=30e-6):
    # W from I = 0.5 * mu * W / L * V_ov**2, then sigma = (2 / V_ov) * A_VT / sqrt(WL)
    width = kit.snap(current / (0.5 * mobility / length * vdsat**2))
    return 2 / vdsat * avt / np.sqrt(width * length), width


@pytest.mark.parametrize("lengths", [(8.0, 12.0), (12.0, 8.0)])
def test_pick_source_takes_the_shortest_that_meets(lengths):
    sigma_8, _ = hand_sigma(8.0)
    sigma_12, width_12 = hand_sigma(12.0)
    assert sigma_12 < sigma_8
    target = (sigma_8 + sigma_12) / 2
    assert sizing.pick_source(square_law_sweep(lengths), 0.3, 2e-6, 5.856e-3, 0.0, target) == (width_12, 12.0)
    _, width_8 = hand_sigma(8.0)
    assert sizing.pick_source(square_law_sweep(lengths), 0.3, 2e-6, 5.856e-3, 0.0, sigma_8 * 1.001) == (width_8, 8.0)


def test_pick_source_just_past_the_target_fails():
    sigma_12, width_12 = hand_sigma(12.0)
    table = square_law_sweep((8.0, 12.0))
    assert sizing.pick_source(table, 0.3, 2e-6, 5.856e-3, 0.0, sigma_12 * 1.001) == (width_12, 12.0)
    with pytest.raises(sizing.SizingError, match="sigma"):
        sizing.pick_source(table, 0.3, 2e-6, 5.856e-3, 0.0, sigma_12 * 0.999)


def test_pick_source_counts_the_cascode():
    sigma_12, width_12 = hand_sigma(12.0)
    table = square_law_sweep((12.0,))
    # g_ds / I = 0.05 per volt, so 10 mV of cascode threshold adds 0.05 %
    with pytest.raises(sizing.SizingError):
        sizing.pick_source(table, 0.3, 2e-6, 5.856e-3, 0.010, np.hypot(sigma_12, 0.0005) * 0.999)
    assert sizing.pick_source(table, 0.3, 2e-6, 5.856e-3, 0.010, np.hypot(sigma_12, 0.0005) * 1.001) == (width_12, 12.0)


def test_vdsat_outside_the_sweep_fails():
    with pytest.raises(devices.SweepError, match="outside the sweep"):
        square_law_sweep((8.0,)).at_vdsat(8.0, 0.95)


def test_garbled_sweep_output_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text("0 1 0 2\n")
    with pytest.raises(spice.SpiceError, match="expected 6 columns"):
        spice.read_columns(tmp_path / "sweep.txt", 3)
    with pytest.raises(spice.SpiceError, match="no data"):
        spice.read_columns(tmp_path / "absent.txt", 3)


def test_failing_simulation_is_an_error(tmp_path):
    # ngspice's own words for the missing definition, so a run that never started cannot pass
    with pytest.raises(spice.SpiceError, match=r"broken\.sp: Error: unknown subckt: x1 a b nosuchmodel"):
        spice.run("broken deck\nX1 a b nosuchmodel\n.op\n.end\n", tmp_path / "broken", name="broken")


def test_failed_run_is_not_reused_from_the_cache(tmp_path):
    # the deck writes its data and then fails, so the data must never be taken as a result
    deck = "\n".join(["cache trial", "V1 a 0 1", "R1 a 0 1k", ".control", "op", "wrdata out.txt v(a)",
                       "echo error: planted after the data", ".endc", ".end"]) + "\n"
    for _ in range(2):
        with pytest.raises(spice.SpiceError, match="planted"):
            spice.cached(deck, tmp_path, "trial", "trial", "out.txt")
    assert len(list(tmp_path.glob("trial-*/out.txt"))) == 1
    good = deck.replace("echo error: planted after the data", "echo clean")
    folder = spice.cached(good, tmp_path, "trial", "trial", "out.txt")
    assert (folder / "trial.done").is_file()
    assert spice.cached(good, tmp_path, "trial", "trial", "out.txt") == folder
