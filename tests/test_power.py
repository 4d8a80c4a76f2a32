import numpy as np
import pytest

from pledac import power
from pledac.wrdata import WaveformError

CORE = """.subckt pledac_core a vdda vss
xbias iref vb vdda vss bias
xclock clk row vdda
+ vss clock_buffer
xcell0 cs0 cal vdda vss unary_source
xcell1 cs1 cal vdda vss unary_source
xbinary d0 d1 vdda vss
+ binary_array
xlat0 therm0 row sp0 sn0 vdda vss latch_driver
xout cs0 cs1 outp outn
+ boost_en vdda vss outstage
xjup u_p vdda pwell_junction area=1 perim=4
xcomparator cal ref cmp_clk cmp_out vdda vss comparator
.ends pledac_core
"""


def test_each_block_gets_its_own_supply_and_meter():
    text = power.metered_core(CORE)
    assert "xcell0 cs0 cal vdda_unary_source vss unary_source" in text
    assert "xcell1 cs1 cal vdda_unary_source vss unary_source" in text
    assert "vdda_binary_array vss binary_array" in text
    assert "boost_en vdda_outstage vss outstage" in text
    for block in set(power.BLOCKS.values()):
        assert f"vmeter_{block} vdda vdda_{block} 0" in text
    # the junction is no block and keeps the shared supply
    assert "xjup u_p vdda pwell_junction" in text
    assert text.index("vmeter_bias") < text.index(".ends")


def test_missing_block_or_pin_raises():
    with pytest.raises(WaveformError, match="comparator"):
        power.metered_core(CORE.replace("xcomparator", "rcomparator"))
    with pytest.raises(WaveformError, match="xbias"):
        power.metered_core(CORE.replace("xbias iref vb vdda vss bias", "xbias iref vb vss vdda bias"))


def test_mean_power_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    supply = np.full_like(time, 1.8)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert power.mean_power(time, supply, current, 0, 10e-9) == pytest.approx(1.8 * 2e-3, rel=1e-3)
    assert power.mean_power(time, supply, current, 6e-9, 9e-9) == pytest.approx(1.8 * 3e-3)


def test_mean_power_garbled_input_raises():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(WaveformError):
        power.mean_power(time, np.full(11, np.nan), np.ones(11), 0, 10e-9)
    with pytest.raises(WaveformError):
        power.mean_power(time, np.ones(11), np.ones(11), 20e-9, 30e-9)
