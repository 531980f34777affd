"""The characteriser: ngspice decks on the extracted netlists, one process per (cell, corner, input),
measurements read back, and the results that the Liberty writer (liberty.py) turns into a library.

    models.py    the per-corner model deck, build/models/PROCESS.spice, from the kit's files
    library.py   the library's cells, corners and files, read from its sign-off configuration
    logic.py     a cell's function (cells/NAME.toml): pairs, arcs, senses, side states, the slowest pick
    grid.py      the index grid (spec/spec.toml [char]) and the points added where a table bends
    deck.py      the ngspice decks: one session per job, grid points and searches in its .control
    ngspice.py   one ngspice run in its own folder; a failure or an unparsed line is a CharError
    search.py    the bracket-checked bisection for setup, hold and pulse widths
    runner.py    the jobs, the worker pool and the results
    domino.py    a domino cell's setup, hold and precharge searches, and its fastest clock states
    budget.py    the budget in simulated points, by class of cell
    liberty.py   the Liberty writer (and a reader for the views it feeds)
"""
from ..errors import TargeError


class CharError(TargeError):
    """A characterisation step that failed, naming the cell, corner, arc and grid point it concerns."""

    def __init__(self, message, *, cell=None, corner=None, arc=None, point=None, path=None):
        self.cell, self.corner, self.arc, self.point = cell, corner, arc, point
        where = ", ".join(f"{k} {v}" for k, v in
                          (("cell", cell), ("corner", corner), ("arc", arc), ("point", point))
                          if v is not None)
        super().__init__(message, path=path, item=where or None)
