"""Pieces of the scripts that write tables into doc/ from signoff runs."""

import os
import subprocess


def commit(root=None):
    """The commit that a table comes from, and whether the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                          text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + (" with uncommitted changes" * bool(dirty))


def signoff_sim(command, out, root=None):
    """Runs a signoff sim command into out with two jobs, keeps what it printed in out.log,
    and returns the whole command, its exit and its output."""
    full = command + ["--out", out, "-j", "2"]
    print(" ".join(full), flush=True)
    try:
        done = subprocess.run(full, cwd=root, capture_output=True, text=True)
        code, stdout, stderr = done.returncode, done.stdout, done.stderr
    except OSError as error:
        code, stdout, stderr = -1, "", f"cannot run signoff: {error}"
    with open(os.path.join(root or "", out + ".log"), "w") as handle:
        handle.write(stdout + stderr)
    return full, code, stdout, stderr


def list_table(header, rows, widths=None, title=None):
    """An rst list-table with a header row, followed by a blank line."""
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]
