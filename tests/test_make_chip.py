# ==================================================================
# test_make_chip.py  make chip builds every file the chip bench reads
# ==================================================================

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "daysine.toml"

INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
SIM_ARGS = re.compile(r"sim_args\s*=\s*\[([^\]]*)\]")
REMADE = re.compile(r"Must remake target '([^']+)'")


# ------------------------------------------------------------------
# Files the chip bench reads
# ------------------------------------------------------------------

def deck_files(deck):
    """Included netlists, subcircuits and d_cosim logic views of a deck and its includes."""
    files, subcircuits, logic = [], set(), []
    pending = [deck]
    while pending:
        path = pending.pop()
        if path in files:
            continue
        files.append(path)
        if not path.exists():
            continue
        for line in path.read_text().splitlines():
            if match := INCLUDE.match(line):
                pending.append((path.parent / match.group(1).strip("'\"")).resolve())
            if match := SUBCKT.match(line):
                subcircuits.add(match.group(1))
            if match := SIM_ARGS.search(line):
                for argument in re.findall(r'"([^"]+)"', match.group(1)):
                    logic.append(Path(argument.replace("$ROOT", str(ROOT))).resolve())
    return files, subcircuits, logic


def chip_inputs():
    """Every file, relative to the root, that signoff sim of the chip bench reads."""
    config = tomllib.loads(CONFIG.read_text())
    deck = next(bench["deck"] for bench in config["bench"] if bench["name"] == "chip")
    files, subcircuits, logic = deck_files((ROOT / deck).resolve())

    library = config["library"]
    needed = set(files) | set(logic)
    needed |= {(ROOT / library["schematic"].format(cell=cell)).resolve() for cell in library["cells"]}
    needed |= {(ROOT / cell["layout"]).resolve() for cell in config.get("cell", [])
               if "layout" in cell and cell["name"] in subcircuits}
    return sorted(str(path.relative_to(ROOT)) for path in needed), logic


def unbuilt(tree):
    """Files the chip bench reads that a clean tree neither holds nor makes with make chip."""
    run = subprocess.run(["make", "-n", "--debug=b", "chip"], cwd=tree, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    remade = set(REMADE.findall(run.stdout))
    needed, _ = chip_inputs()
    return [name for name in needed if name not in remade and not (tree / name).exists()]


@pytest.fixture
def clean_tree(tmp_path):
    """Copy of the tracked files, without build/."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in listed.decode().split("\0"):
        if name and (ROOT / name).is_file():
            target = tmp_path / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target)
    assert not (tmp_path / "build").exists()
    return tmp_path


# ------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------

def test_inputs_are_found():
    needed, logic = chip_inputs()
    assert "benches/chip.sp" in needed
    assert "spice/daysine_top.spice" in needed
    assert "spice/daysine_ota.spice" in needed
    assert "build/layout/daysine_sinestep.gds" in needed
    assert "build/seq/daysine_seq.vvp" in needed
    assert len(logic) == 1


def test_make_chip_builds_every_input(clean_tree):
    assert unbuilt(clean_tree) == []


@pytest.mark.parametrize("prerequisite, missing", [
    (r" layout\b", "build/layout/daysine_sinestep.gds"),
    (r" \$\(SEQ_LOGIC\)", "build/seq/daysine_seq.vvp"),
])
def test_missing_prerequisite_is_seen(clean_tree, prerequisite, missing):
    makefile = clean_tree / "Makefile"
    text = makefile.read_text()
    changed = re.sub(r"^(chip:.*?)" + prerequisite, r"\1", text, count=1, flags=re.MULTILINE)
    assert changed != text
    makefile.write_text(changed)
    assert unbuilt(clean_tree) == [missing]
