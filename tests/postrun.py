import subprocess
import sys


def run_post(module, folder):
    """Run a post-processing module on a run folder; returns the process and its (name, value) lines."""
    done = subprocess.run([sys.executable, "-m", f"malor.{module}", str(folder)], capture_output=True, text=True)
    pairs = [(name, float(value)) for name, value in (line.split(" = ") for line in done.stdout.splitlines())]
    return done, pairs
