"""What every generated document shares: the run that made it and its tables"""

import subprocess


def describe(root, outputs):
    """git describe --always --dirty of the sources, in which the run's own outputs do not count as a change.

    A first run rewrites its committed outputs, so counting them would mark a second run dirty and the two
    documents would differ. outputs are paths relative to root.
    """
    def git(*words):
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        return done.stdout if done.returncode == 0 else None

    commit = (git("describe", "--always") or "").strip()
    status = git("status", "--porcelain", "--untracked-files=no")
    if not commit or status is None:
        return "no git commit"
    changed = {line[3:].strip() for line in status.splitlines() if line.strip()}
    return commit + ("-dirty" if changed - set(outputs) else "")


def markdown(headings, rows):
    """The lines of a Markdown table, with a pipe inside a cell escaped."""
    def line(cells):
        return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |"
    return [line(headings), line(["---"] * len(headings)), *(line(row) for row in rows), ""]
