import os
import re
import subprocess
from pathlib import Path

from zcd.waveform import flat_probe

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""^\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I | re.M)
COSIM_PATH = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")')


class DeckError(Exception):
    pass


def expand(path, run_folder=None, seen=()):
    """Deck text with the project's own includes written out, for decks run outside sign-off.
    Without a run folder the text is only read, and the compiled logic is not linked."""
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

    if run_folder is not None:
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


class NetlistCells(frozenset):
    """The netlist's cell names, and whether its zcd is one flat extraction."""
    flat = False


def cell_names(netlist):
    text = Path(netlist).read_text()
    cells = NetlistCells(match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text, re.I | re.M))
    top = re.search(r"^\.subckt\s+zcd\b.*?^\.ends", text, re.I | re.M | re.S)
    cells.flat = bool(top) and not re.search(r"\scomparator\s*$", top[0], re.I | re.M)
    return cells


def compose(top, path, folder, cells, tail="", control=True):
    """A deck of the project with its own copies of the netlist's cells left out, as sign-off
    does for a plain deck, and the extra lines put before its end. Without control, the deck's
    own control blocks are left out too."""
    lines, skipping, in_control = [], False, False
    for line in expand(path, folder).splitlines():
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if start and start[1].lower() in cells:
            skipping = True
        if not control and re.match(r"\s*\.control\b", line, re.I):
            in_control = True
        if not skipping and not in_control and not re.fullmatch(r"\s*\.end\s*", line, re.I):
            lines.append(line)
        if skipping and re.match(r"\s*\.ends\b", line, re.I):
            skipping = False
        if in_control and re.match(r"\s*\.endc\b", line, re.I):
            in_control = False
    deck = top + "\n".join(lines) + "\n" + tail + ".end\n"
    return flat_probe(deck) if getattr(cells, "flat", False) else deck
