import csv
import json
from pathlib import Path

VALUES = ["row", "where", "value", "unit", "netlist"]


def read_object(path, error, what="sizing"):
    path = Path(path)
    try:
        value = json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise error(f"{path}: unreadable ({problem})") from None
    if not isinstance(value, dict):
        raise error(f"{path}: not a json object")
    return value


# written aside and moved into place, so that a reader never sees half a file
def write_whole(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text(text)
    temporary.replace(path)


def _fields(line):
    try:
        return next(csv.reader([line]), [])
    except csv.Error:
        return []


def read_values(path, error):
    """(place, fields) of each line of a values.csv that the sign-off command leaves, after its header"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise error(f"{path}: no such values file") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: unreadable ({problem})") from None
    if not lines or _fields(lines[0]) != VALUES:
        raise error(f"{path}: the first line is not {','.join(VALUES)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        at = f"{path} line {number}"
        fields = _fields(line)
        if len(fields) != len(VALUES):
            raise error(f"{at}: unparsed line {line!r}")
        rows.append((at, fields))
    return rows
