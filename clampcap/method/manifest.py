# ------------------------------------------------------------------------------
# manifest.py                stage records and the manifests over them
# ------------------------------------------------------------------------------
# A stage writes its records, then its manifest, last: the size and SHA-256
# of each record and of each manifest that the stage read. A reader checks the
# manifest before it reads a record, so a record edited by hand, cut short by
# an interrupted stage or left over from other inputs stops the reader with
# one line naming the file.

import hashlib
import json
import os
from pathlib import Path

SUFFIX  = ".manifest.json"
VERSION = 1


class ManifestError(RuntimeError):
    pass


# ---- files -------------------------------------------------------------------

def manifest_path(folder, stage):
    return Path(folder) / f"{stage}{SUFFIX}"


def file_record(path):
    data = Path(path).read_bytes()
    return dict(size=len(data), sha256=hashlib.sha256(data).hexdigest())


def _replace(target, write):
    """Write through a temporary file beside the target, then rename."""
    temporary = target.with_name(f".{target.name}.{os.getpid()}.tmp")
    try:
        write(temporary)
        os.replace(temporary, target)
    finally:
        temporary.unlink(missing_ok=True)


def _writer(content):
    if callable(content):
        return content
    if isinstance(content, bytes):
        return lambda path: path.write_bytes(content)
    if isinstance(content, str):
        return lambda path: path.write_text(content)
    # a pandas frame: the records' six digits
    return lambda path: content.to_csv(path, index=False, float_format="%.6g")


# ---- writing -----------------------------------------------------------------

def write_stage(folder, stage, records, inputs=()):
    """Records of a stage, {name: text, bytes, frame or writer}, then its manifest.

    The old manifest goes first, so a stage that stops part way leaves its
    records under no manifest. inputs are the manifests the stage read.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    manifest = manifest_path(folder, stage)
    manifest.unlink(missing_ok=True)
    files = {}
    for name, content in records.items():
        target = folder / name
        _replace(target, _writer(content))
        files[name] = file_record(target)
    read = {}
    for path in inputs:
        path = Path(path)
        if not path.is_file():
            raise ManifestError(f"{stage}: input manifest {path} missing")
        read[os.path.relpath(path, folder)] = file_record(path)["sha256"]
    body = json.dumps(dict(version=VERSION, stage=stage, files=files, inputs=read),
                      indent=1, sort_keys=True) + "\n"
    _replace(manifest, lambda path: path.write_text(body))
    return manifest


# ---- checking ----------------------------------------------------------------

def read_manifest(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ManifestError(f"manifest {path} does not read: {error}") from None
    if not (isinstance(data, dict) and data.get("version") == VERSION
            and isinstance(data.get("files"), dict)
            and isinstance(data.get("inputs"), dict)):
        raise ManifestError(f"manifest {path} is not a version {VERSION} manifest")
    return data


def owner(path):
    """The manifest of the record's folder that lists it."""
    path = Path(path)
    owners = [candidate for candidate in sorted(path.parent.glob(f"*{SUFFIX}"))
              if path.name in read_manifest(candidate)["files"]]
    if not owners:
        raise ManifestError(f"{path} is listed in no manifest of its folder: the stage "
                            "that writes it did not finish; run it again")
    if len(owners) > 1:
        raise ManifestError(f"{path} is listed in {len(owners)} manifests: "
                            f"{', '.join(str(o) for o in owners)}")
    return owners[0]


def check_manifest(manifest):
    """Every record and input of a manifest as it was written; its stage name."""
    manifest = Path(manifest)
    data = read_manifest(manifest)
    folder = manifest.parent
    for name, expected in sorted(data["files"].items()):
        path = folder / name
        if not path.is_file():
            raise ManifestError(f"{path} missing; its manifest {manifest} lists it")
        found = file_record(path)
        if found["size"] != expected.get("size"):
            raise ManifestError(f"{path} holds {found['size']} bytes, its manifest "
                                f"{manifest} {expected.get('size')}: changed since "
                                f"{data['stage']} wrote it")
        if found["sha256"] != expected.get("sha256"):
            raise ManifestError(f"{path} does not match its SHA-256 in {manifest}: "
                                f"changed since {data['stage']} wrote it")
    for name, expected in sorted(data["inputs"].items()):
        path = (folder / name).resolve()
        if not path.is_file():
            raise ManifestError(f"{manifest}: input manifest {path} missing; run "
                                f"{data['stage']} again")
        if file_record(path)["sha256"] != expected:
            raise ManifestError(f"{manifest}: {data['stage']} read other records than "
                                f"those of {path} now; run {data['stage']} again")
    return data["stage"]


def verify(path):
    """Check the manifest that lists a record; the manifest's path."""
    manifest = owner(path)
    check_manifest(manifest)
    return manifest


def verify_stage(folder, stage):
    """Check a stage's manifest in its folder; its path."""
    manifest = manifest_path(folder, stage)
    if not manifest.is_file():
        raise ManifestError(f"manifest {manifest} missing: {stage} did not finish; "
                            "run it again")
    check_manifest(manifest)
    return manifest
