# ------------------------------------------------------------------------------
# sealed.py                  manifests over records a test writes
# ------------------------------------------------------------------------------
# A test that writes a record by hand, garbled or not, seals it as its stage
# would: the manifest then matches, so the reader's own checks are what the
# test reaches.

import shutil
import tempfile
from pathlib import Path

from clampcap.method import kit, manifest

# record name       stage
STAGES = {
    "selection.csv":         "characterise",
    "ramps.csv":             "characterise",
    "summary.csv":           "characterise",
    "ac_check.csv":          "ac_check",
    "kit_values.csv":        "kit_median",
    "kit_median.csv":        "kit_median",
    "path_check.csv":        "path_check",
    "three_state_check.csv": "three_state_check",
    "gates.csv":             "gates",
    "misses.csv":            "gates",
    "yosys_map.txt":         "yosys_map",
}


def seal(*paths):
    """Manifests over records already written, one a stage and folder."""
    stages = {}
    for path in map(Path, paths):
        stage = STAGES.get(path.name, path.stem)
        stages.setdefault((path.parent, stage), []).append(path)
    for (folder, stage), files in stages.items():
        listed = manifest.manifest_path(folder, stage)
        names = set(manifest.read_manifest(listed)["files"]) if listed.is_file() else set()
        names |= {path.name for path in files}
        manifest.write_stage(folder, stage, {name: (folder / name).read_bytes()
                                             for name in sorted(names)
                                             if (folder / name).is_file()})


def seal_folder(folder):
    """Every record of a folder under its stage's manifest."""
    seal(*[path for path in sorted(Path(folder).iterdir())
           if path.name in STAGES])


def sealed_copy(*paths):
    """Copies of case records in a folder of the test build, sealed."""
    folder = Path(tempfile.mkdtemp(prefix="sealed-", dir=kit.build_dir()))
    copies = [Path(shutil.copy(path, folder)) for path in paths]
    seal(*copies)
    return copies
