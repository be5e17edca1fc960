"""ngspice runs for the tests"""
import os
import re
import shutil
import subprocess


def run_deck(folder, deck, names, timeout=300):
    """Run one deck in batch and return the figures printed once each as 'name = value'."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error", output):
        raise RuntimeError(f"ngspice failed:\n{output[-2000:]}")
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)$", result.stdout)
        if len(found) != 1:
            raise RuntimeError(f"{name} not printed once by ngspice")
        figures[name] = float(found[0])
    return figures
