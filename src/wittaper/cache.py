# Extraction cache

import hashlib
import json
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "extract"

# Kit files the benches read
KIT_FILES = ("libs.tech/ngspice/models", "libs.tech/ngspice/osdi", "libs.tech/ngspice/.spiceinit",
             "libs.tech/magic/ihp-sg13g2-extract.tech",
             "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")


class CacheError(RuntimeError):
    """A cache file that cannot be read back."""


def digest(value):
    """Short hash of a JSON-able value."""
    text = json.dumps(value, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()[:10]


def kit_version():
    """Kit name and a hash of every model and rule file that the extraction reads."""
    base = kit.root()
    hasher = hashlib.sha256()
    for name in KIT_FILES:
        path = base / name
        if not path.exists():
            raise CacheError(f"{path} does not exist; the extraction reads it")
        files = sorted(item for item in path.rglob("*") if item.is_file()) if path.is_dir() else [path]
        for item in files:
            hasher.update(str(item.relative_to(base)).encode())
            hasher.update(item.read_bytes())
    return f"{kit.NAME}-{hasher.hexdigest()[:10]}"


def path(kind, corner, key, folder=FOLDER):
    """File of one cached result, named by kind, kit version, corner and key."""
    return Path(folder) / f"{kind}_{key['kit']}_{corner}_{digest(key)}.json"


def load(file, key):
    """Return the cached data of a file whose key matches, or None when there is no such file."""
    file = Path(file)
    if not file.exists():
        return None
    try:
        stored = json.loads(file.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CacheError(f"{file}: not a cache file ({error}); delete it to extract again") from None
    if not isinstance(stored, dict) or stored.get("key") != key or "data" not in stored:
        raise CacheError(f"{file}: its key does not match this extraction; delete it to extract again")
    return stored["data"]


def store(file, key, data):
    file = Path(file)
    file.parent.mkdir(parents=True, exist_ok=True)
    temporary = file.with_suffix(".part")
    temporary.write_text(json.dumps({"key": key, "data": data}, indent=1, sort_keys=True) + "\n")
    temporary.replace(file)
    return file
