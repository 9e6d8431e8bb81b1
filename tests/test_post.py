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


SETTLED = (-0.147, -0.046, 0.015)


def offset_phase(since, settled, offset_tau, dip):
    """A steer offset from the start of a phase: -0.8 V for 5 ns, then from +0.05 V to its setting."""
    value = settled + (0.05 - settled) * np.exp(-since / offset_tau)
    value[since < 5e-9] = -0.8
    return value - dip * np.exp(-((since - 500e-9) / 20e-9) ** 2)


def write_wake(path, release_dips=(0.0, 0.0, 0.0), power_on_dips=(0.0, 0.0, 0.0), tau=20e-9,
               offset_tau=10e-9, columns=("current", "pd", "g1", "g2", "g3"), peak=0.04, rx_end=4e-6):
    """A radio frame: power-on with PD low, PD from rx_end to 6 us, release at 6 us, end at 9 us.

    Each steer offset starts each phase at full loss (+0.05 V) and decays to its settled value,
    after an excursion to -0.8 V while the supply current is still low, and dips by a given
    depth 500 ns into each phase. The supply current rises to 22 mA with `tau`, with a spike to
    `peak` 25 ns after release.
    """
    time = np.arange(0, 9e-6 + 0.5e-9, 1e-9)
    release = 6e-6
    pd = np.where((time > rx_end) & (time < release), 2.0, 0.0)
    since_on = time
    since_release = time - release
    current = np.where(time <= rx_end, 0.022 * (1 - np.exp(-since_on / tau)), 0.0)
    after = time >= release
    current[after] = 0.022 * (1 - np.exp(-since_release[after] / tau))
    current[np.abs(since_release - 25e-9) < 0.5e-9] = peak
    data = {"current": current, "pd": pd}
    for line, settled in enumerate(SETTLED):
        offset = np.full(time.shape, 0.0)
        for start, end, dip in ((0.0, rx_end, power_on_dips[line]), (release, time[-1] + 1e-9,
                                                                       release_dips[line])):
            phase = (time >= start) & (time < end)
            offset[phase] = offset_phase(time[phase] - start, settled, offset_tau, dip)
        data[f"g{line + 1}"] = offset
    np.savetxt(path, np.column_stack([value for name in columns for value in (time, data[name])]), fmt="%.10e")


def test_settle(tmp_path):
    write_wake(tmp_path / "wake.txt", release_dips=(0.0, 0.003, 0.0), power_on_dips=(0.001, 0.0, 0.0))
    got = figures(post("settle", tmp_path, SIGNOFF_VDD="2.0"))
    # 5 % of 22 mA after 20 ns ln(20)
    assert got["settle_ns"] == pytest.approx(20 * np.log(20), rel=0.02)
    assert got["steer_drop_release_g2_mv"] == pytest.approx(3.0, abs=0.02)
    assert got["steer_drop_power_on_g1_mv"] == pytest.approx(1.0, abs=0.02)
    assert got["steer_drop_release_g1_mv"] == pytest.approx(0.0, abs=0.02)
    assert got["steer_drop_power_on_g3_mv"] == pytest.approx(0.0, abs=0.02)
    assert got["steer_drop_mv"] == pytest.approx(3.0, abs=0.02)
    assert got["peak_ma"] == pytest.approx(40.0, rel=1e-6)


def test_settle_worst_at_power_on(tmp_path):
    # the same two dips with the phases swapped
    write_wake(tmp_path / "wake.txt", release_dips=(0.001, 0.0, 0.0), power_on_dips=(0.0, 0.003, 0.0))
    got = figures(post("settle", tmp_path, SIGNOFF_VDD="2.0"))
    assert got["steer_drop_power_on_g2_mv"] == pytest.approx(3.0, abs=0.02)
    assert got["steer_drop_release_g1_mv"] == pytest.approx(1.0, abs=0.02)
    assert got["steer_drop_mv"] == pytest.approx(3.0, abs=0.02)


def test_settle_worst_on_last_line(tmp_path):
    write_wake(tmp_path / "wake.txt", release_dips=(0.002, 0.0, 0.004))
    got = figures(post("settle", tmp_path, SIGNOFF_VDD="2.0"))
    assert got["steer_drop_mv"] == pytest.approx(4.0, abs=0.02)


def test_settle_gain_slower_than_supply(tmp_path):
    write_wake(tmp_path / "wake.txt", tau=10e-9, offset_tau=40e-9)
    got = figures(post("settle", tmp_path, SIGNOFF_VDD="2.0"))
    assert got["settle_ns"] == pytest.approx(10 * np.log(20), rel=0.02)
    # g1 settles last: within 3 mV of -0.147 V from 0.197 V above it
    assert got["gain_settle_ns"] == pytest.approx(40 * np.log(0.197 / 0.003), rel=0.02)


def test_settle_unsettled_receive_slot(tmp_path):
    # G still moving when PD rises 150 ns after power-on
    write_wake(tmp_path / "wake.txt", offset_tau=100e-9, rx_end=150e-9)
    assert post("settle", tmp_path, SIGNOFF_VDD="2.0").returncode != 0


def test_settle_without_gain_column(tmp_path):
    write_wake(tmp_path / "wake.txt", columns=("current", "pd", "g1", "g2"))
    assert post("settle", tmp_path, SIGNOFF_VDD="2.0").returncode != 0


