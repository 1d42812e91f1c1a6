"""Files a post script reads from the run folder that signoff names in SIGNOFF_DIR."""

import os
from pathlib import Path


def path(given, name):
    """given if there is one, else NAME in $SIGNOFF_DIR, else None."""
    if given is not None:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / name if folder else None
