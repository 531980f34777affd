"""Errors that name the file and the item at fault; every input check raises one of these."""


class TargeError(Exception):
    """A bad input or an impossible drawing, with the file and item it concerns."""

    def __init__(self, message, *, path=None, item=None):
        self.path = str(path) if path is not None else None
        self.item = item
        where = ""
        if self.path:
            where += f"{self.path}: "
        if item:
            where += f"{item}: "
        super().__init__(where + message)


class GridError(TargeError):
    pass


class LayerError(TargeError):
    pass


class RuleError(TargeError):
    pass


class TemplateError(TargeError):
    pass


class SchematicError(TargeError):
    pass


class DrawError(TargeError):
    pass


class CompactionError(TargeError):
    pass


class RecordError(TargeError):
    pass


def read_toml(path, error=TargeError):
    """A TOML input read whole; a missing or garbled file is an `error` naming the file."""
    import tomllib
    from pathlib import Path
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error("not found", path=path) from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise error(f"not valid TOML: {exc}", path=path) from None


def print_error(exc, stream=None):
    """The command line's one form of error: `targe: error: ...`, for TargeError and OSError."""
    import sys
    stream = stream or sys.stderr
    if isinstance(exc, OSError):
        print(f"targe: error: {exc.filename or ''}: {exc.strerror or exc}", file=stream)
    else:
        print(f"targe: error: {exc}", file=stream)
    return 1
