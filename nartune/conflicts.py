"""Leftover merge-conflict markers in the project's tracked files."""

import argparse
import subprocess
import sys
from pathlib import Path

SIDES = ("<<<<<<<", ">>>>>>>", "|||||||")
SEPARATOR = "======="


def markers(text):
    """Line numbers (from 1) of conflict markers in text.

    A line of seven '=' under or over a seven-letter title is the title's rule, not a marker.
    """
    lines = text.splitlines()
    found = []
    for number, line in enumerate(lines, start=1):
        if any(line == side or line.startswith(side + " ") for side in SIDES):
            found.append(number)
        elif line == SEPARATOR:
            above = lines[number - 2] if number >= 2 else ""
            below = lines[number] if number < len(lines) else ""
            underline = len(above) == 7 and above.strip() == above and above != SEPARATOR
            overline = (len(below) == 7 and number + 1 < len(lines) and lines[number + 1] == SEPARATOR)
            if not (underline or overline):
                found.append(number)
    return found


def tracked_files(root):
    result = subprocess.run(["git", "-C", str(root), "ls-files", "-z"], capture_output=True, check=False)
    if result.returncode != 0:
        raise RuntimeError(f"git ls-files failed in {root}: {result.stderr.decode(errors='replace').strip()}")
    # an unmerged file is listed once for each of its stages
    return [root / name for name in dict.fromkeys(result.stdout.decode().split("\0")) if name]


def scan(paths):
    """(path, line) of every marker in the text files among paths; binary files are passed over."""
    hits = []
    for path in paths:
        data = path.read_bytes()
        if b"\0" in data:
            continue
        hits.extend((path, number) for number in markers(data.decode("utf-8", errors="replace")))
    return hits


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail on a leftover merge-conflict marker in a tracked file.")
    parser.add_argument("--root", type=Path, default=Path("."))
    options = parser.parse_args(argv)
    try:
        paths = tracked_files(options.root)
    except (OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not paths:
        print(f"error: no tracked files under {options.root}", file=sys.stderr)
        return 1
    hits = scan(paths)
    for path, number in hits:
        print(f"error: {path}:{number}: merge-conflict marker", file=sys.stderr)
    if hits:
        return 1
    print(f"== conflicts: no merge-conflict marker in {len(paths)} tracked files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
