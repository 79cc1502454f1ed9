"""Shared helpers of the post-script tests: run a script of scripts/ as a
bench's post does (in its run folder, SIGNOFF_DIR), and read the figures it
prints as "name = number"."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, folder, *args):
    """Run scripts/SCRIPT with ARGS on the run folder FOLDER."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script), *args],
                          env=env, capture_output=True, text=True, cwd=ROOT)


def figures(text):
    """The "name = number" lines of a script's output, as a dict."""
    return {k.strip(): float(v) for k, v in
            (ln.split("=") for ln in text.splitlines() if "=" in ln)}
