import json
from pathlib import Path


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
