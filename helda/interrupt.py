import signal
import threading
from contextlib import contextmanager

SIGNALS = (signal.SIGINT, signal.SIGTERM)


class Interrupted(BaseException):
    """SIGINT or SIGTERM reached the command. A BaseException, so that no handler of ordinary errors
    takes it for a failed run."""

    def __init__(self, signum: int):
        super().__init__(signal.Signals(signum).name)
        self.signum = signum

    @property
    def status(self) -> int:
        return 128 + self.signum


_lock = threading.Lock()
_caught: int | None = None
_installed = False
_deferred = 0
_runners: list = []
_written: list[str] = []


def caught() -> int | None:
    return _caught


def name() -> str:
    return signal.Signals(_caught).name if _caught is not None else ""


def watch(runner) -> None:
    """Runners of the current command, which an interrupt stops and whose counts the last line gives."""
    if _installed:
        with _lock:
            _runners.append(runner)


def runners() -> list:
    with _lock:
        return list(_runners)


def wrote(path) -> None:
    """An output that the command finished, named in the last line if a signal comes after it."""
    if _installed:
        with _lock:
            _written.append(str(path))


def written() -> list[str]:
    with _lock:
        return list(_written)


def check() -> None:
    if _caught is not None:
        raise Interrupted(_caught)


def _stop_runners() -> None:
    for runner in runners():
        runner.interrupt(name())


def _handle(signum, frame) -> None:
    global _caught
    if _caught is None:
        _caught = signum

    # the handler runs on the main thread between two of its bytecodes, perhaps inside a lock that
    # stopping a runner takes, so another thread does it
    threading.Thread(target=_stop_runners, name="interrupt", daemon=True).start()

    # inside a deferred region the runs in flight are killed and the work unwinds through the
    # runners, so that every killed run is recorded and nothing is left half written
    if _deferred == 0:
        raise Interrupted(_caught)


@contextmanager
def installed():
    """SIGINT and SIGTERM handled for the length of one command."""
    global _caught, _installed, _deferred
    previous = {number: signal.getsignal(number) for number in SIGNALS}
    _caught, _installed, _deferred = None, True, 0
    _runners.clear()
    _written.clear()
    # signals reach only the main thread, and a command run from another thread keeps its default
    if threading.current_thread() is threading.main_thread():
        for number in SIGNALS:
            signal.signal(number, _handle)
    try:
        yield
    finally:
        if threading.current_thread() is threading.main_thread():
            for number, handler in previous.items():
                signal.signal(number, handler)
        _caught, _installed, _deferred = None, False, 0
        _runners.clear()
        _written.clear()


@contextmanager
def deferred():
    """Work that unwinds through its runners after an interrupt, and stops at the end if one came."""
    global _deferred
    _deferred += 1
    try:
        yield
    finally:
        _deferred -= 1
    check()
