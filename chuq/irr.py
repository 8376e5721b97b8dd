# ----------------------------------------------------------------------
# irr.py  one-bin Fourier amplitudes and image rejection
# ----------------------------------------------------------------------
import numpy as np


def one_bin(time, value, freq, start):
    """Complex amplitude at freq over the whole periods from start to the end.

    The samples must be uniform in time. Returns A with value ~ Re(A e^{j w t}).
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 8:
        raise ValueError("one_bin needs two equal 1-D arrays of eight samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("a sample is not finite")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * np.mean(step):
        raise ValueError("samples are not uniform in time")
    period = 1.0 / freq
    periods = int(np.floor((time[-1] - start) / period + 1e-9))
    if periods < 4:
        raise ValueError(f"only {periods} whole periods after {start:g} s")
    window = (time >= start - 1e-3 * step[0]) & (time < start + periods * period - 1e-3 * step[0])
    count = int(np.count_nonzero(window))
    if abs(count * step[0] - periods * period) > 0.5 * step[0]:
        raise ValueError("the time step does not divide the period")
    phase = np.exp(-2j * np.pi * freq * time[window])
    return 2.0 * np.sum(value[window] * phase) / count


def image_rejection_db(i_amp, q_amp):
    """10 log10 |I + jQ|^2 / |I - jQ|^2 for Q lagging I.

    The signed ratio keeps the sideband: a swapped pair (Q leading) gives a
    large negative figure, not the same rejection.
    """
    wanted = abs(i_amp + 1j * q_amp) ** 2
    image = abs(i_amp - 1j * q_amp) ** 2
    if wanted == 0 or image == 0:
        raise ValueError("a sideband is exactly zero, so the ratio is not a measurement")
    return 10.0 * np.log10(wanted / image)


def irr_from_imbalance(amp_db, phase_deg):
    """Image rejection of a pair with this amplitude and phase error."""
    gain = 10 ** (amp_db / 20.0)
    phase = np.radians(phase_deg)
    return 10 * np.log10((1 + 2 * gain * np.cos(phase) + gain ** 2) / (1 - 2 * gain * np.cos(phase) + gain ** 2))
