import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fielna import spice
from fielna.measure import MeasureError
from fielna.wrdata import WrdataError

from conftest import CASES, ROOT

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
OSDI = KIT / "osdi"

SAMPLE_HEADER = f"""* slow_cold sample 10
.lib {MODELS}/cornerMOSlv.lib mos_ss_mismatch
.lib {MODELS}/cornerMOShv.lib mos_ss_mismatch
.lib {MODELS}/cornerRES.lib res_wcs_mismatch
.lib {MODELS}/cornerCAP.lib cap_wcs_mismatch
.lib {MODELS}/cornerHBT.lib hbt_wcs_mismatch
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=10 reltol=1e-4
.temp -20
.param vdd=1.9
.param iref_spread=0.85
"""

FAST_HEADER = (SAMPLE_HEADER.replace("_ss_mismatch", "_ff").replace("_wcs_mismatch", "_bcs")
               .replace("dio_ss", "dio_ff").replace("-20", "85").replace("1.9", "2.1").replace("0.85", "1.15"))


def lib_sections(text):
    return re.findall(r"^\.lib \S+ (\S+)$", text, flags=re.MULTILINE)


def test_typical_header_of_a_sample():
    text = spice.typical_header(SAMPLE_HEADER)
    assert lib_sections(text) == ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
    assert ".option reltol=1e-4\n" in text
    assert "mismatch" not in text and "seed" not in text
    assert ".temp 27\n" in text and ".param vdd=2\n" in text and ".param iref_spread=1\n" in text
    assert "sg13g2_bondpad.lib" in text


def test_typical_header_is_one_part_for_every_corner_and_sample():
    other_sample = SAMPLE_HEADER.replace("seed=10", "seed=11")
    nominal = spice.typical_header(FAST_HEADER)
    assert spice.typical_header(SAMPLE_HEADER) == nominal
    assert spice.typical_header(other_sample) == nominal
    assert spice.typical_header(nominal) == nominal


def test_typical_header_refuses_an_unknown_mismatch_section():
    with pytest.raises(spice.SimulationError):
        spice.typical_header(SAMPLE_HEADER.replace("dio_ss", "dio_xx_mismatch_x"))


def test_typical_header_of_a_fast_corner():
    text = spice.typical_header(FAST_HEADER)
    assert lib_sections(text) == ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
    assert ".temp 27\n" in text


def test_tester_header_keeps_the_part():
    text = spice.tester_header(SAMPLE_HEADER)
    assert lib_sections(text) == lib_sections(SAMPLE_HEADER)
    assert ".temp 27\n" in text and ".param vdd=2\n" in text
    assert ".param iref_spread=0.85" in text


def test_header_without_temperature_fails():
    with pytest.raises(spice.SimulationError):
        spice.tester_header(SAMPLE_HEADER.replace(".temp -20\n", ""))


def element_names(body):
    names = []
    for line in body.splitlines():
        if line and not line.startswith(("*", ".")):
            names.append(line.split()[0])
    return names


def test_sweep_and_static_bodies_parse_alike():
    sweep = spice.dut_body("h.spice", "c.spice", sweep=True)
    for code in (0, 8, 15):
        static = spice.dut_body("h.spice", "c.spice", code=code)
        assert element_names(static) == element_names(sweep)
        assert [line for line in static.splitlines() if line.startswith(".")] == \
               [line for line in sweep.splitlines() if line.startswith(".")]


def pwl_points(body, name):
    line = next(line for line in body.splitlines() if line.startswith(name + " "))
    words = re.search(r"pwl\((.*)\)", line).group(1).replace("{", "").replace("}", "").split()
    times = [float(word) for word in words[0::2]]
    levels = [1.0 if "1*vdd" in word or word == "vdd" else 0.0 for word in words[1::2]]
    return times, levels


def sink_points(body):
    """Times and on (1) or off (0) of the reference sink's PWL."""
    line = next(line for line in body.splitlines() if line.startswith("iref "))
    words = re.search(r"pwl\((.*)\)", line).group(1).replace("{", "").replace("}", "").split()
    return [float(word) for word in words[0::2]], [0.0 if word == "0" else 1.0 for word in words[1::2]]


