import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("arguments, accepted", [
    (["AMP=2u", "CORNER=nokit"], "CORNER=tt, slow or fast"),
    (["AMP=1u", "CORNER=tt"], "AMP=2u or AMP=0u5"),
    (["AMP=", "CORNER=slow"], "AMP=2u or AMP=0u5"),
])
def test_bad_wake_arguments_stop_before_any_run(arguments, accepted, tmp_path):
    done = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "wake", *arguments],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert accepted in done.stderr
    assert "ngspice" not in done.stdout
