import numpy as np
import pytest

from pamkit import spice

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
write out.raw
.endc
.end
"""


def test_a_good_deck_leaves_its_raw_file(tmp_path):
    run = spice.execute(spice.Run("divider", DIVIDER, tmp_path, ("out.raw",)))
    values = spice.read_raw(tmp_path / "out.raw")
    assert values["v(b)"][0] == pytest.approx(0.75, rel=1e-9)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert run.log.is_file()


def test_a_failing_deck_names_the_deck_and_its_log(tmp_path):
    deck = DIVIDER.replace("r2 b 0 3k", "m1 b a 0 0 nokit_model l=1 w=1")
    with pytest.raises(spice.SpiceError, match=r"broken\.sp \(log .*broken\.log\)"):
        spice.execute(spice.Run("broken", deck, tmp_path, ("out.raw",)))


def test_an_error_in_the_control_script_fails_although_ngspice_exits_0(tmp_path):
    deck = DIVIDER.replace("write out.raw", "write out.raw\nprint v(nokit)")
    with pytest.raises(spice.SpiceError, match="reported"):
        spice.execute(spice.Run("control", deck, tmp_path, ("out.raw",)))


def test_a_missing_result_fails(tmp_path):
    deck = DIVIDER.replace("write out.raw\n", "")
    with pytest.raises(spice.SpiceError, match=r"out\.raw is missing after .*missing\.sp"):
        spice.execute(spice.Run("missing", deck, tmp_path, ("out.raw",)))


def test_a_stale_result_from_an_earlier_run_does_not_count(tmp_path):
    (tmp_path / "out.raw").write_text("left over")
    deck = DIVIDER.replace("write out.raw\n", "")
    with pytest.raises(spice.SpiceError, match="out.raw is missing"):
        spice.execute(spice.Run("stale", deck, tmp_path, ("out.raw",)))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.execute(spice.Run("divider", DIVIDER, tmp_path, ("out.raw",)))


def test_a_pool_reports_a_failure_after_every_run_has_ended(tmp_path):
    good = [spice.Run("good", DIVIDER, tmp_path / f"good{index}", ("out.raw",)) for index in range(3)]
    bad = spice.Run("bad", DIVIDER.replace("write out.raw\n", ""), tmp_path / "bad", ("out.raw",))
    ended = []
    with pytest.raises(spice.SpiceError, match="bad"):
        spice.execute_all(good + [bad], jobs=2, progress=ended.append)
    assert len(ended) == 4
    assert all((run.folder / "out.raw").is_file() for run in good)


def test_raw_reader_keeps_sweep_order(tmp_path):
    deck = DIVIDER.replace("op", "dc v1 0 2 0.5")
    spice.execute(spice.Run("sweep", deck, tmp_path, ("out.raw",)))
    values = spice.read_raw(tmp_path / "out.raw")
    assert np.allclose(values["v(b)"], [0, 0.375, 0.75, 1.125, 1.5])


def test_raw_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such raw file"):
        spice.read_raw(tmp_path / "none.raw")


def test_raw_reader_refuses_a_truncated_file(tmp_path):
    spice.execute(spice.Run("divider", DIVIDER, tmp_path, ("out.raw",)))
    data = (tmp_path / "out.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-5])
    with pytest.raises(spice.SpiceError, match="bytes of values"):
        spice.read_raw(tmp_path / "cut.raw")


def test_raw_reader_refuses_a_text_file(tmp_path):
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n 0 1\n")
    with pytest.raises(spice.SpiceError, match="not a binary raw file"):
        spice.read_raw(tmp_path / "text.raw")


def test_raw_reader_refuses_a_header_without_counts(tmp_path):
    (tmp_path / "bare.raw").write_bytes(b"Title: x\nVariables:\nBinary:\n")
    with pytest.raises(spice.SpiceError, match="no variable or point count"):
        spice.read_raw(tmp_path / "bare.raw")
