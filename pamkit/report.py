import subprocess


class ReportError(RuntimeError):
    pass


def commit(root):
    """The commit of the work tree, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"the commit of {root} is not readable ({error})") from None
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def table_rows(rows):
    """The rows of an rst list-table, the first being its header."""
    lines = []
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines
