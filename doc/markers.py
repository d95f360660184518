"""Replaces the generated block between a document's begin and end markers."""

import sys


def between(text, begin, end, block, where):
    """text with everything between begin and end (markers kept) replaced by block."""
    if begin not in text or end not in text:
        sys.exit(f"{where}: no '{begin}' and '{end}' markers")
    head, rest = text.split(begin, 1)
    return f"{head}{begin}\n{block}\n{end}{rest.split(end, 1)[1]}"
