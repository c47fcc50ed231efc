import fcntl
import os
import shutil
import sys
from contextlib import contextmanager
from pathlib import Path

# The lock file of a run folder, which holds the process id and the command of its run.
LOCK = "aucell.lock"

# The marker file of a folder that aucell made and clears at the start of its next run.
MARKER = ".aucell-run"


class FolderError(RuntimeError):
    pass


class InUse(FolderError):
    pass


# writing

def check_writable(*folders) -> None:
    """Refuse, naming the path and the reason, a folder that cannot be made or written into.

    A folder that does not exist yet is judged by its nearest existing parent, which must be a
    folder that files can be made in. Nothing is written by the check.
    """
    for folder in folders:
        folder = Path(folder)
        nearest = folder
        while not (nearest.exists() or nearest.is_symlink()):
            if nearest.parent == nearest:
                break
            nearest = nearest.parent
        if not nearest.is_dir():
            where = "it" if nearest == folder else str(nearest)
            what = "a file, not a folder" if nearest.is_file() else "not a folder"
            raise FolderError(f"cannot write into {folder}: {where} is {what}")
        if not os.access(nearest, os.W_OK | os.X_OK):
            where = "it" if nearest == folder else str(nearest)
            raise FolderError(f"cannot write into {folder}: {where} is not writable")


def check_file_writable(path) -> None:
    """Refuse a file that cannot be replaced through a temporary file and a rename beside it."""
    path = Path(path)
    if path.is_dir():
        raise FolderError(f"cannot write {path}: it is a folder, not a file")
    check_writable(path.parent)


# the lock

def _holder(path: Path) -> str:
    try:
        text = path.read_text(encoding="utf-8", errors="replace").strip()
    except OSError:
        text = ""
    return f" ({text})" if text else ""


@contextmanager
def locked(folder, command: str | None = None):
    """Hold the lock of a run folder for the whole of a run, or refuse at once when another run
    holds it.

    The lock is a flock on the folder's lock file, so the system releases it when the process
    ends in any way. The file is removed on release. A run that takes the lock of a file that its
    last holder removed meanwhile takes it again on the new file.
    """
    folder = Path(folder)
    check_writable(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / LOCK
    while True:
        handle = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(handle)
            raise InUse(f"{folder} is in use by another aucell run{_holder(path)}; wait for it to end "
                        "or name another folder") from None
        try:
            same = os.path.samestat(os.fstat(handle), os.stat(path))
        except FileNotFoundError:
            same = False
        if same:
            break
        os.close(handle)

    line = f"pid {os.getpid()}: {command or ' '.join(['aucell', *sys.argv[1:]])}\n"
    os.ftruncate(handle, 0)
    os.write(handle, line.encode("utf-8"))
    try:
        yield path
    finally:
        # removed while still held, so that no other run can take the old file after this one
        try:
            os.unlink(path)
        except FileNotFoundError:
            pass
        os.close(handle)


def holds_lock(folder) -> bool:
    """Whether some process holds the lock of a run folder now."""
    path = Path(folder) / LOCK
    try:
        handle = os.open(path, os.O_RDONLY)
    except FileNotFoundError:
        return False
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        return True
    finally:
        os.close(handle)
    return False


# folders that aucell made

def make(folder) -> Path:
    """A folder of a run, made with its marker, so that a later run may clear it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / MARKER).touch()
    return folder


def made(folder) -> bool:
    return (Path(folder) / MARKER).is_file()


def foreign(folder) -> bool:
    """A path that holds something aucell did not make: a file, or a folder with files and no marker."""
    folder = Path(folder)
    if not (folder.exists() or folder.is_symlink()):
        return False
    if folder.is_symlink() or not folder.is_dir():
        return True
    return not made(folder) and any(folder.iterdir())


def clear(needed, others=()) -> None:
    """Remove the folders of an earlier run before a run writes them again.

    needed are the folders that the run writes: each must be absent, empty or made by aucell,
    or the run is refused before anything is removed. others are earlier folders that the run
    does not write, which are removed only when aucell made them and are left alone otherwise.
    """
    needed = [Path(folder) for folder in needed]
    for folder in needed:
        if foreign(folder):
            raise FolderError(f"{folder} holds files that aucell did not put there (it has no {MARKER} marker); "
                              "move it away or name another folder")
    for folder in [*needed, *others]:
        folder = Path(folder)
        if folder.is_dir() and not folder.is_symlink() and made(folder):
            shutil.rmtree(folder)
