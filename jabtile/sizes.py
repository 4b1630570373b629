"""Reads jabtile/sizes.toml through the size rules."""

import tomllib
from pathlib import Path

from . import rules

SIZES = Path(__file__).with_name("sizes.toml")


def load(cell, path=None):
    """Device name to rules.Size for one cell of the sizes file."""
    path = Path(path or SIZES)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise rules.RuleError(f"{path}: {error}") from None
    if cell not in table:
        raise rules.RuleError(f"{path} has no [{cell}] table")
    devices = {}
    for name, entry in table[cell].items():
        try:
            devices[name] = rules.check(entry["device"], entry["w"], entry["l"], entry.get("fingers", 1))
        except KeyError as missing:
            raise rules.RuleError(f"{path}: {cell}.{name} has no {missing.args[0]}") from None
        except rules.RuleError as error:
            raise rules.RuleError(f"{path}: {cell}.{name}: {error}") from None
    return devices
