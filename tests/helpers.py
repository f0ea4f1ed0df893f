# ------------------------------------------------------------------
# helpers.py   runs a measurement script and reads its figures
# ------------------------------------------------------------------

import subprocess
import sys

import numpy as np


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


def uneven_time(stop, carrier, points_per_cycle=100, seed=1):
    """Time points with uneven steps, as ngspice's transient writes them."""
    rng = np.random.default_rng(seed)
    step = 1.0 / carrier / points_per_cycle
    count = int(1.2 * stop / step)
    time = np.concatenate([[0.0], np.cumsum(step * (0.5 + rng.random(count)))])
    return np.append(time[time < stop], stop)
