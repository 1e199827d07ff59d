#!/usr/bin/env python3
# ==========================================================================
# decks.py              deck text and ngspice runs outside sign-off
# ==========================================================================
import re
import subprocess
from pathlib import Path


class DeckError(Exception):
    pass


def inlined(path, seen=()):
    """Deck text with its relative includes pasted in, as sign-off reads decks."""
    path = Path(path).resolve()
    if not path.is_file():
        raise DeckError(f"{path}: no such deck")
    seen = seen + (path,)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            child = (path.parent / words[1].strip("\"'")).resolve()
            if child in seen:
                raise DeckError(f"{path}: {child} includes itself")
            lines.append(inlined(child, seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def with_models(text, models):
    """Put the corner's models and cells after the title line."""
    title, _, body = text.partition("\n")
    return "\n".join([title, *models, body])


def with_params(text, **values):
    """Set existing '.param name = value' lines; every name must be there exactly once."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE | re.IGNORECASE)
        if len(pattern.findall(text)) != 1:
            raise DeckError(f"deck has no single .param line for {name}")
        text = pattern.sub(f".param {name} = {value}", text)
    return text


def sample_header(text, seed):
    """Corner header with the kit's mismatch switched on and its own seed."""
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.MULTILINE | re.IGNORECASE)
    option = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(switch.findall(text)) != 1 or len(option.findall(text)) != 1:
        raise DeckError("corner header has no single mismatch switch and seed line")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    return option.sub(f".option seed={int(seed)}", text)


def run_deck(folder, text):
    """Run one deck in its own folder; any ngspice error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    output = (folder / "run.log").read_text(errors="replace")
    if code != 0 or re.search(r"^Error|simulation\(s\) aborted|doAnalyses", output, re.MULTILINE):
        raise DeckError(f"{folder}: ngspice failed (exit {code})")
    return output
