"""Running ngspice from Python and building Fielna's decks around the signoff header."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasureError, window_mean
from .wrdata import read_wrdata

PROJECT_ROOT = Path(__file__).resolve().parent.parent

# Trim transient timing
# A code step is a 2.7 % step of the servo's target. The carry from code 7 to 8 settles
# slowest, at fast_cold, where the stage current is still 0.1 % short 500 ns after the
# step and 0.02 % short after 600 ns, so the steps are not made any shorter.
CODE_TIME = 600e-9
LEAD_TIME = 800e-9
AVERAGE_TIME = 100e-9
EDGE_TIME = 1e-9
RAMP_TIME = 20e-9

IREF_NOMINAL = 100e-6

# A time-division radio's frame, shortened to keep the runs affordable. Real slots last 0.1 to
# 1 ms. The receive slot lets the speed monitor's held gates fill from nothing and settle at the
# slowest reading, and the transmit slot is several times the discharge of every power-down node.
RECEIVE_SLOT = 4e-6
TRANSMIT_SLOT = 2e-6

# PD release after power-on, a receive slot and a transmit slot
PD_RELEASE = RAMP_TIME + RECEIVE_SLOT + TRANSMIT_SLOT

# Small-signal band, 1 GHz steps
BAND_START = 135e9
BAND_STOP = 160e9
BAND_POINTS = 26


class SimulationError(RuntimeError):
    pass


# Headers

TYPICAL_SECTIONS = {
    r"mos_(?:ss|ff|sf|fs)": "mos_tt",
    r"res_(?:wcs|bcs)": "res_typ",
    r"cap_(?:wcs|bcs)": "cap_typ",
    r"hbt_(?:wcs|bcs)": "hbt_typ",
    r"dio_(?:ss|ff)": "dio_tt",
}


def _replace_line(text, pattern, line):
    new, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise SimulationError(f"header: expected one line matching {pattern!r}, found {count}")
    return new


def header_at(text, temp=None, vdd=None, iref_spread=None):
    """Copy of a signoff header with its temperature, supply or reference spread set."""
    if temp is not None:
        text = _replace_line(text, r"^\.temp\s+.*$", f".temp {temp:g}")
    if vdd is not None:
        text = _replace_line(text, r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}")
    if iref_spread is not None:
        text = _replace_line(text, r"^\.param\s+iref_spread\s*=.*$", f".param iref_spread={iref_spread:g}")
    return text


def tester_header(text):
    """The corner's part as the tester sees it: 27 C and 2.0 V."""
    return header_at(text, temp=27, vdd=2.0)


def typical_header(text):
    """The nominal typical part at 27 C and 2.0 V, the same for every corner and sample.

    Every library section becomes its typical one without the mismatch draw, and the
    seed is dropped, so that the trim target is one fixed figure. A sample must never
    be trimmed against a typical twin that keeps its own draw.
    """
    lines = []
    for line in text.splitlines():
        match = re.match(r"^(\.lib\s+\S+\s+)(\S+)\s*$", line, flags=re.IGNORECASE)
        if match:
            section = re.sub(r"_mismatch$", "", match.group(2), flags=re.IGNORECASE)
            for pattern, typical in TYPICAL_SECTIONS.items():
                section = re.sub(rf"^{pattern}$", typical, section, flags=re.IGNORECASE)
            line = match.group(1) + section
        elif re.match(r"^\.option\b", line, flags=re.IGNORECASE):
            line = re.sub(r"\s+seed\s*=\s*\S+", "", line, flags=re.IGNORECASE)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if re.search(r"^\.lib\s.*mismatch|^\.option\b.*\bseed\s*=", text, flags=re.IGNORECASE | re.MULTILINE):
        raise SimulationError("header: a mismatch library or seed is left in the nominal part")
    return header_at(text, temp=27, vdd=2.0, iref_spread=1.0)


# Circuit body

