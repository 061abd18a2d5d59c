"""Output files that appear whole or not at all."""

import os
import tempfile
from pathlib import Path


def replace(path, text):
    """Write text beside path under a temporary name and rename it over path, so that a failed run
    never leaves a half-written file or destroys the previous one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    descriptor, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(descriptor, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
