# ==============================================================================
#  netlist.py  --  SPICE netlist lines with includes read in place
# ==============================================================================

from pathlib import Path


class NetlistError(ValueError):
    """A netlist that cannot be read."""


def logical_lines(text):
    """Lines with continuations joined and comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def netlist_lines(path, parents=()):
    """Logical lines of a netlist with the files it includes read in place."""
    path = Path(path).resolve()
    if path in parents:
        raise NetlistError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    lines = []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            lines += netlist_lines(path.parent / words[1].strip("'\""), (*parents, path))
        else:
            lines.append(line)
    return lines
