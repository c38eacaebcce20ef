import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "bootstrap_boost_post.py"

spec = importlib.util.spec_from_file_location("bootstrap_boost_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

RISE = 10e-9
HIGH = 25e-9
PERIOD = 50e-9
EDGE = 0.2e-9
INPUT = 1.2


def clock(time, vdd):
    wave = np.zeros_like(time)
    for start in (RISE, RISE + PERIOD):
        up = np.clip((time - start) / EDGE, 0, 1)
        down = np.clip((time - start - HIGH) / EDGE, 0, 1)
        wave += vdd * (up - down)
    return wave


def waves(vdd=1.62):
    """Gate drive that climbs from 0.80 to 0.90 VDD across tracking and is zero in hold."""
    time = np.arange(0, 2 * PERIOD, 20e-12)
    clks = clock(time, vdd)
    source = np.full_like(time, INPUT)
    tracking = clks > vdd / 2
    climb = 0.80 + 0.10 * np.clip((time % PERIOD - RISE) / HIGH, 0, 1)
    gate = np.where(tracking, source + climb * vdd, 0.0)
    return time, np.full_like(time, vdd), clks, gate, source


def write(folder, time, columns):
    table = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(folder / "boost_waves.txt", table)


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_middle_of_tracking():
    time, supply, clks, gate, source = waves()
    middle = post.mid_tracking(time, clks, 1.62)
    assert middle == pytest.approx(RISE + EDGE / 2 + HIGH / 2, abs=50e-12)


def test_known_boost():
    assert post.boost(*waves()) == pytest.approx(0.85, abs=0.002)


def test_ratio_follows_supply():
    assert post.boost(*waves(vdd=1.98)) == pytest.approx(0.85, abs=0.002)


def test_gate_below_source_is_negative():
    time, supply, clks, gate, source = waves()
    assert post.boost(time, supply, clks, source, gate) == pytest.approx(-0.85, abs=0.002)


def test_clock_that_never_rises():
    time, supply, clks, gate, source = waves()
    with pytest.raises(ValueError):
        post.boost(time, supply, np.zeros_like(clks), gate, source)


def test_clock_that_never_falls():
    time, supply, clks, gate, source = waves()
    stuck = np.where(time > RISE + EDGE, 1.62, clks)
    with pytest.raises(ValueError):
        post.boost(time, supply, stuck, gate, source)


def test_script_prints_figure(tmp_path):
    time, supply, clks, gate, source = waves()
    write(tmp_path, time, [supply, clks, gate, source])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "gate_source_vdd = 0.850" in result.stdout


def test_script_fails_without_waves(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "gate_source_vdd" not in result.stdout


def test_script_fails_on_garbled_waves(tmp_path):
    (tmp_path / "boost_waves.txt").write_text("no data here\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "gate_source_vdd" not in result.stdout


def test_script_fails_on_missing_column(tmp_path):
    time, supply, clks, gate, source = waves()
    write(tmp_path, time, [supply, clks, gate])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "gate_source_vdd" not in result.stdout
