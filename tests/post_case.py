"""Running a bench post on a case folder, and editing a copy of the case, for the post tests."""
import subprocess
import sys


def run_post(script, folder):
    """The post's exit code and the figures it prints as 'name = value' lines."""
    result = subprocess.run([sys.executable, script, str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def rewrite(path, old, new):
    """Replace text that must be in the file."""
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
