"""Figures from the logs of signoff's run folders."""
import os
import re

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


class RunError(Exception):
    pass


def run_figures(folder, log="post.log"):
    """Figures that a run's post or command printed, from its log."""
    path = os.path.join(folder, log)
    if not os.path.isfile(path):
        raise RunError("no %s in %s" % (log, folder))
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures
