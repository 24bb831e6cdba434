import pytest

import bias
import ngspice

LOG = """
ib_dco              =  5.010000e-05 from=  2.800000e-06 to=  3.000000e-06
ib_dtc              =  4.990000e-05 from=  2.800000e-06 to=  3.000000e-06
ib_ref              =  1.000000e-05 from=  2.800000e-06 to=  3.000000e-06
ib_out              =  5.200000e-05 from=  2.800000e-06 to=  3.000000e-06
supply              = -2.500000e-04 from=  2.800000e-06 to=  3.000000e-06
"""


def values(text=LOG):
    return ngspice.measures(text, *bias.OUTPUTS, "supply")


def test_currents_and_power():
    result = bias.summary(values(), 1.8)
    assert result["ib_dco_ua"] == pytest.approx(50.1)
    assert result["ib_out_ua"] == pytest.approx(52.0)
    assert result["power_mw"] == pytest.approx(0.45)


def test_an_output_that_stays_off_counts():
    assert bias.summary(values(), 1.8)["start_failures"] == 1
    healthy = LOG.replace("1.000000e-05", "4.000000e-05")
    assert bias.summary(values(healthy), 1.8)["start_failures"] == 0


def test_half_nominal_is_the_line():
    just_below = LOG.replace("1.000000e-05", "2.490000e-05")
    just_above = LOG.replace("1.000000e-05", "2.510000e-05")
    assert bias.summary(values(just_below), 1.8)["start_failures"] == 1
    assert bias.summary(values(just_above), 1.8)["start_failures"] == 0


def test_missing_or_failed_measure_fails():
    with pytest.raises(ngspice.BenchError):
        values(LOG.replace("ib_ref ", "ib_rex "))
    with pytest.raises(ngspice.BenchError):
        values(LOG + "\nmeas tran ib_dtc avg i(vsense_ib_dtc) failed\n")


def test_a_supply_that_delivers_nothing_fails():
    with pytest.raises(ngspice.BenchError):
        bias.summary(values(LOG.replace("-2.500000e-04", "2.500000e-04")), 1.8)


def test_deck_ramps_the_supply_and_loads_every_output(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    corner = ngspice.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                             "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"})
    text = bias.deck(corner)
    assert "pwl(0 0 1e-06 {vdd})" in text
    for name in bias.OUTPUTS:
        assert f"xload_{name} " in text
        assert f".meas tran {name} avg" in text
    assert " uic" in text