def test_sweep_steps_through_every_code():
    body = spice.dut_body("h.spice", "c.spice", sweep=True)
    for code in range(16):
        start, end = spice.code_window(code)
        assert end - start == pytest.approx(100e-9)
        value = 0
        for bit in range(4):
            times, levels = pwl_points(body, f"vtrim{bit}")
            # every edge ends 499 ns before the window opens, which the servo needs to settle
            value |= int(np.interp(start, times, levels)) << bit
            assert max([t for t in times if t <= start] or [0]) <= start - 498e-9
        assert value == code
    assert "vpd pd_drive 0 dc 0" in body
    assert "vcc vcc 0 pwl(0 0 2e-08 {vdd})" in body


def test_pd_release_follows_a_radio_frame():
    release = spice.RAMP_TIME + spice.RECEIVE_SLOT + spice.TRANSMIT_SLOT + 100e-9
    body = spice.dut_body("h.spice", "c.spice", code=8, ramp=True, pd_release=release)
    times, levels = pwl_points(body, "vpd")
    # low through the receive slot, high through the transmit slot, low again after the release
    for when, level in ((1e-6, 0), (release - spice.TRANSMIT_SLOT - 1e-9, 0),
                        (release - spice.TRANSMIT_SLOT + 2e-9, 1), (release - 1e-9, 1), (release + 2e-9, 0)):
        assert np.interp(when, times, levels) == level
    sink_times, sink = sink_points(body)
    # the reference sink shares PD
    for when in (1e-6, release - spice.TRANSMIT_SLOT + 2e-9, release + 2e-9):
        pd_high = np.interp(when, times, levels)
        assert np.interp(when, sink_times, sink) == 1.0 - pd_high
    assert "vtrim3 trim3_drive 0 pwl(0 0 2e-08 {1*vdd})" in body
    assert element_names(body) == element_names(spice.dut_body("h.spice", "c.spice", code=8))


def test_first_release_after_power_on_in_power_down():
    release = spice.RAMP_TIME + spice.TRANSMIT_SLOT
    body = spice.dut_body("h.spice", "c.spice", code=8, ramp=True, pd_release=release, receive=False)
    times, levels = pwl_points(body, "vpd")
    # up with the supply, high until the release, low after it
    for when, level in ((spice.RAMP_TIME, 1), (1e-6, 1), (release - 1e-9, 1), (release + 2e-9, 0)):
        assert np.interp(when, times, levels) == level
    sink_times, sink = sink_points(body)
    for when in (spice.RAMP_TIME, release - 1e-9, release + 2e-9):
        assert np.interp(when, sink_times, sink) == 1.0 - np.interp(when, times, levels)
    assert element_names(body) == element_names(spice.dut_body("h.spice", "c.spice", code=8))
    with pytest.raises(ValueError):
        spice.dut_body("h.spice", "c.spice", code=8, ramp=True, pd_release=1e-6, receive=False)


def test_pd_release_needs_both_slots():
    with pytest.raises(ValueError):
        spice.dut_body("h.spice", "c.spice", code=8, ramp=True, pd_release=spice.RECEIVE_SLOT)
    with pytest.raises(ValueError):
        spice.dut_body("h.spice", "c.spice", code=8, pd_release=10e-6)


