import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT


def post(kind, folder, **extra):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), **extra}
    return subprocess.run([sys.executable, "-m", "fielna.post", kind], cwd=ROOT, capture_output=True,
                          text=True, env=env)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(" = " in line for line in lines)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def write_complex(path, freq, *vectors):
    """Default wrdata layout: scale, real, imaginary for each vector."""
    columns = []
    for vector in vectors:
        columns += [freq, np.real(vector), np.imag(vector)]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


def write_mu_set(folder, worst=(2, 11, 0), dip=(3, 2, 1)):
    freq = np.array([1e9, 100e9, 300e9])
    pad = np.full(3, 0.5 + 0j)
    zero = np.zeros(3, complex)
    for stage in (1, 2, 3):
        for code in range(16):
            for state, prefix in ((0, "mu"), (1, "mu_full")):
                s11, s21, s12, s22 = zero.copy(), pad.copy(), pad.copy(), zero.copy()
                if (stage, code, state) == worst:
                    s11[1], s21[1], s12[1], s22[1] = 0.6, 3.0, 0.05, 0.2
                if (stage, code, state) == dip:
                    # a lesser dip, mu = 2
                    s11[2], s21[2], s12[2], s22[2] = 0.5, 0.5, 0.5, 0.0
                write_complex(folder / f"{prefix}_s{stage}_c{code}.txt", freq, s11, s21, s12, s22)


def test_mu(tmp_path):
    write_mu_set(tmp_path)
    got = figures(post("mu", tmp_path))
    assert got["mu_min"] == pytest.approx(0.64 / 0.368, rel=1e-6)
    assert got["mu_min_stage"] == 2 and got["mu_min_code"] == 11 and got["mu_min_full_loss"] == 0
    assert got["mu_min_settled"] == pytest.approx(0.64 / 0.368, rel=1e-6)
    assert got["mu_min_at_full_loss"] == pytest.approx(2.0, rel=1e-6)


def test_mu_worst_at_full_loss(tmp_path):
    # the same two dips with the gain-control states swapped
    write_mu_set(tmp_path, worst=(2, 11, 1), dip=(3, 2, 0))
    got = figures(post("mu", tmp_path))
    assert got["mu_min"] == pytest.approx(0.64 / 0.368, rel=1e-6)
    assert got["mu_min_full_loss"] == 1
    assert got["mu_min_settled"] == pytest.approx(2.0, rel=1e-6)
    assert got["mu_min_at_full_loss"] == pytest.approx(0.64 / 0.368, rel=1e-6)


def test_mu_other_worst(tmp_path):
    write_mu_set(tmp_path, worst=(1, 0, 0))
    got = figures(post("mu", tmp_path))
    assert got["mu_min_stage"] == 1 and got["mu_min_code"] == 0


def test_mu_missing_full_loss_file(tmp_path):
    write_mu_set(tmp_path)
    (tmp_path / "mu_full_s1_c7.txt").unlink()
    result = post("mu", tmp_path)
    assert result.returncode != 0
    assert "mu_full_s1_c7" in result.stderr


