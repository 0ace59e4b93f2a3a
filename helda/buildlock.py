import datetime
import fcntl
import json
import os
import socket
from contextlib import contextmanager
from pathlib import Path

from helda.model import HeldaError

LOCK_NAME = "helda.lock"
ATTEMPTS = 3


def holder_text(text: str) -> str:
    try:
        record = json.loads(text)
        return f"process {int(record['pid'])} ({record['command']}, since {record['since']} on {record['host']})"
    except (ValueError, KeyError, TypeError):
        return f"a process whose lock record cannot be read ({text.strip()[:80]!r})"


def _read(fd: int) -> str:
    os.lseek(fd, 0, os.SEEK_SET)
    chunks = []
    while chunk := os.read(fd, 4096):
        chunks.append(chunk)
    return b"".join(chunks).decode(errors="replace")


@contextmanager
def held(build: Path, command: str):
    """The build folder for one command. Yields a note when a lock left by a dead process was taken over.

    The lock is an flock on BUILD/helda.lock, so a process that dies for any reason lets go of it, and the
    record inside only names the holder."""
    build = Path(build)
    path = build / LOCK_NAME
    try:
        build.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise HeldaError(f"cannot make the build folder {build}: {error.strerror}") from error
    fd = None
    for _ in range(ATTEMPTS):
        try:
            fd = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
        except OSError as error:
            raise HeldaError(f"cannot open the lock file {path}: {error.strerror}") from error
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = holder_text(_read(fd))
            os.close(fd)
            raise HeldaError(f"build folder {build} is held by {holder}; nothing in it was touched") from None

        # the holder before may have removed the file between the open and the lock
        try:
            same = os.stat(path).st_ino == os.fstat(fd).st_ino
        except FileNotFoundError:
            same = False
        if same:
            break
        os.close(fd)
        fd = None
    if fd is None:
        raise HeldaError(f"the lock file {path} was replaced {ATTEMPTS} times while this command took it")

    left = _read(fd)
    note = f"took over the lock of {build} left by {holder_text(left)}, which no longer runs" if left.strip() else None
    record = {"pid": os.getpid(), "command": command, "host": socket.gethostname(),
              "since": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")}
    os.ftruncate(fd, 0)
    os.lseek(fd, 0, os.SEEK_SET)
    os.write(fd, (json.dumps(record) + "\n").encode())
    try:
        yield note
    finally:
        # removed while still locked, so a command that opens the old file finds it gone and retries
        try:
            os.unlink(path)
        except FileNotFoundError:
            pass
        os.close(fd)
