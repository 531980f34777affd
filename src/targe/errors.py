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
