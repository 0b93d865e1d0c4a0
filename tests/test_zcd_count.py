# ----------------------------------------------------------------------------
# test_zcd_count.py : known-answer tests of the zcd_count figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import zcd_count as zc  # noqa: E402
from cycle_measure import MeasureError  # noqa: E402

VBAT = 3.0
STEP = 20e-9


def case(extra=(), dropped=(), release_pulse=False):
    """VC held at -150 mV, a ramp through zero, then a 50 kHz ring from SW1's closing.

    ZC follows VC's sign 300 ns late; extra adds ZC pulses (start, stop) and
    dropped removes ZC's level changes inside the given spans.
    """
    time = np.arange(0.0, 210e-6, STEP)
    vc = np.full_like(time, -0.15)
    ramp = (time >= zc.RAMP_START) & (time < zc.CLOSE)
    vc[ramp] = np.minimum(-0.15 + 75e3 * (time[ramp] - zc.RAMP_START), 0.06)
    ring = time >= zc.CLOSE
    vc[ring] = 0.2 * np.sin(2 * np.pi * 50e3 * (time[ring] - zc.CLOSE) + np.arcsin(0.3))
    late = np.interp(time - 300e-9, time, vc)
    high = late > 0
    for start, stop in dropped:
        inside = (time >= start) & (time <= stop)
        high[inside] = high[np.argmax(inside) - 1]
    for start, stop in extra:
        high[(time >= start) & (time < stop)] = ~high[(time >= start) & (time < stop)]
    if release_pulse:
        high[(time >= 3e-6) & (time < 3.5e-6)] = True
    return {"time": time, "vc": vc, "zc": VBAT * high, "vbat": np.full_like(time, VBAT),
            "boost": np.zeros_like(time)}


def test_faithful_detector_has_no_error():
    errors, figures = zc.case_errors(case())
    assert errors == 0
    assert figures["vc_rise"] == figures["zc_rise"] >= zc.MIN_CYCLES


def test_chatter_pulse_counts_twice():
    # ZC falls and rises again while VC is 150 mV above zero: an extra fall,
    # an extra rise, and the fall on the wrong side of zero
    errors, figures = zc.case_errors(case(extra=[(104.5e-6, 105.0e-6)]))
    assert figures["zc_rise"] == figures["vc_rise"] + 1
    assert figures["wrong"] == 1
    assert errors == 3


def test_missed_swing_is_counted():
    # ZC holds its level through one whole tank cycle
    errors, figures = zc.case_errors(case(dropped=[(119e-6, 141e-6)]))
    assert figures["zc_rise"] == figures["vc_rise"] - 1
    assert errors == 2


def test_release_pulse_is_an_error():
    errors, figures = zc.case_errors(case(release_pulse=True))
    assert figures["release_rises"] == 1 and errors == 1


def test_short_run_fails():
    data = case()
    keep = data["time"] < 150e-6
    with pytest.raises(MeasureError):
        zc.case_errors({name: value[keep] for name, value in data.items()})
