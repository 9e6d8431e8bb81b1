import pytest

from fielna import production, spice, trim

from test_spice import FAST_HEADER, SAMPLE_HEADER


class FixedRuns(production.Runs):
    """Trim runs that return set readings, keyed by whether the part carries a mismatch draw."""

    def __init__(self, folder, part, nominal):
        super().__init__(folder, netlist=None, spiceinit=None)
        self.part = part
        self.nominal = nominal
        self.asked = []

    def trim_readings(self, labels):
        readings = {}
        for label in labels:
            text = self.header_path(label).read_text()
            self.asked.append(text)
            readings[label] = self.part if "mismatch" in text else self.nominal
        return readings


def milliamps(start, step=1.0):
    return [(start + step * code) * 1e-3 for code in range(16)]


def test_sample_is_trimmed_against_the_nominal_mid_scale(tmp_path):
    runs = FixedRuns(tmp_path, part=milliamps(12.0), nominal=milliamps(10.0))
    code, code_typical, label = runs.trim_codes(SAMPLE_HEADER)
    # target 17.5 mA: the nominal part ties between codes 7 and 8, the sample between 5 and 6
    assert (code, code_typical) == (5, 7)
    nominal_text = runs.header_path(label).read_text()
    assert "mismatch" not in nominal_text and "seed" not in nominal_text


def test_target_does_not_follow_the_sample(tmp_path):
    low = FixedRuns(tmp_path / "low", part=milliamps(8.0), nominal=milliamps(10.0))
    high = FixedRuns(tmp_path / "high", part=milliamps(14.0), nominal=milliamps(10.0))
    (tmp_path / "low").mkdir()
    (tmp_path / "high").mkdir()
    assert low.trim_codes(SAMPLE_HEADER)[0] == 9
    assert high.trim_codes(SAMPLE_HEADER.replace("seed=10", "seed=11"))[0] == 3
    assert low.asked[1] == high.asked[1]


def test_corner_without_mismatch_uses_the_same_target(tmp_path):
    runs = FixedRuns(tmp_path, part=milliamps(10.0), nominal=milliamps(10.0))
    code, code_typical, _ = runs.trim_codes(FAST_HEADER)
    assert code == code_typical == 7


def test_sample_out_of_reach_is_refused(tmp_path):
    runs = FixedRuns(tmp_path, part=milliamps(1.0), nominal=milliamps(10.0))
    with pytest.raises(trim.TrimError):
        runs.trim_codes(SAMPLE_HEADER)


def test_header_without_reference_spread_fails(tmp_path):
    runs = FixedRuns(tmp_path, part=milliamps(10.0), nominal=milliamps(10.0))
    with pytest.raises(spice.SimulationError):
        runs.trim_codes(SAMPLE_HEADER.replace(".param iref_spread=0.85\n", ""))
