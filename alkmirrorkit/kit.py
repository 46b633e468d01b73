import os
from pathlib import Path

from .errors import KitError

FILES = {
    "sky130A": {
        "technology": "sky130A/libs.tech/magic/sky130A.tech",
        "layers": "sky130A/libs.tech/klayout/tech/sky130A.lyp",
        "magicrc": "sky130A/libs.tech/magic/sky130A.magicrc",
    }
}


def kit_file(kit, kind, pdk_root=None):
    if kit not in FILES:
        raise KitError(f"unknown kit {kit!r}; known kits: {', '.join(sorted(FILES))}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / FILES[kit][kind]


def cached_loader(kind, parse):
    cache = {}

    def load(kit="sky130A", pdk_root=None):
        path = kit_file(kit, kind, pdk_root)
        if path not in cache:
            cache[path] = parse(path)
        return cache[path]

    return load
