"""Errors that the command line turns into one clear message and exit 2."""


class ViafingerError(Exception):
    """Base class: a user-facing error with a clear message."""


class KitError(ViafingerError):
    """The SKY130 kit is missing or incomplete (names the path it looked at)."""


class BadInput(ViafingerError):
    """A parameter is outside what the rules or the library allow."""
