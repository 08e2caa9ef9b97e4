"""What every post script of a signoff bench does first: find its run folder, or fail."""

import os
import sys


def fail(tool, message):
    """Print the message under the tool's name and exit non-zero."""
    print(f"{tool}: {message}", file=sys.stderr)
    sys.exit(1)


def run_folder(tool, argv=None):
    """The run folder: $SIGNOFF_DIR, else the first argument."""
    argv = sys.argv if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not folder:
        fail(tool, "no run folder, set SIGNOFF_DIR or give it as the argument")
    if not os.path.isdir(folder):
        fail(tool, f"run folder {folder} does not exist")
    return folder
