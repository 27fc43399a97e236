import contextlib
import os
import shutil
import tempfile
from pathlib import Path


def write_all(out, views):
    """Write views {path under out: text or KLayout layout}, all of them or none.

    Every view goes to a scratch folder inside out first, so that the moves
    into place stay on one filesystem. A file that is replaced keeps a hard
    link in the scratch folder until the end: on a failure it is put back,
    and the folders this run made are removed with the scratch folder.
    """
    out = Path(out)
    made, kept, placed = [], [], []
    scratch = None
    try:
        for folder in reversed([out, *out.parents]):
            if not folder.is_dir():
                folder.mkdir()
                made.append(folder)
        scratch = Path(tempfile.mkdtemp(prefix=".osmira.cell-", dir=out))

        # SCRATCH
        for path, view in views.items():
            staged = scratch / "new" / path
            staged.parent.mkdir(parents=True, exist_ok=True)
            if isinstance(view, str):
                staged.write_text(view)
            else:
                view.write(str(staged))

        # FOLDERS
        for path in views:
            for part in reversed(Path(path).parents[:-1]):
                if not (out / part).is_dir():
                    (out / part).mkdir()
                    made.append(out / part)

        # MOVES
        for path in views:
            target = out / path
            if target.is_file():
                old = scratch / "old" / path
                old.parent.mkdir(parents=True, exist_ok=True)
                os.link(target, old)
                kept.append(path)
            os.replace(scratch / "new" / path, target)
            placed.append(path)
    except BaseException:
        for path in reversed(placed):
            with contextlib.suppress(OSError):
                if path in kept:
                    os.replace(scratch / "old" / path, out / path)
                else:
                    (out / path).unlink()
        if scratch:
            shutil.rmtree(scratch, ignore_errors=True)
        for folder in reversed(made):
            with contextlib.suppress(OSError):
                folder.rmdir()
        raise
    shutil.rmtree(scratch, ignore_errors=True)
