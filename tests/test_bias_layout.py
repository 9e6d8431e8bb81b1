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


def test_split_divides_width_and_fingers():
    found = [("xm1", "sg13_hv_nmos", ["d", "g", "s", "gnd"], {"w": "400u", "l": "20u", "ng": "16"})]
    pieces = devices.split(found, {"xm1": 8})
    assert [p[0] for p in pieces] == [f"xm1_{i}" for i in range(1, 9)]
    assert pieces[0][3]["w"] == "50u" and pieces[0][3]["ng"] == "2"
    assert pieces[0][2] == ["d", "g", "s", "gnd"]


def test_split_refuses_uneven_fingers_and_unknown_names():
    found = [("xm1", "sg13_hv_nmos", ["d", "g", "s", "gnd"], {"w": "40u", "l": "2u", "ng": "3"})]
    with pytest.raises(ValueError):
        devices.split(found, {"xm1": 2})
    with pytest.raises(ValueError):
        devices.split(found, {"xm9": 2})
