import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngspice_run  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_clean_log_passes():
    assert ngspice_run.failed((CASES / "ngspice_clean.log").read_text()) is None


def test_timestep_stop_fails_every_run():
    text = (CASES / "ngspice_timestep.log").read_text()
    assert ngspice_run.failed(text) is not None
    assert ngspice_run.failed(text, ngspice_run.BLOCK_ERRORS) is not None


def test_interrupted_run_fails_only_block_decks():
    text = (CASES / "ngspice_interrupted.log").read_text()
    assert ngspice_run.failed(text) is None
    assert ngspice_run.failed(text, ngspice_run.BLOCK_ERRORS) == "simulation interrupted"


def test_error_inside_a_word_is_not_an_error():
    assert ngspice_run.failed("No. of Data Rows : 10\nerror_count = 0\n") is None


def test_real_run_and_failing_run(tmp_path):
    good = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    output = ngspice_run.run_deck("good", good, tmp_path)
    assert "v(b) = 5.0" in output
    assert (tmp_path / "good.log").exists()
    bad = "* broken\nv1 a 0 1\n.include /nonexistent/part.spice\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice_run.SpiceError):
        ngspice_run.run_deck("bad", bad, tmp_path)


def test_stderr_notes_do_not_split_printed_lines(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nprintf 'zt_10meg = 9.66'\nprintf 'Note: Starting dynamic gmin stepping\\n' >&2\nprintf '1e+04\\n'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    output = ngspice_run.run_deck("split", "* fake\n.end\n", tmp_path)
    assert "zt_10meg = 9.661e+04\n" in output
    assert "Note: Starting dynamic gmin stepping" in output
    assert "run cpu seconds = " in (tmp_path / "split.log").read_text()
    assert not (tmp_path / "split.stderr").exists()
