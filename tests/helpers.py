# ------------------------------------------------------------------
# helpers.py   runs a measurement script and reads its figures
# ------------------------------------------------------------------

import subprocess
import sys


def run_script(script, *args):
    result = subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result, figures


def measure_script(script, *args):
    result, figures = run_script(script, *args)
    assert result.returncode == 0, result.stderr
    return figures
