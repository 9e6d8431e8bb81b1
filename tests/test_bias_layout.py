import pytest

from layout import devices


def test_bias_netlist_reads_with_every_model_drawable():
    name, ports, found = devices.read_netlist("cells/bias.spice")
    assert name == "bias"
    assert ports[:3] == ["vcc", "gnd", "iref"]
    models = {model for _, model, _, _ in found}
    assert models <= set(devices.MODELS)
    assert sum(1 for _, model, _, _ in found if model == "sg13_hv_pmos") > 60


def test_every_bias_mos_has_junction_areas():
    _, _, found = devices.read_netlist("cells/bias.spice")
    for instance, model, _, params in found:
        if model.startswith("sg13_"):
            assert {"as", "ad", "ps", "pd"} <= set(params), instance


def test_pmos_parameters_keep_their_values():
    pcell, values = devices.pcell_params("sg13_hv_pmos", {"w": "40u", "l": "2.5u", "ng": "4"})
    assert pcell == "pmosHV"
    assert values == {"w": "40u", "l": "2.5u", "ng": "4"}
    pcell, values = devices.pcell_params("sg13_hv_pmos", {"w": "360e-6", "l": "2.5u", "ng": "36"})
    assert values["w"] == "360u"


def test_pmos_without_length_fails():
    with pytest.raises(ValueError):
        devices.pcell_params("sg13_hv_pmos", {"w": "40u", "ng": "4"})
