import os
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.fixture(scope="module")
def clean_copy(tmp_path_factory):
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    copy = tmp_path_factory.mktemp("tracked")
    for name in listing.stdout.decode().split("\0"):
        source = ROOT / name
        if not name or not source.is_file():
            continue
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    return copy


def test_patches_are_found():
    assert [path.name for path in PATCHES]


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_exactly(clean_copy, path):
    text = path.read_text()

    # patch without fuzz, and no hunk moved from its stated line
    dry = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "--batch"], cwd=clean_copy, input=text, capture_output=True, text=True)
    said = dry.stdout + dry.stderr
    assert dry.returncode == 0, said
    assert "offset" not in said and "fuzz" not in said and "FAILED" not in said, said

    # git apply outside any repository, which reports an offset only when verbose
    check = subprocess.run(
        ["git", "apply", "--check", "--verbose", "-"],
        cwd=clean_copy,
        input=text,
        capture_output=True,
        text=True,
        env=dict(os.environ, GIT_CEILING_DIRECTORIES=str(clean_copy.parent)),
    )
    said = check.stdout + check.stderr
    assert check.returncode == 0, said
    assert "offset" not in said, said


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(path):
    assert "deliberate test bug" in path.read_text().splitlines()[0]


def test_configured_faults_name_existing_patches():
    named = []
    for configuration in sorted((ROOT / "signoff").glob("*.toml")):
        for fault in tomllib.loads(configuration.read_text()).get("fault", []):
            if "patch" in fault:
                named.append((configuration.name, fault["patch"]))
    assert named
    missing = [entry for entry in named if not (ROOT / entry[1]).is_file()]
    assert missing == []
