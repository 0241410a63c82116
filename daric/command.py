"""The signoff environment of a command bench, and one ngspice run in its folder."""

import os
import re
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from None


def run_ngspice(deck, log):
    try:
        process = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                                 capture_output=True, text=True, timeout=3600)
    except (OSError, subprocess.SubprocessError) as error:
        raise BenchError(f"ngspice did not run: {error}") from None
    text = process.stdout + process.stderr
    log.write_text(text)
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}, see {log.name}")
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice reported an error, see {log.name}")
    return text
