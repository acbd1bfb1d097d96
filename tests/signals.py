"""Test signals"""

import os
import sys

import numpy


def ramps(time, changes, start, ramp):
    """A waveform that starts at 'start' and moves to each (moment, level) with a linear ramp
    centred on the moment."""
    points_t, points_v, level = [time[0]], [start], start
    for moment, new in changes:
        points_t += [moment - ramp / 2, moment + ramp / 2]
        points_v += [level, new]
        level = new
    points_t.append(time[-1])
    points_v.append(level)
    return numpy.interp(time, points_t, points_v)


def stand_in_ngspice(tmp_path, monkeypatch, script):
    """Put a Python script named ngspice first on the path; the script's text may hold {python}."""
    tools = tmp_path / "tools"
    tools.mkdir()
    path = tools / "ngspice"
    path.write_text(script.format(python=sys.executable))
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return path
