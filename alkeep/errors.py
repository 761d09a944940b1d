"""Errors that the CLI prints as one clear line (no traceback)."""


class AlkeepError(Exception):
    """A user-facing error: bad input, missing tool or PDK, failed check."""


class SourceError(AlkeepError):
    """A malformed source file; names the file and line."""

    def __init__(self, path, line, message):
        self.path, self.line, self.message = str(path), line, message
        super().__init__(f"{path}:{line}: {message}")
