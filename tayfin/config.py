"""Specification and project configuration."""

import tomllib
from pathlib import Path


class ConfigError(ValueError):
    pass


def read_toml(path: Path | str) -> dict:
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} cannot be read: {error}") from None


def included(path: Path | str, root: Path | str = ".") -> list[dict]:
    """A sign-off configuration and every file it includes, the included ones first."""
    data = read_toml(path)
    names = data.get("include", [])
    names = [names] if isinstance(names, str) else names
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise ConfigError(f"{path}: include is not a file name or a list of them")
    return [found for name in names for found in included(Path(root) / name, root)] + [data]