def test_settle_without_receive_slot(tmp_path):
    write_wake(tmp_path / "wake.txt", rx_end=-1.0)
    assert post("settle", tmp_path, SIGNOFF_VDD="2.0").returncode != 0


def write_wake_first(path, dips=(0.0, 0.0, 0.0), tau=20e-9, offset_tau=10e-9,
                     columns=("current", "pd", "g1", "g2", "g3"), rx_end=None):
    """Power-on with PD high, following a 20 ns supply ramp, release at 2 us, end at 5 us.

    The offsets and the supply current after release behave as in write_wake. With `rx_end`, PD
    is low from power-on to that time instead, as after a receive slot.
    """
    time = np.arange(0, 5e-6 + 0.5e-9, 1e-9)
    release = 2e-6
    pd = np.where(time < release, np.minimum(time / 20e-9, 1.0) * 2.0, 0.0)
    if rx_end is not None:
        pd[time < rx_end] = 0.0
    since = time - release
    after = time >= release
    current = np.zeros(time.shape)
    current[after] = 0.022 * (1 - np.exp(-since[after] / tau))
    current[np.abs(since - 25e-9) < 0.5e-9] = 0.03
    data = {"current": current, "pd": pd}
    for line, settled in enumerate(SETTLED):
        offset = np.zeros(time.shape)
        offset[after] = offset_phase(since[after], settled, offset_tau, dips[line])
        data[f"g{line + 1}"] = offset
    np.savetxt(path, np.column_stack([value for name in columns for value in (time, data[name])]), fmt="%.10e")


def test_settle_first(tmp_path):
    write_wake_first(tmp_path / "wake_first.txt", dips=(0.0, 0.003, 0.001), tau=30e-9)
    got = figures(post("settle_first", tmp_path, SIGNOFF_VDD="2.0"))
    # 5 % of 22 mA after 30 ns ln(20)
    assert got["settle_ns"] == pytest.approx(30 * np.log(20), rel=0.02)
    assert got["steer_drop_g1_mv"] == pytest.approx(0.0, abs=0.02)
    assert got["steer_drop_g2_mv"] == pytest.approx(3.0, abs=0.02)
    assert got["steer_drop_g3_mv"] == pytest.approx(1.0, abs=0.02)
    assert got["steer_drop_mv"] == pytest.approx(3.0, abs=0.02)
    assert got["peak_ma"] == pytest.approx(30.0, rel=1e-6)


def test_settle_first_gain(tmp_path):
    write_wake_first(tmp_path / "wake_first.txt", offset_tau=40e-9)
    got = figures(post("settle_first", tmp_path, SIGNOFF_VDD="2.0"))
    # g1 settles last: within 3 mV of -0.147 V from 0.197 V above it
    assert got["gain_settle_ns"] == pytest.approx(40 * np.log(0.197 / 0.003), rel=0.02)
    assert got["settle_ns"] == pytest.approx(20 * np.log(20), rel=0.02)


def test_settle_first_worst_on_first_line(tmp_path):
    # the same two dips on the other lines, in the other order
    write_wake_first(tmp_path / "wake_first.txt", dips=(0.003, 0.001, 0.0))
    got = figures(post("settle_first", tmp_path, SIGNOFF_VDD="2.0"))
    assert got["steer_drop_g1_mv"] == pytest.approx(3.0, abs=0.02)
    assert got["steer_drop_mv"] == pytest.approx(3.0, abs=0.02)


def test_settle_first_after_a_receive_slot(tmp_path):
    # PD low from power-on for 1 us: the part has had a receive slot
    write_wake_first(tmp_path / "wake_first.txt", rx_end=1e-6)
    result = post("settle_first", tmp_path, SIGNOFF_VDD="2.0")
    assert result.returncode != 0 and "power-down" in result.stderr


# both wake records: reduction, file, writer and a garbled line past the end of the record
WAKE_RECORDS = [("settle", "wake.txt", write_wake, "9.1e-06 nan\n"),
                ("settle_first", "wake_first.txt", write_wake_first, "5.1e-06 nan\n")]


@pytest.mark.parametrize("kind,name,write,garble", WAKE_RECORDS)
def test_wake_record_swapped_columns(tmp_path, kind, name, write, garble):
    write(tmp_path / name, columns=("pd", "current", "g1", "g2", "g3"))
    assert post(kind, tmp_path, SIGNOFF_VDD="2.0").returncode != 0


@pytest.mark.parametrize("kind,name,write,garble", WAKE_RECORDS)
def test_wake_record_garbled(tmp_path, kind, name, write, garble):
    write(tmp_path / name)
    with open(tmp_path / name, "a") as handle:
        handle.write(garble)
    result = post(kind, tmp_path, SIGNOFF_VDD="2.0")
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("kind,name,write,garble", WAKE_RECORDS)
def test_wake_record_missing(tmp_path, kind, name, write, garble):
    result = post(kind, tmp_path, SIGNOFF_VDD="2.0")
    assert result.returncode != 0 and name in result.stderr


def test_settle_without_vdd(tmp_path):
    write_wake(tmp_path / "wake.txt")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result = subprocess.run([sys.executable, "-m", "fielna.post", "settle"], cwd=ROOT, capture_output=True,
                            text=True, env={**env, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0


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
