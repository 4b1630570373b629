"""Reads jabtile/sizes.toml through the size rules."""

import tomllib
from pathlib import Path

from . import rules

SIZES = Path(__file__).with_name("sizes.toml")

# every table named pr9t or pr9t_NAME sizes one PR9T bitcell
BITCELL = ("PU1", "PGP", "PD1", "PGN", "PU2", "PD2", "AC1", "MAD", "MDR")
MATCHED = (
    ("PU1", "PU2", "the two inverters must be identical"),
    ("PD1", "PD2", "the two inverters must be identical"),
    ("AC1", "MAD", "MAD must equal AC1 to balance its leakage"),
)


def is_bitcell(cell):
    return cell == "pr9t" or cell.startswith("pr9t_")


def _shown(path):
    """The path as given from the working folder, where it lies inside it."""
    try:
        return path.resolve().relative_to(Path.cwd().resolve())
    except ValueError:
        return path


def _aspects(size):
    fingers = "1 finger" if size.fingers == 1 else f"{size.fingers} fingers"
    return (size.device, f"W {size.w_um:g} um", f"L {size.l_um:g} um", fingers)


def check_bitcell(size_of, where):
    """Refuse a PR9T size set that lacks a device, adds one, or breaks the symmetry of the cell."""
    unknown = sorted(set(size_of) - set(BITCELL))
    if unknown:
        raise rules.RuleError(f"{where}: {', '.join(unknown)} is no device of the PR9T cell "
                              f"({' '.join(BITCELL)})")
    missing = [name for name in BITCELL if name not in size_of]
    if missing:
        raise rules.RuleError(f"{where}: {', '.join(missing)} is missing; a PR9T table sizes all of "
                              f"{' '.join(BITCELL)}")
    for first, second, rule in MATCHED:
        for mine, theirs in zip(_aspects(size_of[second]), _aspects(size_of[first])):
            if mine != theirs:
                raise rules.RuleError(f"{where}: {second} ({mine}) differs from {first} ({theirs}); {rule}")


def load(cell, path=None):
    """Device name to rules.Size for one cell of the sizes file."""
    path = Path(path or SIZES)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise rules.RuleError(f"{path}: {error}") from None
    if cell not in table:
        raise rules.RuleError(f"{path} has no [{cell}] table")
    if not isinstance(table[cell], dict):
        raise rules.RuleError(f"{path}: {cell} is not a table")
    devices = {}
    for name, entry in table[cell].items():
        if not isinstance(entry, dict):
            raise rules.RuleError(f"{path}: {cell}.{name} is not a table of device, w and l")
        try:
            devices[name] = rules.check(entry["device"], entry["w"], entry["l"], entry.get("fingers", 1))
        except KeyError as missing:
            raise rules.RuleError(f"{path}: {cell}.{name} has no {missing.args[0]}") from None
        except rules.RuleError as error:
            raise rules.RuleError(f"{path}: {cell}.{name}: {error}") from None
    if is_bitcell(cell):
        check_bitcell(devices, f"{_shown(path)} [{cell}]")
    return devices
