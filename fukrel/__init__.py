"""Fukrel sizing tool."""


class FukrelError(Exception):
    """A failure that the command line reports in one line."""


def finite(token, where, error=FukrelError):
    """Return a printed value as a float, raising error for anything but a finite number."""
    try:
        value = float(token)
    except (TypeError, ValueError):
        raise error(f"{where}: garbled value '{token}'") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise error(f"{where}: non-finite value '{token}'")
    return value
