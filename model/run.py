"""What a sign-off run hands a bench's post script: its folder and the corner's settings"""

import contextlib
import os
import pathlib
import tempfile

from model.waveform import WaveformError


def record_folder():
    """The bench's run folder, or the current one outside a run."""
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


@contextlib.contextmanager
def work_folder(prefix):
    """The bench's run folder, made if need be, or a temporary one outside a run."""
    scratch = os.environ.get("SIGNOFF_DIR")
    if scratch:
        work = pathlib.Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        yield work
    else:
        with tempfile.TemporaryDirectory(prefix=prefix) as folder:
            yield pathlib.Path(folder)


def setting(name):
    """A corner setting such as SIGNOFF_DVDD as a number; unset or garbled fails."""
    text = os.environ.get(name)
    if text is None:
        raise WaveformError(f"{name} is not set")
    try:
        return float(text)
    except ValueError as error:
        raise WaveformError(f"{name} is not a number: {text!r}") from error
