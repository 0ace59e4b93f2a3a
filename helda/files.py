import os
from importlib import resources
from pathlib import Path

from helda.model import HeldaError


def _blocking_file(path: Path) -> Path | None:
    for parent in [path, *path.parents]:
        if parent.exists():
            return None if parent.is_dir() else parent
    return None


def _reason(error: OSError, path: Path) -> str:
    if isinstance(error, IsADirectoryError):
        return "is a folder, not a file"
    if isinstance(error, (FileExistsError, NotADirectoryError)):
        blocking = _blocking_file(path)
        if blocking is not None:
            return f"lies under {blocking}, which is a file, not a folder"
    reason = (error.strerror or str(error)).lower()
    if error.filename is not None and Path(error.filename) != path:
        reason += f" at {error.filename}"
    return reason


def existing_file(path, what: str) -> Path:
    path = Path(path)
    if path.is_dir():
        raise HeldaError(f"{what} {path} is a folder, not a file")
    if not path.is_file():
        raise HeldaError(f"{what} not found: {path}")
    return path


def read_text(path, what: str, errors: str = "strict") -> str:
    """The text of a file named by the user, or a HeldaError that names the file and the cause."""
    path = existing_file(path, what)
    try:
        return path.read_text(errors=errors)
    except UnicodeDecodeError as error:
        raise HeldaError(f"{what} {path} is not UTF-8 text (byte 0x{error.object[error.start]:02x} "
                         f"at offset {error.start})") from None
    except OSError as error:
        reason = _reason(error, path)
        if isinstance(error, PermissionError):
            reason = "cannot be read: permission denied"
        raise HeldaError(f"{what} {path} {reason}") from None


def make_folder(path, what: str) -> Path:
    path = Path(path)
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        if isinstance(error, FileExistsError) and path.exists() and not path.is_dir():
            reason = "is a file, not a folder"
        else:
            reason = _reason(error, path)
        raise HeldaError(f"cannot make the {what} folder {path}: {reason}") from None
    return path


def write_text(path, text: str, what: str) -> Path:
    """Write a file, making its folder; a failure is a HeldaError that names the file and the cause."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        raise HeldaError(f"cannot write the {what} {path}: {_reason(error, path)}") from None
    return path


def writable(path, what: str) -> Path:
    """Check ahead of a long run that its output can be written, so the run is not lost at the end."""
    path = Path(path)
    make_folder(path.parent, what)
    if path.is_dir():
        raise HeldaError(f"cannot write the {what} {path}: is a folder, not a file")
    if not os.access(path.parent, os.W_OK) or (path.exists() and not os.access(path, os.W_OK)):
        raise HeldaError(f"cannot write the {what} {path}: permission denied")
    return path


def package_file(package: str, *parts: str) -> Path:
    """A data file installed with a HELDA package, as a path that ngspice, OpenSTA and Yosys can open."""
    name = "/".join(parts)
    try:
        found = resources.files(package).joinpath(*parts)
    except ModuleNotFoundError as error:
        raise HeldaError(f"package {package} is not installed, so {name} cannot be read") from error
    if not isinstance(found, Path):
        raise HeldaError(f"package file {name} of {package} is not on the file system ({found})")
    if not found.is_file():
        raise HeldaError(f"package file {name} of {package} is missing from the install ({found})")
    return found
