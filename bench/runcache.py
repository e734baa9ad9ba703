# ---------------------------------------------------------------------------
# runcache.py : block runs shared by the benches of one sign-off run
# ---------------------------------------------------------------------------
import contextlib
import fcntl
import hashlib
import os
import pathlib
import pickle
import re
import threading

import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUBCIRCUIT = re.compile(r"(?ims)^[ \t]*\.subckt[ \t]+(\S+).*?^[ \t]*\.ends\b[^\n]*\n?")
INSTANCE = re.compile(r"(?im)^[ \t]*x\S*((?:[ \t]+[^\s=]+)+)")


class CacheError(RuntimeError):
    pass


def cache_folder(environ=os.environ):
    """run_cache in the folder of the sign-off run, or None outside one.

    The lane, core, vco and blocks benches of one corner run the same core
    and VCO decks, so each such run is made once in a sign-off run and read
    by the others, and by the planted faults' runs where the patch leaves
    the run's cells and sources as they were. signoff empties its run folder
    first, so nothing is read from an earlier run.
    """
    text = environ.get("SIGNOFF_DIR", "")
    if not text:
        return None
    path = pathlib.Path(text).resolve()
    spec = next((parent for parent in path.parents if parent.name == "spec"), None)
    if spec is None:
        return None
    root = spec.parent
    if root.parent.parent.name == "faults":     # faults/NAME/run/spec of the same run
        root = root.parent.parent.parent
    return root / "run_cache"


def subcircuits(text):
    """Each subcircuit of a netlist by its lower-case name."""
    found = {}
    for match in SUBCIRCUIT.finditer(text):
        found.setdefault(match.group(1).lower(), match.group(0))
    return found


def instance_models(text):
    """Names that instance lines of text refer to, as candidates for subcircuits."""
    names = set()
    for match in INSTANCE.finditer(text):
        names.update(token.lower() for token in match.group(1).split())
    return names


def used_cells(deck, cells):
    """Text of every subcircuit of the cells netlist that the deck reaches, in name order."""
    defined = subcircuits(pathlib.Path(cells).read_text())
    if not defined:
        raise CacheError(f"{cells} defines no subcircuit")
    wanted, queue = set(), sorted(instance_models(deck) & defined.keys())
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        wanted.add(name)
        queue += sorted((instance_models(defined[name]) & defined.keys()) - wanted)
    return "".join(defined[name] for name in sorted(wanted))


def sources_digest():
    digest = hashlib.sha256()
    for path in sorted((ROOT / "bench").glob("*.py")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def key(kind, deck, cells, files=(), values=()):
    """Digest of a run: its deck with the paths of its inputs taken out, the cells it reaches,
    the contents of files, the values, and the benches' sources.
    """
    digest = hashlib.sha256(kind.encode() + b"\0" + sources_digest().encode())
    text = deck
    for path in sorted({str(cells), *map(str, files)}, key=len, reverse=True):
        text = text.replace(path, "<input>")
    digest.update(text.encode() + b"\0" + used_cells(deck, cells).encode())
    for path in files:
        digest.update(b"\0" + pathlib.Path(path).read_bytes())
    digest.update(b"\0" + repr(values).encode())
    return digest.hexdigest()


@contextlib.contextmanager
def _locked(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


_reused = {"seconds": 0.0}
_reused_lock = threading.Lock()


def reused_cpu():
    """CPU seconds of the results that this process read instead of making, as counted where made."""
    return _reused["seconds"]


def shared(digest, folder, compute, folder_cache=None, own_cpu=None):
    """compute() once for each digest in the sign-off run; later callers read its result.

    digest may be a function, which is only called inside a sign-off run.

    The ngspice CPU seconds of the first run are counted again for every
    caller that reads it, so each bench prints the CPU that its runs cost
    wherever they were made. own_cpu(result) gives CPU seconds that the
    result carries itself and that spice does not count. A failed run
    stores nothing.
    """
    place = folder_cache if folder_cache is not None else cache_folder()
    folder = pathlib.Path(folder)
    if place is None:
        return compute()
    entry = pathlib.Path(place) / (digest() if callable(digest) else digest)
    with _locked(entry.with_suffix(".lock")):
        stored = entry.with_suffix(".pickle")
        if stored.is_file():
            with open(stored, "rb") as handle:
                record = pickle.load(handle)
            spice.credit(record["cpu_s"])
            carried = own_cpu(record["result"]) if own_cpu else 0.0
            with _reused_lock:
                _reused["seconds"] += record["cpu_s"] + carried
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "reused.txt").write_text(f"made in {record['folder']}, {record['cpu_s']:.1f} CPU s\n")
            return record["result"]
        start = spice.thread_cpu()
        result = compute()
        record = {"result": result, "cpu_s": spice.thread_cpu() - start, "folder": str(folder)}
        partial = entry.with_suffix(".partial")
        with open(partial, "wb") as handle:
            pickle.dump(record, handle)
        partial.replace(stored)
        return result
