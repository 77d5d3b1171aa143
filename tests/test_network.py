import math

import pytest

from pasizer import PasizerError, network

FREQ = 2.44e9
OMEGA = 2 * math.pi * FREQ


def test_presents_the_load_at_the_drain():
    net = network.design(600.0, 25e-15, FREQ)
    impedance = net.drain_impedance(1)
    assert impedance.real == pytest.approx(600.0, rel=1e-9)
    assert abs(impedance.imag) < 1e-6


def test_lossless_parts_by_hand():
    # With lossless parts the L match from 50 ohm up to 1250 ohm (1250 ohm in parallel with the
    # 5% feed loss) needs a series reactance q R_load, q = sqrt(1250 / 0.95 / 50 - 1) = 5.031,
    # plus the DC block's reactance, and only the shared resistance takes power
    net = network.design(1250.0, 0.0, FREQ, q_inductor=1e9, q_capacitor=1e9)
    block = 1 / (OMEGA * net.cb_f)
    assert OMEGA * net.ls_h - block == pytest.approx(5.031 * 50, rel=1e-3)
    assert net.efficiency == pytest.approx(0.95, abs=1e-6)


def test_feed_loss_share():
    # Lossless match: only the feed inductor and the shared resistance take power, FEED_SHARE of it
    net = network.design(800.0, 20e-15, FREQ, q_capacitor=1e9)
    lossless_match = network.Network(net.ld_h, net.cp_f, net.ls_h, net.cb_f, net.c_drain_f, FREQ,
                                     q_inductor=net.q_inductor, q_capacitor=1e9)
    feed = (1 / (net.supply_ohm + net.inductor(net.ld_h, 1))).real * 800.0
    assert feed == pytest.approx(network.FEED_SHARE, rel=1e-6)
    assert lossless_match.efficiency < 1 - network.FEED_SHARE + 1e-3


def test_load_power_matches_efficiency():
    net = network.design(500.0, 30e-15, FREQ)
    drain = 0.8
    load = abs(net.load_voltage(drain, 1)) ** 2 / 2 / net.load_ohm
    assert load == pytest.approx(net.efficiency * drain**2 / 2 / 500.0, rel=1e-9)


def test_low_pass_attenuates_harmonics():
    net = network.design(500.0, 30e-15, FREQ)
    transfer = [abs(net.load_voltage(net.drain_impedance(order), order)) for order in (1, 2, 3)]
    assert transfer[0] > 5 * transfer[1] > 5 * transfer[2]


def test_feed_that_cannot_be_lossy_enough_refused():
    with pytest.raises(PasizerError, match="no feed inductor"):
        network.design(1250.0, 0.0, FREQ, q_inductor=1e9, supply_ohm=0.0)


@pytest.mark.parametrize("load", [50.0, 20.0])
def test_load_at_or_below_fifty_ohm_refused(load):
    with pytest.raises(PasizerError, match="cannot present"):
        network.design(load, 20e-15, FREQ)
