import pytest

import comparator


def test_body_sets_dcm_and_step():
    text = comparator.body(0.03125, "10n")
    assert text.startswith(".param dcm=0.03125\n")
    assert "set tstep = 10n" in text
    assert "set tstep = 20n" not in text
    assert text.count("tran $tstep") == 3
    assert "set timed = 1" in text
    assert not text.rstrip().endswith(".end")


def test_body_leaves_the_timing_runs_out_of_a_sample():
    print("a mismatch sample searches its trip point only")
    text = comparator.body(0.0, "20n", timed=False)
    assert "set timed = 0" in text
    assert "set timed = 1" not in text


@pytest.mark.parametrize("text", [
    "* search\n.control\ntran 20n 3.1u\n.endc\n.end\n",
    "* search\n.control\nset tstep = 20n\nset timed = 1\n.endc\n",
    "* search\n.control\nset tstep = 20n\n.endc\n.end\n",
])
def test_body_fails_without_step_line_or_end(tmp_path, monkeypatch, text):
    search = tmp_path / "search.sp"
    search.write_text(text)
    monkeypatch.setattr(comparator, "SEARCH", search)
    with pytest.raises(SystemExit):
        comparator.body(0.0, "20n")


def test_main_needs_dcm(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_DCM", raising=False)
    with pytest.raises(SystemExit):
        comparator.main()


def test_timing_is_asked_for_with_a_parameter(monkeypatch):
    print("timed=1 asks for the timing runs, anything but 0 or 1 fails")
    monkeypatch.delenv("SIGNOFF_TIMED", raising=False)
    assert comparator.timed() is False
    monkeypatch.setenv("SIGNOFF_TIMED", "1")
    assert comparator.timed() is True
    monkeypatch.setenv("SIGNOFF_TIMED", "0.0")
    assert comparator.timed() is False
    monkeypatch.setenv("SIGNOFF_TIMED", "yes")
    with pytest.raises(SystemExit):
        comparator.timed()
