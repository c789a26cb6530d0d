# ngspice log value tests

import pytest

from measure import logged_value

LOG = """Circuit: * rf
tone_hz = 2.4450000000e+09
tran1.bank_code = 4.0000000000e+00
const.source_amplitude = 1.0000000000e-03
bank_code_extra = 9
tran1.bank_code = 5.0000000000e+00
broken = failed
"""


def test_reads_plain_and_prefixed_values():
    assert logged_value(LOG, "tone_hz") == pytest.approx(2.445e9)
    assert logged_value(LOG, "source_amplitude") == pytest.approx(1e-3)


def test_takes_the_last_of_repeated_values():
    assert logged_value(LOG, "bank_code") == 5


def test_does_not_match_a_longer_name():
    assert logged_value("bank_code_extra = 9\n", "bank_code_extra") == 9
    with pytest.raises(ValueError, match="no line"):
        logged_value("bank_code_extra = 9\n", "bank_code")


def test_rejects_missing_and_garbled_values():
    with pytest.raises(ValueError, match="no line"):
        logged_value(LOG, "gain_db")
    with pytest.raises(ValueError, match="not a number"):
        logged_value(LOG, "broken")
