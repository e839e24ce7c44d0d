import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import envelope  # noqa: E402

CASES = ROOT / "tests" / "cases"
EDGE = 20e-9
DELAY = 8e-9


def tone_file(path, amplitude, stop=80e-9, edge=EDGE, seed=1, coarse_until=0.0):
    """A 28 GHz tone with a given amplitude law, a slow bias drift and a pd edge, on a jittered time grid."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.6e-12, 1.4e-12, int(stop / 1e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    time = np.concatenate((np.arange(0, coarse_until, 20e-12), time[time >= coarse_until]))
    drift = 5e-3 * np.exp(-np.maximum(time - edge - DELAY, 0) / 6e-9) * (time > edge + DELAY)
    port = amplitude(time) * np.sin(2 * np.pi * 28e9 * time + 0.3) + drift
    pd = 1.2 * np.clip((edge + 25e-12 - time) / 50e-12, 0, 1)
    rows = np.column_stack((time, port, pd))
    np.savetxt(path, rows, header="time v(tx) v(pd)", comments="")
    return path


def settling(final, start, tau):
    def amplitude(time):
        x = np.maximum(time - EDGE - DELAY, 0)
        law = final * (1 + (start / final - 1) * np.exp(-x / tau))
        return np.where(time < EDGE + DELAY, start, law)
    return amplitude


def run(path, *options):
    return subprocess.run([sys.executable, str(ROOT / "tb" / "envelope.py"), str(path), *options],
                          capture_output=True, text=True)


def wake_ns(result):
    assert result.returncode == 0, result.stderr
    line = [line for line in result.stdout.splitlines() if line.startswith("wake_ns")][0]
    return float(line.split("=")[1])


def test_amplitude_of_steady_tone():
    time = np.arange(0, 5e-9, 0.9e-12)
    centres, amplitude = envelope.envelope(time, 0.025 * np.cos(2 * np.pi * 28e9 * time) + 0.3)
    assert np.allclose(amplitude, 0.025, rtol=5e-3)


def test_amplitude_on_uneven_steps():
    # steps of 0.6 to 1.8 ps, shortest at the tone's peaks as the error control takes them;
    # interpolating between them would read about 1% low
    phase = np.linspace(0, 2 * np.pi * 28e9 * 5e-9, 5000)
    phase = phase + 0.3 * np.sin(2 * phase)
    time = phase / (2 * np.pi * 28e9)
    centres, amplitude = envelope.envelope(time, 0.025 * np.cos(2 * np.pi * 28e9 * time) + 0.3 + 1e6 * time)
    assert np.allclose(amplitude, 0.025, rtol=1e-4)


def test_too_few_points_a_period():
    time = np.arange(0, 5e-9, 6e-12)
    with pytest.raises(envelope.MeasureError):
        envelope.envelope(time, np.sin(2 * np.pi * 28e9 * time))


def test_rising_approach(tmp_path):
    # 1 - 0.9 exp(-x / tau) reaches -0.2 dB at x = tau ln(0.9 / (1 - 10^-0.01)) = 3.677 tau
    path = tone_file(tmp_path / "rise.data", settling(0.025, 0.0025, 5e-9))
    assert wake_ns(run(path)) == pytest.approx(8 + 3.677 * 5, abs=0.1)


def test_falling_approach(tmp_path):
    # 1 + 0.9 exp(-x / tau) reaches +0.2 dB at x = tau ln(0.9 / (10^0.01 - 1)) = 3.654 tau
    path = tone_file(tmp_path / "fall.data", settling(0.025, 0.0475, 3e-9))
    assert wake_ns(run(path)) == pytest.approx(8 + 3.654 * 3, abs=0.1)


def test_coarse_steps_before_the_edge(tmp_path):
    # no tone and 20 ps steps until 1 ns before the edge: only the record after the edge counts
    law = settling(0.025, 0.0025, 5e-9)
    path = tone_file(tmp_path / "rise.data", lambda time: law(time) * (time > EDGE - 2e-9), coarse_until=EDGE - 1e-9)
    assert wake_ns(run(path)) == pytest.approx(8 + 3.677 * 5, abs=0.1)


def test_coarse_steps_after_the_edge(tmp_path):
    path = tone_file(tmp_path / "rise.data", settling(0.025, 0.0025, 5e-9), coarse_until=EDGE + 2e-9)
    result = run(path)
    assert result.returncode != 0
    assert "wake_ns" not in result.stdout


@pytest.mark.parametrize("least_mv, passes", [(24.0, True), (26.0, False)])
def test_least_final_amplitude(tmp_path, least_mv, passes):
    # settled at 25 mV: a woken arm must pass at least the given amplitude
    path = tone_file(tmp_path / "rise.data", settling(0.025, 0.0025, 5e-9))
    result = run(path, "--min-final-mv", str(least_mv))
    assert (result.returncode == 0) == passes
    assert ("wake_ns" in result.stdout) == passes


def test_arm_that_never_turns_on(tmp_path):
    # isolation level throughout: it settles, and is refused for its level
    path = tone_file(tmp_path / "off.data", lambda time: np.full_like(time, 0.0023))
    assert wake_ns(run(path)) < 10
    result = run(path, "--min-final-mv", "22.4")
    assert result.returncode != 0
    assert "does not pass the tone" in result.stderr


def test_never_settles(tmp_path):
    path = tone_file(tmp_path / "slow.data", settling(0.025, 0.0025, 40e-9))
    result = run(path)
    assert result.returncode != 0
    assert "not settled" in result.stderr


def test_no_edge(tmp_path):
    path = tone_file(tmp_path / "edge.data", settling(0.025, 0.0025, 5e-9), edge=200e-9)
    assert run(path).returncode != 0


def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.data").returncode != 0


@pytest.mark.parametrize("name", ["envelope_garbled.data", "envelope_short_row.data"])
def test_garbled_file(name):
    assert run(CASES / name).returncode != 0
