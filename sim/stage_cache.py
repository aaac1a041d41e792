"""Results of a costly stage kept under build/, keyed by a hash of everything they depend on."""

import fcntl
import hashlib
import json
import os

FORMAT = 1


class CacheError(RuntimeError):
    pass


def source_files(root, folders, files=()):
    """Paths under root, relative to it, of the listed files and every file in the folders."""
    found = set(files)
    for folder in folders:
        top = os.path.join(root, folder)
        if not os.path.isdir(top):
            raise CacheError(f"source folder {top} is missing")
        for base, subfolders, names in os.walk(top):
            subfolders[:] = [name for name in subfolders
                             if not name.startswith(".") and name != "__pycache__"]
            for name in names:
                if name.startswith(".") or name.endswith(".pyc"):
                    continue
                found.add(os.path.relpath(os.path.join(base, name), root))
    return sorted(found)


def netlist_lines(text):
    """The netlist without its comment lines.

    The sign-off names the bench in the netlist's first line, so two benches that simulate the
    same cells would otherwise never share an entry.
    """
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def stage_key(netlist_text, header_text, arguments, root, folders, files=()):
    digest = hashlib.sha256()

    def add(label, data):
        digest.update(label.encode() + b"\0" + len(data).to_bytes(8, "little") + data)

    add("format", str(FORMAT).encode())
    add("netlist", netlist_lines(netlist_text).encode())
    add("header", header_text.encode())
    add("arguments", json.dumps(arguments, sort_keys=True).encode())
    for path in source_files(root, folders, files):
        with open(os.path.join(root, path), "rb") as handle:
            add("file " + path, handle.read())
    return digest.hexdigest()


def load(path, key):
    """The value of an entry, or None when it is missing, damaged or made for another key."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        return None
    check, _, body = data.partition(b"\n")
    if check != hashlib.sha256(body).hexdigest().encode():
        return None
    try:
        entry = json.loads(body)
    except ValueError:
        return None
    if not isinstance(entry, dict) or entry.get("key") != key or "value" not in entry:
        return None
    return entry["value"]


def store(path, key, value):
    """Write an entry in full beside its place, then move it there in one step."""
    body = json.dumps({"key": key, "value": value}).encode()
    partial = f"{path}.{os.getpid()}.partial"
    with open(partial, "wb") as handle:
        handle.write(hashlib.sha256(body).hexdigest().encode() + b"\n" + body)
        handle.flush()
        os.fsync(handle.fileno())
    os.replace(partial, path)


def cached(folder, key, compute, note=None):
    """The value for a key: read from its entry, or computed and stored while the lock is held.

    A second process with the same key waits on the lock and then reads what the first one
    stored. Returns (value, True when it was read).
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, key + ".json")
    # the lock is released when its file is closed, also when the holder dies
    note = note or (lambda message: None)
    with open(path + ".lock", "a") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            note("another process is computing this entry, waiting for it")
            fcntl.flock(lock, fcntl.LOCK_EX)
        value = load(path, key)
        if value is not None:
            return value, True
        if os.path.exists(path):
            note(f"entry {path} is damaged, computing it again")
        value = compute()
        store(path, key, value)
        return value, False
