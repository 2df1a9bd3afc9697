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
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, env=environment, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    pattern = failed(output, errors)
    if pattern is not None:
        raise SpiceError(f"{name}: ngspice log matches '{pattern}', see {log}")
    return output
