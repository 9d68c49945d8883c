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


# the named work folder

class Refused(Exception):
    pass


def test_a_work_folder_left_empty_is_removed_with_the_parents_it_created(tmp_path):
    with pytest.raises(Refused):
        with spice.work_folder(tmp_path / "new" / "work") as folder:
            assert folder.is_dir()
            raise Refused()
    assert list(tmp_path.iterdir()) == []


def test_a_work_folder_that_holds_runs_is_kept(tmp_path):
    with pytest.raises(Refused):
        with spice.work_folder(tmp_path / "new" / "work") as folder:
            (folder / "run").mkdir()
            raise Refused()
    assert (tmp_path / "new" / "work" / "run").is_dir()


def test_a_created_parent_of_a_kept_folder_stays(tmp_path):
    with spice.work_folder(tmp_path / "new" / "work") as folder:
        (folder / "run.sp").write_text("* a run\n")
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["new", "run.sp", "work"]


def test_folders_that_were_there_are_kept_even_when_empty(tmp_path):
    (tmp_path / "work").mkdir()
    with pytest.raises(Refused):
        with spice.work_folder(tmp_path / "work" / "inner") as folder:
            raise Refused()
    assert [path.name for path in tmp_path.iterdir()] == ["work"]
    assert list((tmp_path / "work").iterdir()) == []
    with spice.work_folder(tmp_path / "work"):
        pass
    assert (tmp_path / "work").is_dir()


def test_a_temporary_work_folder_is_removed_with_its_runs():
    with spice.work_folder() as folder:
        (folder / "run.sp").write_text("* a run\n")
    assert not folder.exists()


def test_each_ended_job_is_reported_once(tmp_path):
    model = tmp_path / "model.spice"
    write_model(model, "1k")
    jobs = [(load_deck(model).replace("V1 a 0 1", f"V1 a 0 {volts}"), tmp_path / "work", "load", "load", "out.txt")
            for volts in (1, 2, 3)]
    ended = []
    folders = spice.cached_all(jobs, ended.append)
    assert sorted(ended) == [0, 1, 2]
    assert [current(folder) for folder in folders] == pytest.approx([-1e-3, -2e-3, -3e-3])
