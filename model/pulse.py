# Pulse response of a transfer

import numpy as np

from model.measure import MeasurementError

UNIT_INTERVAL = 100e-12
DRIVER_SWING = 0.8
DRIVER_RAMP = 20e-12 / 0.6
SAMPLE_STEP = 2e-12


def bit_spectrum(frequency, amplitude=DRIVER_SWING, unit_interval=UNIT_INTERVAL, ramp=DRIVER_RAMP):
    """Spectrum of one driver bit of the given height that starts at t = 0, its linear edges centred on its bounds."""
    frequency = np.asarray(frequency, dtype=float)
    return (amplitude * unit_interval * np.sinc(frequency * unit_interval) * np.sinc(frequency * ramp)
            * np.exp(-1j * np.pi * frequency * unit_interval))


def pulse_from_response(frequency, response, step=SAMPLE_STEP, **bit):
    """Pulse response on a uniform time grid from a transfer sampled at 0, df, 2df, ... (one period of 1/df)."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 16:
        raise MeasurementError("the transfer needs matching frequency and response arrays of at least 16 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasurementError("the transfer holds values that are not finite")
    spacing = frequency[1]
    if frequency[0] != 0 or spacing <= 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6, atol=0):
        raise MeasurementError("the transfer must be sampled uniformly from 0 Hz")
    size = int(round(1 / (spacing * step)))
    if size // 2 + 1 < frequency.size:
        raise MeasurementError("the time step is too long for the frequency span")

    # weight by the driver's bit and pad with zeros up to the grid's Nyquist frequency
    spectrum = np.zeros(size // 2 + 1, dtype=complex)
    spectrum[:frequency.size] = response * bit_spectrum(frequency, **bit)
    spectrum[0] = spectrum[0].real
    values = np.fft.irfft(spectrum, n=size) * size * spacing
    return np.arange(size) / (size * spacing), values
