import numpy as np


class IfResponse:
    """The IF amplifier's measured magnitude response, relative to its value at the target IF."""

    def __init__(self, frequency, magnitude, reference_hz=14e6):
        frequency = np.asarray(frequency, float)
        magnitude = np.asarray(magnitude, float)
        if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
            raise ValueError("if response needs rising frequencies and positive magnitudes")
        if not frequency[0] < reference_hz < frequency[-1]:
            raise ValueError("if response does not span the reference frequency")
        self.frequency = frequency
        self.magnitude = magnitude
        self.reference_hz = reference_hz
        self.reference = self._interpolate(reference_hz)

    def _interpolate(self, frequency):
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.magnitude)))

    def relative(self, frequency):
        return self._interpolate(frequency) / self.reference

    def noise_bandwidth(self):
        """Bandwidth of a flat response at the reference level with the same output noise."""
        power = (self.magnitude / self.reference) ** 2
        return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(self.frequency)))

    @classmethod
    def read(cls, path, reference_hz=14e6):
        """wrdata of frequency and magnitude in dB."""
        try:
            table = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise ValueError(f"{path}: cannot read the if response ({error})") from None
        if table.shape[1] < 2:
            raise ValueError(f"{path}: expected frequency and gain columns")
        return cls(table[:, 0], 10 ** (table[:, 1] / 20), reference_hz)
