"""Replaces one generated section of a reStructuredText file between its comment markers."""


class SectionError(Exception):
    pass


def replace(text, name, body):
    """text with the lines between `.. begin NAME` and `.. end NAME` replaced by body."""
    begin, end = f".. begin {name}", f".. end {name}"
    lines = text.split("\n")
    starts = [number for number, line in enumerate(lines) if line.rstrip() == begin]
    stops = [number for number, line in enumerate(lines) if line.rstrip() == end]
    if len(starts) != 1 or len(stops) != 1:
        raise SectionError(f"needs one '{begin}' and one '{end}' line, found {len(starts)} and {len(stops)}")
    start, stop = starts[0], stops[0]
    if stop < start:
        raise SectionError(f"'{end}' comes before '{begin}'")
    inner = body.strip("\n").split("\n")
    return "\n".join(lines[:start + 1] + [""] + inner + [""] + lines[stop:])