def test_mu_missing_file(tmp_path):
    write_mu_set(tmp_path)
    (tmp_path / "mu_s3_c15.txt").unlink()
    result = post("mu", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "mu_s3_c15" in result.stderr


def test_mu_garbled_file(tmp_path):
    write_mu_set(tmp_path)
    with open(tmp_path / "mu_s1_c4.txt", "a") as handle:
        handle.write("1e9 nan\n")
    result = post("mu", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def write_wake(path, tau=20e-9, columns=("current", "pd", "offset"), offset_tau=10e-9):
    time = np.linspace(0, 1e-6, 2001)
    pd = np.where(time < 100e-9, 2.0, 0.0)
    current = np.where(time < 100e-9, 0.0, 0.022 * (1 - np.exp(-(time - 100e-9) / tau)))
    # steer offset falling from 0.15 V, its rest at full loss, to 0.03 V
    offset = np.where(time < 100e-9, 0.15, 0.03 + 0.12 * np.exp(-(time - 100e-9) / offset_tau))
    data = {"current": current, "pd": pd, "offset": offset}
    np.savetxt(path, np.column_stack([value for name in columns for value in (time, data[name])]), fmt="%.8e")


def test_settle(tmp_path):
    write_wake(tmp_path / "wake.txt")
    got = figures(post("settle", tmp_path, SIGNOFF_VDD="2.0"))
    assert got["settle_ns"] == pytest.approx(60, rel=0.02)
    # within 3 mV of 0.03 V after 10 ns ln(0.12 / 0.003)
    assert got["gain_settle_ns"] == pytest.approx(10 * np.log(40), rel=0.02)


def test_settle_gain_slower_than_supply(tmp_path):
    write_wake(tmp_path / "wake.txt", tau=10e-9, offset_tau=40e-9)
    got = figures(post("settle", tmp_path, SIGNOFF_VDD="2.0"))
    assert got["settle_ns"] == pytest.approx(30, rel=0.02)
    assert got["gain_settle_ns"] == pytest.approx(40 * np.log(40), rel=0.02)


def test_settle_without_gain_column(tmp_path):
    write_wake(tmp_path / "wake.txt", columns=("current", "pd"))
    assert post("settle", tmp_path, SIGNOFF_VDD="2.0").returncode != 0


def test_settle_swapped_columns(tmp_path):
    write_wake(tmp_path / "wake.txt", columns=("pd", "current", "offset"))
    assert post("settle", tmp_path, SIGNOFF_VDD="2.0").returncode != 0


def test_settle_missing(tmp_path):
    result = post("settle", tmp_path, SIGNOFF_VDD="2.0")
    assert result.returncode != 0 and "wake.txt" in result.stderr


def write_trim(path, stage, supply, end=None):
    """A stepped trim record, 1 ns a point, each code's currents held for its whole step."""
    from fielna import spice
    time = np.arange(0, (end or spice.trim_sweep_end()) + 0.5e-9, 1e-9)
    # each code starts just after its step's boundary, where the window of the code before ends
    code = np.clip(((time - spice.LEAD_TIME - 0.5e-9) // spice.CODE_TIME).astype(int), 0, 15)
    np.savetxt(path, np.column_stack([time, np.asarray(stage)[code], time, np.asarray(supply)[code]]),
               fmt="%.10e")


def nominal_supply(offset_pct):
    """Supply currents a step apart whose mid-scale lies offset_pct above the trim target."""
    from fielna import trim
    middle = trim.TARGET_AMPS * (1 + offset_pct / 100)
    return middle + (np.arange(16) - 7.5) * 0.6e-3


def test_trim(tmp_path):
    write_trim(tmp_path / "trim.txt", np.arange(29, 45) * 1e-4, nominal_supply(0.3))
    got = figures(post("trim", tmp_path))
    assert got["step_max_pct"] == pytest.approx(2.7397, abs=1e-4)
    assert got["span_down_pct"] == pytest.approx(20.5479, abs=1e-4)
    assert got["span_up_pct"] == pytest.approx(20.5479, abs=1e-4)
    assert got["target_error_pct"] == pytest.approx(0.3 / 1.003, rel=1e-4)
    assert got["supply_c8_ma"] - got["supply_c7_ma"] == pytest.approx(0.6, rel=1e-4)


def test_trim_target_error_either_side(tmp_path):
    write_trim(tmp_path / "trim.txt", np.arange(29, 45) * 1e-4, nominal_supply(-0.8))
    assert figures(post("trim", tmp_path))["target_error_pct"] == pytest.approx(0.8 / 0.992, rel=1e-4)


def test_trim_code_follows_the_side_of_the_target(tmp_path):
    from fielna import trim
    write_trim(tmp_path / "trim.txt", np.arange(29, 45) * 1e-4, nominal_supply(0.3))
    assert figures(post("trim", tmp_path))["trimmed_code"] == trim.NOMINAL_CODE
    write_trim(tmp_path / "trim.txt", np.arange(29, 45) * 1e-4, nominal_supply(-0.3))
    assert figures(post("trim", tmp_path))["trimmed_code"] == trim.NOMINAL_CODE + 1


def test_trim_no_code_beyond_the_readings(tmp_path):
    write_trim(tmp_path / "trim.txt", np.arange(29, 45) * 1e-4, nominal_supply(30.0))
    result = post("trim", tmp_path)
    assert result.returncode == 0 and "trimmed_code" not in figures(result)


def test_trim_record_ends_early(tmp_path):
    from fielna import spice
    write_trim(tmp_path / "trim.txt", np.arange(29, 45) * 1e-4, nominal_supply(0.0),
               end=spice.trim_sweep_end() - 2 * spice.CODE_TIME)
    result = post("trim", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_trim_supply_falling(tmp_path):
    write_trim(tmp_path / "trim.txt", np.arange(29, 45) * 1e-4, nominal_supply(0.0)[::-1])
    assert post("trim", tmp_path).returncode != 0


def test_trim_short_vector(tmp_path):
    # what wrdata writes for a computed vector left in an op plot
    (tmp_path / "trim.txt").write_text(" 1.00000000e+00  2.90000000e-03  1.00000000e+00  2.20000000e-02\n")
    result = post("trim", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_trim_unparsed_line(tmp_path):
    write_trim(tmp_path / "trim.txt", np.arange(29, 45) * 1e-4, nominal_supply(0.0))
    with open(tmp_path / "trim.txt", "a") as handle:
        handle.write("done\n")
    assert post("trim", tmp_path).returncode != 0


def test_trim_missing(tmp_path):
    result = post("trim", tmp_path)
    assert result.returncode != 0 and "trim.txt" in result.stderr


def test_loop_missing(tmp_path):
    assert post("loop", tmp_path).returncode != 0


def test_unknown_kind(tmp_path):
    assert post("gain", tmp_path).returncode != 0


def test_no_folder(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "fielna.post", "trim"], cwd=ROOT, capture_output=True,
                            text=True, env=env)
    assert result.returncode != 0
