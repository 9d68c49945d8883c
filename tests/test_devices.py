"""The device sweep's file checks, shared with the bias sweep."""

import re

import numpy as np
import pytest

from nilstar import corners, devices, kit, spice

TT = corners.Corner("tt", "tt", 1.8, 27.0)
VDD = 1.8
GROUPS = [(kit.PMOS, 2.0, (0.5, 1.0), 0.4, 0.0)]
# the gate, then current, g_m, g_ds, V_dsat and V_T of each length
VECTORS = 1 + 2 * 5


def sweep_rows(count=None):
    """Rows as wrdata writes them: the swept gate before every vector."""
    steps = round(VDD / devices.SWEEP_STEP_V) + 1
    rows = []
    for step in range(steps if count is None else count):
        gate = step * devices.SWEEP_STEP_V
        values = [gate] + [-1e-6 * (1 + step)] + [1e-4 * (1 + step)] * (VECTORS - 2)
        rows.append(" ".join(f"{gate:.8e} {value:.8e}" for value in values))
    return rows


def planted(workdir, text):
    """A cache folder that spice.cached takes as a clean run of the device sweep, holding this text."""
    deck, _ = devices._sweep_deck(TT, VDD, GROUPS)
    folder = workdir / f"sweep-tt-{spice.cache_key(deck, workdir)}"
    folder.mkdir(parents=True)
    (folder / "sweep.txt").write_text(text)
    (folder / "sweep.done").touch()
    return folder


def test_deck_steps_the_gate_as_the_check_expects():
    deck, count = devices._sweep_deck(TT, VDD, GROUPS)
    assert re.search(rf"^dc VG 0 1\.8 {devices.SWEEP_STEP_V:g}$", deck, re.M)
    assert count == VECTORS


def test_sweep_reads_a_whole_file(tmp_path):
    planted(tmp_path, "\n".join(sweep_rows()) + "\n")
    (table,) = devices.sweep(TT, VDD, GROUPS, tmp_path)
    assert table.current.shape == (2, 901)
    assert table.vsg[0] == pytest.approx(1.8) and table.vsg[-1] == pytest.approx(0.0)
    # the planted folder was read, not replaced by a run of ngspice
    assert not list(tmp_path.glob("*/sweep.sp"))


BROKEN = {
    # a run cut between two rows holds only part of the gate sweep
    "one row missing": ("\n".join(sweep_rows(900)) + "\n", "tt: the sweep holds 900 gate steps, expected 901"),
    "rows missing": ("\n".join(sweep_rows(100)) + "\n", "tt: the sweep holds 100 gate steps, expected 901"),
    "a row twice": ("\n".join(sweep_rows()[:450] + sweep_rows()[449:900]) + "\n",
                    "tt: the sweep's gate does not run from 0 to 1.8 V in steps of 0.002 V"),
    "nan in the first length": ("\n".join(sweep_rows()).replace("-1.00000000e-06", "nan", 1),
                                "tt: the sweep of pfet_01v8 2/0.5 um holds a value that is not a number"),
    "inf in the second length": (
        "\n".join(row.rsplit(" ", 1)[0] + " inf" if index == 300 else row for index, row in enumerate(sweep_rows())),
        "tt: the sweep of pfet_01v8 2/1 um holds a value that is not a number"),
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_sweep_refuses_a_broken_file(tmp_path, case):
    text, message = BROKEN[case]
    planted(tmp_path, text)
    with pytest.raises(devices.SweepError, match=re.escape(message)):
        devices.sweep(TT, VDD, GROUPS, tmp_path)


def test_sweep_refuses_a_garbled_file(tmp_path):
    planted(tmp_path, "\n".join(sweep_rows()).replace("-1.00000000e-06", "garbled", 1))
    with pytest.raises(spice.SpiceError, match="unparsed data"):
        devices.sweep(TT, VDD, GROUPS, tmp_path)


# the shared checks, beside each end of the gate column

@pytest.mark.parametrize("steps, stop, whole", [
    (901, 1.8, True),
    (900, 1.8 - 0.002, False),     # one step short of vdd
    (902, 1.8 + 0.002, False),     # one step past vdd
])
def test_whole_sweep_at_its_count(steps, stop, whole):
    gate = devices.SWEEP_STEP_V * np.arange(steps)
    assert gate[-1] == pytest.approx(stop)
    if whole:
        devices.whole_sweep(gate, VDD, devices.SWEEP_STEP_V, "tt")
    else:
        with pytest.raises(devices.SweepError, match=f"holds {steps} gate steps, expected 901"):
            devices.whole_sweep(gate, VDD, devices.SWEEP_STEP_V, "tt")


@pytest.mark.parametrize("offset, whole", [(0.0, True), (0.0001, False), (-0.0001, False)])
def test_whole_sweep_from_zero(offset, whole):
    gate = devices.SWEEP_STEP_V * np.arange(901) + offset
    if whole:
        devices.whole_sweep(gate, VDD, devices.SWEEP_STEP_V, "tt")
    else:
        with pytest.raises(devices.SweepError, match="does not run from 0 to 1.8 V"):
            devices.whole_sweep(gate, VDD, devices.SWEEP_STEP_V, "tt")


def test_whole_sweep_of_the_bias_deck():
    gate = devices.GATE_STEP_V * np.arange(321)
    devices.whole_sweep(gate, devices.GATE_SPAN_V, devices.GATE_STEP_V, "tt, 27 C")
    with pytest.raises(devices.SweepError, match="tt, 27 C: the sweep holds 320 gate steps, expected 321"):
        devices.whole_sweep(gate[:-1], devices.GATE_SPAN_V, devices.GATE_STEP_V, "tt, 27 C")


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
@pytest.mark.parametrize("first", [False, True])
def test_numbers_refuses_a_value_that_is_not_a_number(bad, first):
    good = np.ones(5)
    broken = np.array([1.0, 2.0, bad, 4.0, 5.0])
    values = [broken, good] if first else [good, broken]
    with pytest.raises(devices.SweepError, match="tt: the sweep holds a value that is not a number"):
        devices.numbers(values, "tt: the sweep")
    devices.numbers([good, good], "tt: the sweep")

