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


def read_toml(path, what, error=FukrelError):
    """Read a TOML file, raising error with the file's role when it is missing or garbled."""
    import tomllib
    from pathlib import Path

    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: {what} missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise error(f"{path}: not a TOML file ({exc})") from None
