from types import SimpleNamespace

import pytest

from nilstar import spice


def load_deck(model):
    return "\n".join([
        "cache key bench", f".include {model}", "V1 a 0 1", "X1 a 0 rload",
        ".control", "op", "wrdata out.txt i(V1)", ".endc", ".end"]) + "\n"


def current(folder):
    return float(spice.read_columns(folder / "out.txt", 1)[0][0])


def write_model(path, ohm):
    path.write_text(f"* load\n.subckt rload a b\nR1 a b {ohm}\n.ends rload\n")


def test_a_changed_model_file_misses_the_cache(tmp_path):
    model = tmp_path / "model.spice"
    write_model(model, "1k")
    deck = load_deck(model)
    first = spice.cached(deck, tmp_path / "work", "load", "load", "out.txt")
    assert spice.cached(deck, tmp_path / "work", "load", "load", "out.txt") == first
    assert current(first) == pytest.approx(-1e-3)

    write_model(model, "2k")
    second = spice.cached(deck, tmp_path / "work", "load", "load", "out.txt")
    assert second != first
    assert current(second) == pytest.approx(-0.5e-3)


def test_a_file_the_library_includes_enters_the_key(tmp_path):
    inner = tmp_path / "inner.spice"
    write_model(inner, "1k")
    library = tmp_path / "library.spice"
    # a .lib of one word opens a section; only .include and a two-word .lib name a file
    library.write_text(".lib typical\n.include inner.spice\n.endl typical\n")
    deck = f"title\n.lib {library} typical\n.end\n"
    before = spice.cache_key(deck)
    assert set(spice.model_files(deck)) == {library.resolve(), inner.resolve()}
    write_model(inner, "3k")
    assert spice.cache_key(deck) != before


def test_the_ngspice_version_enters_the_key(tmp_path, monkeypatch):
    model = tmp_path / "model.spice"
    write_model(model, "1k")
    deck = load_deck(model)
    before = spice.cache_key(deck)
    monkeypatch.setattr(spice, "version", lambda: "ngspice-nokit")
    assert spice.cache_key(deck) != before


def test_a_missing_model_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.cache_key(load_deck(tmp_path / "absent.spice"))


def test_the_version_is_ngspice_own():
    assert "** ngspice-" in spice.version()


@pytest.mark.parametrize("printed,message", [("", "printed no version"), ("** some other simulator\n", "printed no version")])
def test_a_version_that_cannot_be_read_fails(monkeypatch, printed, message):
    spice.version.cache_clear()
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: SimpleNamespace(stdout=printed, stderr=""))
    try:
        with pytest.raises(spice.SpiceError, match=message):
            spice.version()
    finally:
        spice.version.cache_clear()


def test_no_ngspice_fails(monkeypatch):
    spice.version.cache_clear()
    monkeypatch.setenv("PATH", "/nonexistent")
    try:
        with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
            spice.version()
    finally:
        spice.version.cache_clear()


# start-up settings

def settings_deck():
    return "\n".join(["start-up bench", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
                      "echo behaviour=$ngbehavior threads=$num_threads", ".endc", ".end"]) + "\n"


def test_every_run_reads_the_sign_off_start_up_settings(tmp_path, monkeypatch):
    # a start-up file in HOME must not reach the run
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set ngbehavior=ps\nset num_threads=4\n")
    monkeypatch.setenv("HOME", str(home))
    folder = spice.run(settings_deck(), tmp_path / "work", name="settings")
    assert (folder / ".spiceinit").read_text().splitlines() == list(spice.STARTUP)
    assert "behaviour=hsa threads=1" in (folder / "settings.out").read_text()


def test_the_start_up_settings_enter_the_key(monkeypatch):
    deck = settings_deck()
    before = spice.cache_key(deck)
    monkeypatch.setattr(spice, "STARTUP", spice.STARTUP[:-1])
    assert spice.cache_key(deck) != before
