"""Trim-yield record tests"""

import numpy as np
import pytest

from bayneut import trim
from bayneut.trimyield import Spread, YieldError, dies, read_die_spread, read_spread

RECORD = """trim at tt temp=27, 20 dies
---------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - dies
     - min
     - max
     - mean
     - sigma
   * - iq_pre_err_pct
     - 20
     - -5.884
     - 13.84
     - 1.369
     - 5.93

trim at slow temp=27, 20 dies
-----------------------------

.. list-table::
   :header-rows: 1

   * - iq_pre_err_pct
     - 20
     - -8.074
     - 10.68
     - -1.198
     - 5.61
"""


def test_the_spread_is_read_for_each_corner():
    assert read_spread(RECORD, "tt") == (1.369, 5.93)
    assert read_spread(RECORD, "slow") == (-1.198, 5.61)


def test_a_missing_or_garbled_spread_fails():
    with pytest.raises(YieldError):
        read_spread(RECORD, "fast")
    with pytest.raises(YieldError):
        read_spread(RECORD.replace("5.93", "five"), "tt")
    with pytest.raises(YieldError):
        read_spread(RECORD.replace("iq_pre_err_pct\n     - 20\n     - -5.884", "iq_pre_err_pct\n     - 20"), "tt")


def test_dies_are_trimmed_by_the_product_search():
    # A linear DAC from 0.8x to 1.2x of a nominal 18 mA at code 1000, flat against supply
    table = {(code, vdd): 18e-3 / (0.8 + 0.4 * 8 / 15) * (0.8 + 0.4 * code / 15)
             for code in range(16) for vdd in (1.045, 1.1, 1.155)}
    results = dies(table, Spread((10.0, 1e-9), (1e-9,) * 4, 1e-9), np.random.default_rng(1))
    scale = 1.1 * 18e-3 / table[(8, 1.1)]
    code, _ = trim.search(lambda c: scale * table[(c, 1.1)])
    assert {c for _, c, _ in results} == {code}
    assert code < 8
    assert all(max(errors) < 2 for _, _, errors in results)


BENCHES = """codestep at tt, 20 dies
-----------------------

.. list-table::
   :header-rows: 1

""" + "".join(f"""   * - bit{k}_lsb
     - 20
     - 0
     - 0
     - {1 << k}
     - 0.0{k + 1}
""" for k in range(4)) + """
dc at slow_cold, 20 dies
------------------------

.. list-table::
   :header-rows: 1

   * - iq_dvdd_pct
     - 20
     - 1
     - 2
     - 1.5
     - 0.2
"""


def test_the_bits_and_supply_spreads_are_read():
    spread = read_die_spread(RECORD + "\n" + BENCHES, "tt")
    assert spread == Spread((1.369, 5.93), (0.01, 0.02, 0.03, 0.04), 0.2)
    with pytest.raises(YieldError):
        read_die_spread(RECORD + "\n" + BENCHES.replace("bit2_lsb", "bit_two"), "tt")


def test_bit_errors_widen_the_trimmed_error():
    # Code 1000 lands on the target; an MSB whose current spreads by 6.7 % sigma moves it
    table = {(code, vdd): 16e-3 + code * 0.25e-3 for code in range(16) for vdd in (1.045, 1.1, 1.155)}
    exact = dies(table, Spread((0.0, 1e-9), (1e-9,) * 4, 1e-9), np.random.default_rng(2))
    weak = dies(table, Spread((0.0, 1e-9), (1e-9, 1e-9, 1e-9, 8 * 0.2 / 3), 1e-9), np.random.default_rng(2))
    assert {code for _, code, _ in exact} == {8}
    assert max(max(errors) for _, _, errors in weak) > max(max(errors) for _, _, errors in exact)
