import pytest

from nilstar import kit


def test_mismatch_coefficients_come_from_the_kit():
    assert kit.vth_mismatch_coefficient(kit.PMOS) == pytest.approx(5.856e-3)
    assert kit.vth_mismatch_coefficient(kit.PMOS_LVT) == pytest.approx(10.89e-3)


@pytest.mark.parametrize("text,message", [
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n", "found 0"),
    ("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5e-3\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6e-3\n", "found 2"),
    ("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856\n", "not a plausible"),
])
def test_garbled_model_file_fails(tmp_path, text, message):
    path = tmp_path / "models_global.spice"
    path.write_text(text)
    with pytest.raises(kit.KitError, match=message):
        kit.vth_mismatch_coefficient(kit.PMOS, path)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.vth_mismatch_coefficient(kit.PMOS, tmp_path / "absent.spice")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.model_library()


def test_snap_to_grid():
    assert kit.snap(4.9371) == 4.935
    assert kit.snap(4.9376) == 4.94
