"""What the generated records share: a run's printed figures, reST tables and the marker
blocks that the scripts renew in place."""

import datetime
import re
import subprocess
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(path):
    """{name: last value} of the 'name = number' lines of a log."""
    text = path.read_text(errors="replace")
    return {name.lower(): float(value)
            for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)", text)}


def table(header, rows):
    """A simple reST table of header and rows, every cell a string."""
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def between(text, begin, end, block, where):
    """text with everything between begin and end (markers kept) replaced by block."""
    if begin not in text or end not in text:
        sys.exit(f"{where}: no '{begin}' and '{end}' markers")
    head, rest = text.split(begin, 1)
    return f"{head}{begin}\n{block}\n{end}{rest.split(end, 1)[1]}"


def renew(document, title, begin, end, block):
    """Write block between the markers of document, made with its title if it is new."""
    text = document.read_text() if document.exists() else f"{title}\n{'=' * len(title)}\n\n{begin}\n{end}\n"
    document.write_text(between(text, begin, end, f"\n{block}\n", document))


def run_days(logs):
    """'on DAY' or 'from DAY to DAY' of the logs' last changes."""
    stamps = [log.stat().st_mtime for log in logs]
    if not stamps:
        return "on no recorded day"
    first, last = (datetime.date.fromtimestamp(stamp).isoformat() for stamp in (min(stamps), max(stamps)))
    return f"on {first}" if first == last else f"from {first} to {last}"


def commit_words(root, sources):
    """'HASH', or 'HASH with uncommitted changes to ...' where a source that a record follows differs from it."""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if result.returncode:
            sys.exit(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout
    words = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--", *sources).splitlines() if line.strip()]
    return f"{words} with uncommitted changes to {', '.join(changed)}" if changed else words
