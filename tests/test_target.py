import pytest

from umber_ring import ROOT, UmberError, target


def test_a_side_run_names_its_own_build_folder(monkeypatch):
    monkeypatch.delenv("UMBER_BUILD", raising=False)
    assert target.build_dir() == ROOT / "build"
    monkeypatch.setenv("UMBER_BUILD", "build/side/rc")
    assert target.build_dir() == ROOT / "build" / "side" / "rc"
    assert target.lib_path("hd", "extracted", "tt", excluded=True) == ROOT / "build/side/rc/lib/hd/extracted/excluded/hd__tt.lib"


def test_the_catalogue_extracted_as_a_side_run_says():
    assert target.catalogue(["einvp_2"])["einvp_2"].extraction == "rc"
    assert target.catalogue(["einvp_2"], "c")["einvp_2"].extraction == "c"
    assert target.catalogue(["inv_8"], "rc")["inv_8"].extraction == "rc"
    with pytest.raises(UmberError, match="c or rc"):
        target.catalogue(["inv_8"], "r")
    with pytest.raises(UmberError, match="nokit_1"):
        target.catalogue(["nokit_1"])


def test_a_run_names_the_commit_it_started_with(monkeypatch):
    # a commit checked out while a run goes on is not the code it ran
    import subprocess
    from umber_ring import target
    monkeypatch.setattr(target, "_CHECKOUT", [])
    first = target.checkout()
    assert first.startswith("at commit ")
    monkeypatch.setattr(subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0, "0000000\n", ""))
    assert target.checkout() == first and target.run_name("m").endswith(first)


def test_a_flop_left_out_is_built_in_the_excluded_build_alone(monkeypatch, tmp_path):
    from umber_ring import flop
    monkeypatch.setenv("UMBER_BUILD", str(tmp_path / "build"))
    cases = tmp_path / "exclude.toml"
    cases.write_text('[[exclude]]\nconfiguration = "hd-plain"\ncell = "sdfrtp_1"\nmeasured = "median 30%"\n')
    read = target.exclusions
    monkeypatch.setattr(target, "exclusions", lambda path=None: read(cases))
    written, excluded = target.make_targets(["hd"], ["plain"], ["tt"], kinds=["inv_8"])
    assert not written.excluded and excluded.written is written
    assert flop.of_target(written) == {} and list(flop.of_target(excluded)) == ["sdfrtp_1"]
    assert list(written.kinds) == ["inv_8"] and excluded.kinds == {} and excluded.netlists == {}
    # nothing left out: the written build has the flop and there is no excluded build
    monkeypatch.setattr(target, "exclusions", lambda path=None: {})
    (alone,) = target.make_targets(["hd"], ["plain"], ["tt"], kinds=["inv_8"])
    assert list(flop.of_target(alone)) == ["sdfrtp_1"]
