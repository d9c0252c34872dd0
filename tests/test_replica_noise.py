"""Tests of the replica noise bench's reading of its log."""
import pytest

from benches.replica_noise import stored_noise
from measure.response import MeasurementError

LOG = "vref_v = 4.000000e-01\n...\nonoise_total = 1.000000e-04\n"


def test_known_log():
    noise, sigma = stored_noise(LOG)
    assert noise == pytest.approx(1e-4)
    # 100 uV over 400 mV
    assert sigma == pytest.approx(0.025)


def test_sigma_follows_the_reference():
    _, half = stored_noise(LOG.replace("4.000000e-01", "8.000000e-01"))
    assert half == pytest.approx(0.0125)


@pytest.mark.parametrize("log", [
    "vref_v = 4.0e-01\n",
    "onoise_total = 1.0e-04\n",
    "vref_v = -4.0e-01\nonoise_total = 1.0e-04\n",
    "vref_v = 0\nonoise_total = 1.0e-04\n",
    "vref_v = 4.0e-01\nonoise_total = nan\n",
    "",
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(MeasurementError):
        stored_noise(log)


def test_printed_takes_the_last_value_and_rejects_garbage():
    from measure.ngspice import printed
    assert printed("x = 1\nx = 2.5e-3\n", ("x",)) == {"x": 2.5e-3}
    with pytest.raises(MeasurementError, match="printed no y"):
        printed("x = 1\n", ("x", "y"))
    with pytest.raises(MeasurementError, match="not a number"):
        printed("x = abc\n", ("x",))
    with pytest.raises(MeasurementError, match="not finite"):
        printed("x = nan\n", ("x",))