def code_bits(code):
    if code not in range(16):
        raise ValueError(f"trim code {code} outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def trim_sweep_end():
    return LEAD_TIME + 16 * CODE_TIME


def code_window(code):
    """(start, end) of the averaging window of a code in the trim transient."""
    end = LEAD_TIME + (code + 1) * CODE_TIME
    return end - AVERAGE_TIME, end


def _trim_pwl(bit):
    points = ["0 0"]
    level = 0
    for code in range(16):
        value = (code >> bit) & 1
        if value != level:
            start = LEAD_TIME + code * CODE_TIME
            points.append(f"{start:.6g} {{{level}*vdd}}")
            points.append(f"{start + EDGE_TIME:.6g} {{{value}*vdd}}")
            level = value
    return "pwl(" + " ".join(points) + ")"


def dut_body(header, netlist, code=None, sweep=False, ramp=False, pd_release=None, receive=True,
             rf_source="dc 0 ac 1", root=PROJECT_ROOT):
    """The circuit that every run of a part parses, in one fixed order.

    The kit draws mismatch per instance while parsing, so the trim run and
    the later runs of the same part must parse this same text with the same
    seed. Only source values change between them: a static code or the code
    sweep, a supply ramp for runs that start from zero (uic), PD held low or
    released at `pd_release`, and the RF source. A release follows a radio's
    frame: PD low from power-on through a receive slot, then high through a
    transmit slot that ends at `pd_release`. Without `receive`, PD rises with
    the supply and `pd_release` is the first release after power-on.
    """
    if sweep == (code is not None):
        raise ValueError("give either a static code or sweep=True")
    ramp = ramp or sweep
    lines = [
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(root).resolve() / 'cells' / 'fielna.spice'}",
        "* A 1 Tohm shunt on every node keeps the operating point from failing at random",
        "* codes and corners, where gmin and source stepping give up on the bias cell's",
        "* weakly biased nodes. It moves the small-signal figures by far less than they show.",
        ".option method=gear rshunt=1e12",
        "",
        f"vcc vcc 0 {_ramped('vdd', ramp)}",
        "xdut rfin rfout vcc 0 iref pd trim0 trim1 trim2 trim3 fielna",
        "",
        "* RF ports, noiseless 50 ohm in .noise",
        f"vrfin rfin 0 {rf_source} portnum 1 z0 50",
        "vrfout rfout 0 dc 0 ac 0 portnum 2 z0 50",
        "",
    ]

    # PD and the reference sink, which shares PD
    sink = f"{IREF_NOMINAL:g}*iref_spread"
    if pd_release is not None and not ramp:
        raise ValueError("a PD release follows a power-on, so the supply must be ramped")
    if pd_release is None:
        lines += ["vpd pd_drive 0 dc 0", f"iref iref 0 {_ramped(sink, ramp)}"]
    elif receive:
        if pd_release < RAMP_TIME + RECEIVE_SLOT + TRANSMIT_SLOT:
            raise ValueError("PD release must follow a receive and a transmit slot")
        raised = pd_release - TRANSMIT_SLOT
        edges = [raised, raised + EDGE_TIME, pd_release, pd_release + EDGE_TIME]
        lines += [
            "* power-on with PD low, a receive slot, a transmit slot in power-down, the release",
            "vpd pd_drive 0 pwl(0 0 {} 0 {} {{vdd}} {} {{vdd}} {} 0)".format(*(f"{e:.6g}" for e in edges)),
            "iref iref 0 pwl(0 0 {} {{{s}}} {} {{{s}}} {} 0 {} 0 {} {{{s}}})".format(
                *(f"{e:.6g}" for e in [RAMP_TIME] + edges), s=sink),
        ]
    else:
        if pd_release < RAMP_TIME + TRANSMIT_SLOT:
            raise ValueError("PD release must follow a transmit slot")
        edges = [pd_release, pd_release + EDGE_TIME]
        lines += [
            "* power-on with PD high, the first release",
            "vpd pd_drive 0 pwl(0 0 {} {{vdd}} {} {{vdd}} {} 0)".format(*(f"{e:.6g}" for e in [RAMP_TIME] + edges)),
            "iref iref 0 pwl(0 0 {} 0 {} {{{s}}})".format(*(f"{e:.6g}" for e in edges), s=sink),
        ]

    if sweep:
        lines += [f"vtrim{bit} trim{bit}_drive 0 {_trim_pwl(bit)}" for bit in range(4)]
    else:
        bits = code_bits(code)
        lines += [f"vtrim{bit} trim{bit}_drive 0 {_ramped(f'{bits[bit]}*vdd', ramp)}" for bit in range(4)]
    lines += ["rpd pd_drive pd 1k"]
    lines += [f"rtrim{bit} trim{bit}_drive trim{bit} 1k" for bit in range(4)]
    return "\n".join(lines) + "\n"


