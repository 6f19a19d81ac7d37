"""Figures printed by the runs of a signoff sim folder."""
import os
import re

LOGS = ("run.log", "post.log", "command.log")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class LogError(Exception):
    pass


def read_figures(text):
    """Every 'name = number' line of a log. A name printed with two values is left out, so it
    reads as no value."""
    figures, twice = {}, set()
    for line in text.splitlines():
        found = LINE.match(line)
        if not found:
            continue
        name, word = found.groups()
        try:
            value = float(word)
        except ValueError:
            continue
        if name in figures and figures[name] != value:
            twice.add(name)
        figures[name] = value
    return {name: value for name, value in figures.items() if name not in twice}


def run_figures(folder):
    """Figures of one run folder, from the deck's, the post script's and the command's logs."""
    figures = {}
    found = False
    for name in LOGS:
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        found = True
        with open(path, errors="replace") as handle:
            for key, value in read_figures(handle.read()).items():
                if key in figures and figures[key] != value:
                    raise LogError(f"{key} differs between the logs of {folder}")
                figures[key] = value
    if not found:
        raise LogError(f"no log in {folder}")
    return figures


def bench_runs(out, bench):
    """Run folder name to figures, for every run of one bench under a signoff sim folder."""
    root = os.path.join(out, "spec", bench)
    if not os.path.isdir(root):
        raise LogError(f"no runs of {bench} in {out}")
    runs = {}
    for name in sorted(os.listdir(root)):
        folder = os.path.join(root, name)
        if os.path.isdir(folder):
            runs[name] = run_figures(folder)
    if not runs:
        raise LogError(f"no runs of {bench} in {out}")
    return runs
