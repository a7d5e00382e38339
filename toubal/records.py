"""Figures and tables of the generated records."""

import pathlib


def read_figures(path):
    """Return the 'name = number' lines of a log, or nothing for a missing log."""
    path = pathlib.Path(path)
    figures = {}
    if not path.is_file():
        return figures
    for line in path.read_text(errors="replace").splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            continue
    return figures


def table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    lines.append(rule)
    return "\n".join(lines)
