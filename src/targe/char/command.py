"""`targe char LIB... [--corner C]...` and `targe views LIB...`: what the command line runs.

char characterises every corner asked for (all of the library's by default) in one pool, then
writes one Liberty per corner, and beside it, where the library has domino cells, the fastest side
state of their clock arcs (LIBERTY_NAME.fastest.json); views writes each cell's Verilog from the
typical corner's Liberty. Every library's files are made in memory first, so a failure leaves no
half-written set.
"""

from ..build import header
from ..io.spice import atomic_write
from . import domino, grid, liberty, library, runner


def char(keys, corners=None, out="build", root=None):
    s = grid.settings()
    libs = [library.load(k, **({"root": root} if root else {})) for k in keys]
    res = runner.characterise([(lib, corners) for lib in libs], out, s)
    texts = {}
    for lib in libs:
        areas = {c: _area(lib, c) for c in lib.cells}
        for (key, cname), r in res.items():
            if key == lib.key:
                path = lib.liberty_path(out, lib.corner(cname))
                texts[path] = liberty.text(r, areas, header(f"targe char {lib.key} --corner {cname}"))
                fast = domino.fastest_text(r)
                if fast:
                    texts[path.with_suffix(".fastest.json")] = fast
    for path, text in texts.items():
        atomic_write(path, text)
        print(path)


def views(keys, out="build", root=None):
    from ..views import verilog
    for k in keys:
        lib = library.load(k, **({"root": root} if root else {}))
        for p in verilog.write(lib, out, header(f"targe views {k}")):
            print(p)


def _area(lib, cell):
    w, h = library.lef_size(lib.lef_path(cell), cell)
    return round(w * h, 6)
