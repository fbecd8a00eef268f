"""Decks shared by the benches of one sign-off run

Several command benches run the same deck at the same corner: the model and loop benches the
short TDC deck, the model and dco_noise benches the DCO noise decks, the model and dco_push
benches the DCO pushing decks, the model and tdc_push benches the TDC pushing deck, and the loop
and loop_check benches every deck up to the check run. ngspice gives the same output for the same deck and the same included files, so within one
sign-off run the first bench to ask for a deck runs it and publishes the files that the run
wrote, and a bench that asks for the same deck later takes a copy of them. A bench that asks
while the run is going waits for it. The key is the deck's name and text, with each included
file (less its whole-line comments) and each file named in key_files taken by its content rather
than its path, so a changed netlist, header or seed is a different deck. Outside a sign-off run's folder (a make target's
own folder) every deck runs on its own.
"""

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

INCLUDE = re.compile(r"(?im)^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)")


def store():
    """The shared folder of this sign-off run, or None outside one. signoff runs a command bench in
    RUN/spec/BENCH/CORNER, so RUN is three levels up."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    parents = Path(folder).resolve().parents
    if len(parents) < 3 or parents[1].name != "spec":
        return None
    return parents[2] / "shared_decks"


def content_hash(path, spice=False):
    """sha256 of a file. With spice, whole-line comments are left out, since ngspice ignores them and
    signoff heads each bench's netlist with a comment that names the bench."""
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        if spice:
            for line in handle:
                if not line.lstrip().startswith(b"*"):
                    digest.update(line)
        else:
            for block in iter(lambda: handle.read(1 << 20), b""):
                digest.update(block)
    return digest.hexdigest()


def key(deck, folder, name, key_files=()):
    """The deck's name and text with its own folder and each included file replaced by content."""
    folder = Path(folder).resolve()

    def by_content(match):
        path = Path(match.group(2).strip("\"'"))
        if not path.is_absolute():
            path = folder / path
        if path.is_file():
            return f"{match.group(1)}<{content_hash(path, spice=True)}>"
        return match.group(0)

    text = INCLUDE.sub(by_content, deck).replace(str(folder), "<folder>")
    digest = hashlib.sha256(f"{name}\n{text}".encode())
    for path in key_files:
        digest.update(f"\n{Path(path).name}\n{content_hash(path)}".encode())
    return digest.hexdigest()[:32]


def snapshot(folder):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size) for path in Path(folder).iterdir() if path.is_file()}


def run(deck, folder, name, runner, key_files=()):
    """runner(deck, folder, name) -> (text, cpu seconds) once per sign-off run for this deck. A bench
    that takes a published run gets its text and zero CPU, since the other bench spent it."""
    shared = store()
    if shared is None:
        return runner(deck, folder, name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shared.mkdir(parents=True, exist_ok=True)
    ident = key(deck, folder, name, key_files)
    published = shared / ident
    with open(shared / f"{ident}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (published / "origin").is_file():
            for path in published.iterdir():
                if path.name != "origin":
                    shutil.copy2(path, folder / path.name)
            (folder / f"{name}.sp").write_text(deck)
            (folder / f"{name}.shared").write_text(
                f"run by the bench in {(published / 'origin').read_text().strip()}; this bench took a copy of its files\n")
            return (folder / f"{name}.log").read_text(errors="replace"), 0.0

        before = snapshot(folder)
        text, cpu = runner(deck, folder, name)
        staging = shared / f"{ident}.part"
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir()
        for file, stamp in snapshot(folder).items():
            if before.get(file) != stamp:
                shutil.copy2(folder / file, staging / file)
        (staging / "origin").write_text(f"{folder.resolve()}\n")
        staging.rename(published)
        return text, cpu
