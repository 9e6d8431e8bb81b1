import pytest

from fielna import production, spice, trim

from test_spice import FAST_HEADER, SAMPLE_HEADER


class FixedRuns(production.Runs):
    """Trim runs that return set readings and record the headers they were asked for."""

    def __init__(self, folder, part):
        super().__init__(folder, netlist=None, spiceinit=None)
        self.part = part
        self.asked = []

    def trim_readings(self, label):
        self.asked.append(self.header_path(label).read_text())
        return self.part


def around_target(offset_steps, step=0.6e-3):
    """Readings a step apart whose mid-scale sits offset_steps above the fixed target."""
    middle = trim.TARGET_AMPS + offset_steps * step
    return [middle + (code - 7.5) * step for code in range(16)]


def test_part_is_trimmed_against_the_fixed_target(tmp_path):
    # a part reading 2.2 steps high meets the target at code 5.3
    assert FixedRuns(tmp_path, around_target(2.2)).trim_code(SAMPLE_HEADER) == 5
    assert FixedRuns(tmp_path, around_target(-2.2)).trim_code(SAMPLE_HEADER) == 10


def test_nominal_part_ties_to_the_nominal_code(tmp_path):
    assert FixedRuns(tmp_path, around_target(0.0)).trim_code(FAST_HEADER) == trim.NOMINAL_CODE
    readings = dict(enumerate(around_target(0.0)))
    assert trim.pick_code(readings, 0.5 * (readings[7] + readings[8])) == trim.NOMINAL_CODE


def test_only_the_corner_part_is_swept(tmp_path):
    runs = FixedRuns(tmp_path, around_target(1.0))
    runs.trim_code(SAMPLE_HEADER)
    assert len(runs.asked) == 1
    assert "mismatch" in runs.asked[0] and ".temp 27" in runs.asked[0]


def test_nominal_part_header_has_no_draw(tmp_path):
    runs = FixedRuns(tmp_path, around_target(0.0))
    label = runs.nominal_part(SAMPLE_HEADER)
    text = runs.header_path(label).read_text()
    assert "mismatch" not in text and "seed" not in text
    assert runs.asked == []


def test_part_out_of_reach_is_refused(tmp_path):
    with pytest.raises(trim.TrimError):
        FixedRuns(tmp_path, around_target(20.0)).trim_code(SAMPLE_HEADER)


def test_header_without_reference_spread_fails(tmp_path):
    runs = FixedRuns(tmp_path, around_target(0.0))
    with pytest.raises(spice.SimulationError):
        runs.nominal_part(SAMPLE_HEADER.replace(".param iref_spread=0.85\n", ""))
