"""Output files that appear whole or not at all."""

import os
import tempfile
from pathlib import Path


def replace_by(path, write):
    """Call write with a temporary path beside path, with path's suffix so that a writer that picks its format by
    suffix still does, and rename the result over path only when write returns. A failed run never leaves a
    half-written file or destroys the previous one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    descriptor, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=path.suffix, dir=path.parent)
    os.close(descriptor)
    try:
        write(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def replace(path, text):
    return replace_by(path, lambda temporary: Path(temporary).write_text(text, encoding="utf-8"))