def test_s21_deck_one_point(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text(SAMPLE_HEADER)
    deck = spice.s21_deck(header, "c.spice", 8, 145e9, "title")
    assert "sp lin 1 1.45e+11 1.45e+11" in deck
    assert "wrdata s21.txt s_2_1" in deck
    # the same part as the transient: the circuit parses in the same order
    circuit = deck.split("\n", 1)[1].split("\n.control")[0]
    assert element_names(circuit) == element_names(spice.dut_body(header, "c.spice", code=8))


def test_read_s21_db(tmp_path):
    # |S21| = 10, 20 dB, in wrdata's layout of a complex vector
    (tmp_path / "s21.txt").write_text(" 1.45000000e+11  6.00000000e+00  8.00000000e+00\n")
    assert spice.read_s21_db(tmp_path, 145e9) == pytest.approx(20.0, abs=1e-9)


def test_read_s21_db_other_frequency(tmp_path):
    (tmp_path / "s21.txt").write_text(" 1.40000000e+11  6.00000000e+00  8.00000000e+00\n")
    with pytest.raises(MeasureError):
        spice.read_s21_db(tmp_path, 145e9)


def test_read_s21_db_garbled(tmp_path):
    (tmp_path / "s21.txt").write_text(" 1.45000000e+11  6.00000000e+00\n")
    with pytest.raises(WrdataError):
        spice.read_s21_db(tmp_path, 145e9)


def test_read_s21_db_missing(tmp_path):
    with pytest.raises(WrdataError):
        spice.read_s21_db(tmp_path, 145e9)



def write_spiceinit(folder):
    lines = ["set num_threads=1"] + [f"osdi {OSDI}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    (folder / "spice" / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder / "spice" / ".spiceinit"


def test_same_seed_draws_the_same_part(tmp_path):
    spiceinit = write_spiceinit(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no leaf cells\n")
    root = CASES / "draw_check"
    supply = {}
    for seed in (10, 11):
        header = tmp_path / f"header{seed}.spice"
        header.write_text(spice.tester_header(SAMPLE_HEADER).replace("seed=10", f"seed={seed}"))
        folder = spice.prepare_folder(tmp_path / f"seed{seed}", spiceinit)
        sweep = spice.trim_sweep_deck(header, netlist, "draw check, trim sweep", root=root)
        static = ("draw check, static code 8\n" + spice.dut_body(header, netlist, code=8, root=root)
                  + "\n.control\nop\nlet isupply = -i(vcc)\nwrdata op.txt isupply\n.endc\n.end\n")
        spice.run_decks([(sweep, folder, "sweep", ["trim_sweep.txt"]), (static, folder, "op", ["op.txt"])])
        readings = spice.read_trim_sweep(folder)
        operating = float((folder / "op.txt").read_text().split()[1])
        assert readings[8] == pytest.approx(operating, rel=1e-6)
        assert readings[8] > 1.5 * readings[7]
        supply[seed] = operating
    assert abs(supply[10] / supply[11] - 1) > 1e-3


def test_failed_run_raises(tmp_path):
    deck = "broken deck\nv1 a 0 dc 1\nxmissing a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run_deck(deck, tmp_path, "broken")


def test_missing_output_raises(tmp_path):
    deck = "quiet deck\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="out.txt"):
        spice.run_deck(deck, tmp_path, "quiet", expected=["out.txt"])


def test_sparam_bench_on_a_stand_in(tmp_path):
    # a copy of the project whose top level is the resistive stand-in
    project = tmp_path / "project"
    shutil.copytree(ROOT / "fielna", project / "fielna", ignore=shutil.ignore_patterns("__pycache__"))
    # the stand-in's nominal mid-scale: 36.5 units of 0.1 mA and the 0.1 mA reference
    constants = project / "fielna" / "trim.py"
    text, count = re.subn(r"^TARGET_AMPS = .*$", "TARGET_AMPS = 3.75e-3", constants.read_text(), flags=re.MULTILINE)
    assert count == 1
    constants.write_text(text)
    (project / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "sparam.py", project / "benches")
    shutil.copytree(CASES / "standin" / "cells", project / "cells")

    build = tmp_path / "build"
    write_spiceinit(build)
    run = build / "spec" / "sparam" / "slow_cold_sample_10"
    run.mkdir(parents=True)
    (run / "header.spice").write_text(SAMPLE_HEADER)
    (run / "cells.spice").write_text("* no leaf cells\n")
    env = {**os.environ, "SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
           "SIGNOFF_NETLIST": str(run / "cells.spice"), "SIGNOFF_TEMP": "-20", "SIGNOFF_VDD": "1.9",
           "SIGNOFF_IREF_SPREAD": "0.85", "SIGNOFF_CORNER": "slow_cold", "SIGNOFF_SEED": "10"}
    result = subprocess.run([sys.executable, "benches/sparam.py"], cwd=project, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"s21_min_db", "s11_max_db", "nf_max_db", "s21_145_db", "s21_145_dev_db",
                            "s21_145_untrimmed_dev_db", "trim_code", "trim_code_tt"}
    # 0.85 of the reference needs 36.5 / 0.85 = 42.9 units: code 14
    assert figures["trim_code"] == "14" and figures["trim_code_tt"] == "7"
    assert float(figures["s21_min_db"]) == pytest.approx(-6.0206, abs=1e-3)
    # the pad at -20 C: F = 1 + 3 x 253.15 / 290
    assert float(figures["nf_max_db"]) == pytest.approx(10 * np.log10(1 + 3 * 253.15 / 290), abs=1e-3)

    # a top level that does not parse must fail the bench
    (project / "cells" / "fielna.spice").write_text("* broken\n.subckt fielna a b\n.ends fielna\n")
    result = subprocess.run([sys.executable, "benches/sparam.py"], cwd=project, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


# ngspice log check

RECOVERED = """Warning: singular matrix:  check node xdut.cbd2

Note: Starting dynamic gmin stepping
Trying gmin =   1.0000E-03 Note: One successful gmin step
Note: Dynamic gmin stepping completed
"""


def test_log_singular_matrix_recovered_by_gmin_stepping_passes():
    spice.check_log(RECOVERED)


def test_log_singular_matrix_without_stepping_fails():
    with pytest.raises(spice.SimulationError, match="singular matrix"):
        spice.check_log("Warning: singular matrix:  check node xdut.cbd2\n")


def test_log_second_singular_matrix_after_the_stepping_fails():
    with pytest.raises(spice.SimulationError, match="singular matrix"):
        spice.check_log(RECOVERED + "Warning: singular matrix:  check node xdut.cbd3\n")


def test_log_aborted_analysis_fails_even_after_stepping():
    with pytest.raises(spice.SimulationError, match="aborted"):
        spice.check_log(RECOVERED + "tran simulation(s) aborted\n")


def deck_parameters(text):
    values = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for word in line.split()[1:]:
                name, value = word.split("=")
                values[name] = float(value.replace("n", "e-9"))
    return values


def pulse_level(time, delay, rise, fall, width, period):
    if time < delay:
        return 0.0
    phase = (time - delay) % period
    return 1.0 if rise <= phase <= rise + width else 0.0


def test_trim_dac_deck_steps_as_the_tester_sweep():
    text = (ROOT / "benches" / "trim_dac.sp").read_text()
    times = deck_parameters(text)
    assert times["lead_time"] == pytest.approx(spice.LEAD_TIME)
    assert times["code_time"] == pytest.approx(spice.CODE_TIME)
    stop = re.search(r"^tran 0\.5n (\S+) 0 10n uic$", text, flags=re.MULTILINE).group(1)
    assert float(stop.replace("u", "e-6")) == pytest.approx(spice.trim_sweep_end())

    lead, step = times["lead_time"], times["code_time"]
    for code in range(16):
        start, end = spice.code_window(code)
        value = 0
        for bit in range(4):
            line = next(line for line in text.splitlines() if line.startswith(f"vt{bit} "))
            assert f"{{lead_time+{2 ** bit}*code_time}}".replace("+1*", "+") in line
            units = 2 ** bit
            value |= int(pulse_level(start, lead + units * step, 1e-9, 1e-9, units * step - 1e-9,
                                     2 * units * step)) << bit
        assert value == code


def test_operating_guess_follows_the_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(SAMPLE_HEADER)
    assert "v(xdut.xbias.nah)=1.450 " in spice.operating_guess(header)
    assert "v(xdut.xbias.ceiling_ref)=1.200" in spice.operating_guess(header)
    assert "v(xdut.g3)=1.650" in spice.operating_guess(header)
    header.write_text(FAST_HEADER)
    assert "v(xdut.xbias.nah)=1.650 " in spice.operating_guess(header)
    assert "v(xdut.xbias.ceiling_ref)=1.400" in spice.operating_guess(header)


def test_operating_guess_needs_the_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(SAMPLE_HEADER.replace(".param vdd=1.9\n", ""))
    with pytest.raises(spice.SimulationError):
        spice.operating_guess(header)


def wake_bench():
    spec = importlib.util.spec_from_file_location("wake_bench", ROOT / "benches" / "wake.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_wake_deck_follows_the_radio_frame():
    deck = wake_bench().wake_deck("h.spice", "c.spice", 14)
    for bit, level in enumerate((0, 1, 1, 1)):
        assert f"vtrim{bit} trim{bit}_drive 0 pwl(0 0 2e-08 {{{level}*vdd}})" in deck

    # low through the receive slot, high through the transmit slot, then the release
    times, levels = pwl_points(deck, "vpd")
    release = spice.RAMP_TIME + spice.RECEIVE_SLOT + spice.TRANSMIT_SLOT
    for when, level in ((release - spice.TRANSMIT_SLOT - 1e-9, 0), (release - 1e-9, 1), (release + 2e-9, 0)):
        assert np.interp(when, times, levels) == level
    assert re.search(r"^wrdata wake\.txt( \S+){5}$", deck, flags=re.MULTILINE)
    stop = float(re.search(r"^tran \S+ (\S+) 0 \S+ uic$", deck, flags=re.MULTILINE).group(1))
    assert round((stop - release) * 1e9) >= 3000


def test_wake_deck_refuses_a_code_outside_the_range():
    with pytest.raises(ValueError):
        wake_bench().wake_deck("h.spice", "c.spice", 16)
