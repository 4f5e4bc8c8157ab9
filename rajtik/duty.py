import numpy as np

from rajtik.waveform import crossings


def duty_cycle_pct(time, values, vdd, threshold=None, periods=8, hysteresis=None):
    """Mean duty cycle in % over the last complete periods of a clock.

    A period runs from one rising crossing to the next, and its high time
    from that rising crossing to the falling one inside it. The threshold
    defaults to vdd/2 and the hysteresis to 10% of vdd.
    """
    if threshold is None:
        threshold = vdd / 2
    if hysteresis is None:
        hysteresis = 0.1 * vdd
    if periods < 1:
        raise ValueError("periods must be at least 1")

    rising = crossings(time, values, threshold, "rising", hysteresis)
    falling = crossings(time, values, threshold, "falling", hysteresis)
    if len(rising) < periods + 1:
        raise ValueError(
            f"{max(len(rising) - 1, 0)} complete periods found, {periods} needed")

    starts = rising[-periods - 1:-1]
    ends = rising[-periods:]
    following = np.searchsorted(falling, starts, side="right")
    if np.any(following >= len(falling)):
        raise ValueError("a period has no falling crossing")
    falls = falling[following]
    if np.any(falls >= ends):
        raise ValueError("a period has no falling crossing")

    return float(np.mean((falls - starts) / (ends - starts)) * 100)