def _ramped(value, ramp):
    if ramp:
        return f"pwl(0 0 {RAMP_TIME:.6g} {{{value}}})"
    return f"dc {{{value}}}"


def trim_sweep_deck(header, netlist, title, root=PROJECT_ROOT):
    return (
        f"{title}\n"
        + dut_body(header, netlist, sweep=True, root=root)
        + "\n.control\n"
        + "save i(vcc)\n"
        + "* from zero with uic: an operating point with the HBTs off stalls on self-heating\n"
        + f"tran 0.5n {trim_sweep_end():.6g} 0 10n uic\n"
        + "let isupply = -i(vcc)\n"
        + "wrdata trim_sweep.txt isupply\n"
        + ".endc\n.end\n"
    )


# Start the operating point near the running bias. From the extracted bias cell some parts
# fail gmin and source stepping without it and end in NaN. The monitor's held push gate is
# reached only through an NMOS switch that conducts weakly at DC, so it gets a guess too, half
# a volt under the supply (a fixed 1.7 V failed at 1.9 V). The VCAS ceiling's reference diode
# and sink gate get guesses too, the diode one VSG under the supply and the gate a little above
# its rest near 0.2 V (0.5 V left one mismatch sample at tt failing); without them stepping
# failed at tt and at -20 C. The servo node, its reference ymid and the error amplifier's
# output sit near 1.05 V at balance, and the steer lines a quarter volt under the supply.
# Without those guesses stepping gave up on some parts with the reference 15 % off and on a
# mismatch sample. Where stepping still gives up, the operating point comes from a transient
# that ramps every source over 1 us.
PUSH_GATE_BELOW_SUPPLY = 0.45
CEILING_REFERENCE_BELOW_SUPPLY = 0.7
CEILING_GATE_GUESS = 0.3
SERVO_GUESS = 1.05
STEER_LINE_BELOW_SUPPLY = 0.25


def operating_guess(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text(),
                      flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"{header}: no .param vdd line")
    vdd = float(match.group(1))
    push_gate = vdd - PUSH_GATE_BELOW_SUPPLY
    ceiling = vdd - CEILING_REFERENCE_BELOW_SUPPLY
    steer_line = vdd - STEER_LINE_BELOW_SUPPLY
    return (f".nodeset v(xdut.vbias)=0.9 v(xdut.vcas)=1.8 v(xdut.xbias.nah)={push_gate:.3f}"
            f" v(xdut.xbias.kbh)=0.55 v(xdut.xbias.ceiling_ref)={ceiling:.3f}"
            f" v(xdut.xbias.ceiling_gate)={CEILING_GATE_GUESS:g} v(xdut.xbias.servo)={SERVO_GUESS:g}"
            f" v(xdut.xbias.ymid)={SERVO_GUESS:g} v(xdut.xbias.aout)={SERVO_GUESS:g}"
            + "".join(f" v(xdut.g{stage})={steer_line:.3f}" for stage in (1, 2, 3)) + "\n")


OPERATING_FALLBACK = "optran 1 1 1 10n 5u 1u\n"


def _settled_deck(header, netlist, code, title, analyses, root):
    """The part at a static code, from its operating point, with the given control lines."""
    return (
        f"{title}\n"
        + dut_body(header, netlist, code=code, root=root)
        + operating_guess(header)
        + "\n.control\n"
        + OPERATING_FALLBACK
        + "".join(f"{line}\n" for line in analyses)
        + ".endc\n.end\n"
    )


def small_signal_deck(header, netlist, code, title, root=PROJECT_ROOT):
    return _settled_deck(header, netlist, code, title, [
        f"sp lin {BAND_POINTS} {BAND_START:g} {BAND_STOP:g}",
        "wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2",
        f"noise v(rfout) vrfin lin {BAND_POINTS} {BAND_START:g} {BAND_STOP:g}",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
    ], root)


def s21_deck(header, netlist, code, freq, title, root=PROJECT_ROOT):
    """S21 of the settled part at one frequency."""
    return _settled_deck(header, netlist, code, title, [
        f"sp lin 1 {freq:g} {freq:g}",
        "wrdata s21.txt s_2_1",
    ], root)


