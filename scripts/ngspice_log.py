# Figures echoed by a deck

import re


def read_figures(path, names):
    """The figures NAMES that an ngspice log prints as 'name = value'."""
    if not path.is_file():
        raise ValueError(f"missing ngspice log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable figure in {path}: {line.strip()}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}: the run did not finish")
    return figures
