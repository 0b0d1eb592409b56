import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""^\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I | re.M)
COSIM_PATH = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")')


class DeckError(Exception):
    pass


def expand(path, run_folder, seen=()):
    """Deck text with the project's own includes written out, for decks run outside sign-off."""
    path = Path(path).resolve()
    if path in seen:
        raise DeckError(f"{path} includes itself")
    text = path.read_text()

    # ngspice lowers the case of a sim_args path, so the compiled logic is linked into the run folder
    def link(match):
        target = ROOT / match[2]
        if not target.exists():
            raise DeckError(f"{target} is missing: run 'make rtl' first")
        place = Path(run_folder) / target.name.lower()
        if place.is_symlink() or place.exists():
            place.unlink()
        place.symlink_to(target)
        return f"{match[1]}./{place.name}{match[3]}"

    text = COSIM_PATH.sub(link, text).replace("$ROOT/", f"{ROOT}/")

    def inline(match):
        child = (path.parent / match[1]).resolve()
        if not child.exists():
            raise DeckError(f"{path}: included file {match[1]} is missing")
        return expand(child, run_folder, (*seen, path))

    return INCLUDE.sub(inline, text)


def signoff_files():
    """The header and netlist that sign-off hands to a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise DeckError(f"{missing.args[0]} is not set: run this through 'signoff sim' or 'signoff run'") from None


def run(deck_text, folder, name):
    """Run one deck in batch mode and return its log, failing on any ngspice error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line)]
    if done.returncode != 0 or errors:
        raise DeckError(f"ngspice failed on {deck}: {errors[0] if errors else f'exit code {done.returncode}'}")
    return log.read_text()
