import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

LIMITS = Path("signoff/sensor.limits.toml")
MODELS = "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice"
PASSIVES = "{pdk_root}/sky130A/libs.tech/combined/continuous/parameters_{passive}_{corner}.spice"
FIGURE = re.compile(r"^\s*[a-z][\w ]*=\s*-?[\d.]+(e[-+]?\d+)?(\s|$)", re.I)
PROGRESS = re.compile(r"^\s*Doing analysis at TEMP")  # ngspice's note before each analysis at a set .temp
TROUBLE = re.compile(r"^.*(error|failed|could not find|not found|not available).*$", re.I | re.M)


class StudyError(RuntimeError):
    pass


def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise StudyError(f"the corners can't be read from {limits}: {problem}") from None
    found = {corner["name"]: corner for corner in data.get("corner", [])}
    if not found:
        raise StudyError(f"{limits} names no corner")
    return found


def corner_file(corner, pdk_root):
    """The lines that put a study deck at one locked corner. The corner's resistor and capacitor
    parameters are included after the library, whose own are nominal, so that theirs win."""
    lines = [f".lib {MODELS.format(pdk_root=pdk_root)} {corner['process']}"]
    for passive in ("res", "cap"):
        if passive in corner:
            lines.append(f".include {PASSIVES.format(pdk_root=pdk_root, passive=passive, corner=corner[passive])}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def run(deck, corner_name, folder, limits=LIMITS, pdk_root=None, minutes=10, init=()):
    """Run one deck at one corner in its own folder, and return its output. A deck that ngspice
    rejects, a failed measure or a missing deck raises StudyError. Lines in init go to the folder's
    .spiceinit, which ngspice reads before the deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise StudyError(f"no deck {deck}")
    table = corners(limits)
    if corner_name not in table:
        raise StudyError(f"unknown corner {corner_name}; the limits name {', '.join(table)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner_file(table[corner_name], pdk_root))
    if init:
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    shutil.copy(deck, folder / deck.name)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=minutes * 60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise StudyError(f"{deck.name} at {corner_name} ran past {minutes} minutes") from None
    output = result.stdout + result.stderr
    (folder / "output.txt").write_text(output)
    # a figure such as ratio_error_pct = 0.1 is no trouble, however it is named
    trouble = TROUBLE.search("\n".join(line for line in output.splitlines() if not FIGURE.match(line)))
    if result.returncode or trouble:
        raise StudyError(f"{deck.name} at {corner_name}: {trouble[0].strip() if trouble else f'exit {result.returncode}'}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rove_sense.sizing.studies", description="Run study decks at the locked corners.")
    parser.add_argument("decks", nargs="*", type=Path)
    parser.add_argument("--corner", action="append", help="one corner (repeatable); all four by default")
    parser.add_argument("--out", type=Path, default=Path("build/studies"))
    parser.add_argument("--init", action="append", default=[],
                        help="a line for the runs' .spiceinit (repeatable), such as 'set ngbehavior=hsa' as signoff sets")
    options = parser.parse_args(argv)
    decks = options.decks or sorted(Path("benches/studies").glob("*.sp"))
    try:
        names = options.corner or list(corners())
    except StudyError as problem:
        print(f"FAIL {problem}")
        return 1
    if not decks:
        print("FAIL no study deck to run")
        return 1
    failed = 0
    for deck in decks:
        for corner in names:
            try:
                output = run(deck, corner, options.out / deck.stem / corner, init=options.init)
            except StudyError as problem:
                print(f"FAIL {problem}")
                failed += 1
                continue
            print(f"{deck.stem} {corner}")
            for line in output.splitlines():
                if FIGURE.match(line) and not PROGRESS.match(line):
                    print(f"  {line.strip()}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
