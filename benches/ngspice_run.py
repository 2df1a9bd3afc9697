"""One ngspice batch run: deck written to its folder, log kept, failures raised."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ERROR PATTERNS
# A whole-receiver run may end on its own 'stop when', which ngspice reports as an interrupted
# simulation, so only the block decks add that pattern.
ERRORS = (r"^\s*(Error|Fatal)\b", r"[Tt]imestep too small")
BLOCK_ERRORS = ERRORS + (r"simulation interrupted", r"no convergence")


class SpiceError(RuntimeError):
    pass


def failed(output, errors=ERRORS):
    """The first error pattern found in an ngspice log, or None."""
    for pattern in errors:
        if re.search(pattern, output, flags=re.MULTILINE):
            return pattern
    return None


def run_deck(name, text, folder, errors=ERRORS):
    """Runs deck text as folder/name.sp from the project root and returns the log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ)
    environment.setdefault("SPICE_USERINIT_DIR", str(folder))

    # The run's own CPU time goes at the end of its log, taken from wait4 because a bench may run
    # two decks at once from one process. stdout and stderr go to files of their own, because
    # ngspice writes its notes to stderr in the middle of printed lines.
    errors_path = folder / f"{name}.stderr"
    with log.open("w") as output, errors_path.open("w") as error_output:
        child = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=ROOT, env=environment, stdout=output,
                                 stderr=error_output, text=True)
        _, status, usage = os.wait4(child.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    output = log.read_text() + errors_path.read_text()
    errors_path.unlink()
    log.write_text(output + f"\nrun cpu seconds = {usage.ru_utime + usage.ru_stime:.1f}\n")

    if code != 0:
        raise SpiceError(f"{name}: ngspice failed with exit code {code}, see {log}")
    pattern = failed(output, errors)
    if pattern is not None:
        raise SpiceError(f"{name}: ngspice failed, its log matches '{pattern}', see {log}")
    return output
