"""Errors that the command line turns into one clear message and exit 2."""


class ViafingerError(Exception):
    """Base class: a user-facing error with a clear message."""


class KitError(ViafingerError):
    """The SKY130 kit is missing or incomplete (names the path it looked at)."""


class BadInput(ViafingerError):
    """A parameter is outside what the rules or the library allow."""


def guarded(fn):
    """Run fn() for a command line: (result, 0); or print one error line and return
    (None, 2) for bad input, (None, 1) for any other ViafingerError."""
    import sys
    try:
        return fn(), 0
    except BadInput as e:
        print(f"error: {e}", file=sys.stderr)
        return None, 2
    except ViafingerError as e:
        print(f"error: {e}", file=sys.stderr)
        return None, 1
