"""Reading a GDS for the own rule scripts."""

import klayout.db as db


class RuleError(Exception):
    pass


def load(path):
    """The layout and its one top cell; a file that cannot be read, or has no single top, fails."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]