def read_s21_db(folder, freq):
    """|S21| in dB from the one-point run of s21_deck."""
    scale, (s21,) = read_wrdata(Path(folder) / "s21.txt", 1, complex_values=True)
    if len(scale) != 1 or not np.isclose(scale[0], freq, rtol=1e-9, atol=0):
        raise MeasureError(f"{folder}: s21.txt holds {len(scale)} points, need one at {freq:g} Hz")
    magnitude = abs(complex(s21[0]))
    if not magnitude > 0:
        raise MeasureError(f"{folder}: S21 is zero")
    return 20.0 * np.log10(magnitude)


def read_trim_sweep(folder):
    """Supply current of each code, the mean over the end of its step."""
    time, (current,) = read_wrdata(Path(folder) / "trim_sweep.txt", 1, min_rows=16)
    return code_means(time, current)


def code_means(time, signal):
    """Mean of a stepped trim record over each code's averaging window, codes 0 to 15."""
    return [window_mean(time, signal, *code_window(code)) for code in range(16)]


def read_small_signal(folder):
    """Frequency, S11, S21, S12, S22 and input-referred noise of a small-signal run."""
    folder = Path(folder)
    freq, (s11, s21, s12, s22) = read_wrdata(folder / "sp.txt", 4, complex_values=True, min_rows=BAND_POINTS)
    noise_freq, (inoise,) = read_wrdata(folder / "noise.txt", 1, min_rows=BAND_POINTS)
    if len(freq) != BAND_POINTS or not np.allclose(freq, noise_freq, rtol=1e-9, atol=0):
        raise MeasureError(f"{folder}: S-parameter and noise sweeps differ")
    return freq, s11, s21, s12, s22, inoise


# Running ngspice

ERROR_PATTERNS = re.compile(
    r"^\s*error\b|\berror:|fatal|timestep too small|simulation\(s\) aborted|"
    r"no such vector|unknown subckt|could not find|not found",
    re.IGNORECASE | re.MULTILINE,
)

# ngspice can warn of a singular matrix in the first iterations of an operating point
# and then converge by gmin stepping (seen at slow_hot on a CB-base decoupler node).
# A warning that no completed stepping follows is a failed operating point.
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
STEPPING_DONE = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


def check_log(text, log="ngspice"):
    """Raise SimulationError for an error in an ngspice log, or an unrecovered singular matrix."""
    match = ERROR_PATTERNS.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1: text.find("\n", match.end())]
        raise SimulationError(f"{log}: {line.strip()}")
    for warning in SINGULAR.finditer(text):
        if not STEPPING_DONE.search(text, warning.end()):
            raise SimulationError(f"{log}: singular matrix with no completed stepping after it")


def find_spiceinit(folder):
    """The start-up file that signoff wrote for this run (spice/.spiceinit above the run folder)."""
    for parent in [Path(folder).resolve(), *Path(folder).resolve().parents]:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate
    raise SimulationError(f"no spice/.spiceinit above {folder}")


def prepare_folder(folder, spiceinit):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    return folder


def _start(deck_text, folder, name, expected):
    folder = Path(folder)
    for output in expected:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    handle = open(log, "w")
    process = subprocess.Popen(
        ["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
        env=dict(os.environ))
    return process, handle, log


def _finish(process, handle, log, expected):
    code = process.wait()
    handle.close()
    text = log.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{log}: ngspice exited with {code}")
    check_log(text, log)
    for name in expected:
        if not (log.parent / name).is_file():
            raise SimulationError(f"{log}: ngspice wrote no {name}")
    return log


def run_decks(jobs, limit=2):
    """Run (deck_text, folder, name, expected_files) jobs, at most `limit` at once."""
    pending = list(jobs)
    running = []
    failures = []
    while pending or running:
        while pending and len(running) < limit:
            deck_text, folder, name, expected = pending.pop(0)
            running.append((*_start(deck_text, folder, name, expected), expected))
        process, handle, log, expected = running.pop(0)
        try:
            _finish(process, handle, log, expected)
        except SimulationError as error:
            failures.append(str(error))
    if failures:
        raise SimulationError("; ".join(failures))


def run_deck(deck_text, folder, name, expected=()):
    run_decks([(deck_text, folder, name, expected)], limit=1)
