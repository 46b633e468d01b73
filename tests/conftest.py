from pathlib import Path

import pytest

MIRROR = {
    "cell": "probe",
    "kind": "mirror",
    "device": "nfet_01v8_lvt",
    "w": 1.0,
    "l": 0.5,
    "fingers": 2,
    "ratio": [2, 1],
    "pattern": "ABA",
    "dummies": 1,
    "ring": "ptap",
}


def mirror_mapping(**values):
    return changed_mapping(MIRROR, **values)


def changed_mapping(base, **values):
    data = dict(base)
    for key, value in values.items():
        if value is None:
            data.pop(key)
        else:
            data[key] = value
    return data


ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def root():
    return ROOT
