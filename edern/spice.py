# =============================================================================
# spice.py    write and run ngspice decks for command benches
# =============================================================================
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def signoff_paths():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set; run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder


def run_deck(folder, name, body, header, netlist, includes=(), minutes=20):
    """Write folder/name.sp around body, run ngspice on it and return its log.

    Any error line, a non-zero exit or a time-out raises SimulationError.
    """
    lines = [f"* {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in includes]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise SimulationError(f"{deck}: {detail}")
    return log
