# ==========================================================================
# runfile.py: a post script's records, and how it fails
# ==========================================================================
import os
import sys

from .wave import WaveError


def record_path(name, argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        return argv[0]
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise WaveError("SIGNOFF_DIR is not set and no record was named")
    return os.path.join(d, name)


def record_folder(argv=None):
    """The folder of a bench's records: the one given, or $SIGNOFF_DIR; never the working folder."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        return argv[0]
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise WaveError("SIGNOFF_DIR is not set and no folder was named")
    return d


def run_main(fn):
    """Run a post script's main; any failure exits 1 with its reason and prints no figure."""
    try:
        fn()
    except Exception as e:  # a record that can't be read is never a pass
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
