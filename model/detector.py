import numpy as np

from .detection import Response

ROW_MARK_S = 28e-6
SWEEP_STARTS_S = [31e-6, 34e-6, 37e-6, ROW_MARK_S, 40e-6, 43e-6, 46e-6]
BURST_STARTS_S = [49e-6 + 2e-6 * k for k in range(10)]
RAMP_S = (1.1e-6, 25e-6)
RAMP_CLOCK_S = 0.25e-6
RAMP_CLOCK_START_S = 1.05e-6
RAMP_CLOCKS = 96
MARK_SPAN_S = (-0.2e-6, 1.8e-6)
SHORT_STOP_S = 31e-6


class DetectorRun:
    """The model's own detector run: transfer from the slow ramp, marks mapped through it."""

    def __init__(self, time, envelope, difference, decision, clock):
        self.time = np.asarray(time, float)
        self.envelope = np.asarray(envelope, float)
        self.difference = np.asarray(difference, float)
        self.decision = np.asarray(decision, float)
        self.clock = np.asarray(clock, float)
        if self.time.size < 1000 or self.time[-1] < RAMP_S[1] - 1e-7:
            raise ValueError("detector run is shorter than its ramp")
        self.rail = float(np.max(self.clock))
        self._transfer()

    @classmethod
    def read(cls, path):
        try:
            table = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise ValueError(f"{path}: cannot read the detector run ({error})") from None
        if table.shape[1] != 8:
            raise ValueError(f"{path}: expected four vectors with their time")
        return cls(table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7])

    def _transfer(self):
        """Comparator input against envelope, made monotonic, over 2 mV bins of the ramp."""
        ramp = (self.time >= RAMP_S[0]) & (self.time <= RAMP_S[1])
        envelope = self.envelope[ramp]
        difference = self.difference[ramp]
        edges = np.arange(0.0, envelope.max() + 0.002, 0.002)
        index = np.digitize(envelope, edges)
        levels, means = [], []
        for bin_index in np.unique(index):
            members = index == bin_index
            levels.append(envelope[members].mean())
            means.append(difference[members].mean())
        self.transfer_envelope = np.array(levels)
        self.transfer_difference = np.maximum.accumulate(np.array(means))
        if self.transfer_difference[-1] <= self.transfer_difference[0]:
            raise ValueError("detector transfer does not rise over the ramp")

    def equivalent(self, difference):
        """The steady envelope that gives this comparator input."""
        unique, first = np.unique(self.transfer_difference, return_index=True)
        envelope = self.transfer_envelope[first]
        slope = (envelope[-1] - envelope[-2]) / (unique[-1] - unique[-2])
        amplitude = np.interp(difference, unique, envelope)
        above = difference > unique[-1]
        amplitude[above] = envelope[-1] + slope * (difference[above] - unique[-1])
        return np.clip(amplitude, 0.0, None)

    def replica_trip(self):
        """Envelope at which the detected node first crosses the replica on the ramp."""
        ramp = (self.time >= RAMP_S[0]) & (self.time <= RAMP_S[1])
        crossed = np.flatnonzero(ramp & (self.difference > 0))
        if crossed.size == 0:
            raise ValueError("detected node never crosses the replica on the ramp")
        return float(self.envelope[crossed[0]])

    def decision_trip(self):
        """Envelope midway between the last clock that decided low and the first that decided high."""
        edges = RAMP_CLOCK_START_S + RAMP_CLOCK_S * np.arange(RAMP_CLOCKS)
        read = np.interp(edges + 0.2e-6, self.time, self.decision) > self.rail / 2
        level = np.interp(edges, self.time, self.envelope)
        fired = np.flatnonzero(read & (edges >= RAMP_S[0]))
        if fired.size == 0:
            raise ValueError("the comparator never decided high on the ramp")
        first = fired[0]
        if first == 0 or read[first - 1]:
            raise ValueError("the comparator decided high from the start of the ramp")
        return float(0.5 * (level[first - 1] + level[first]))

    def response(self, start):
        if self.time[-1] < start + MARK_SPAN_S[1]:
            raise ValueError("the detector run stops before this mark's response")
        span = (self.time >= start + MARK_SPAN_S[0]) & (self.time <= start + MARK_SPAN_S[1])
        return Response(self.time[span] - start, self.equivalent(self.difference[span]))

    def rise_time_constant(self, response):
        """First-order time constant of a mark's rise, from its 20% and 80% points."""
        steady = float(np.median(response.amplitude[(response.time > 0.5e-6) & (response.time < 0.95e-6)]))
        rising = response.time > 0
        crossings = []
        for share in (0.2, 0.8):
            above = np.flatnonzero(rising & (response.amplitude > share * steady))
            if above.size == 0:
                raise ValueError("a mark does not rise to 80% of its steady level")
            crossings.append(response.time[above[0]])
        return (crossings[1] - crossings[0]) / np.log(4.0), steady

    def row_mark(self):
        return self.response(ROW_MARK_S)

    def sweep(self):
        return [self.response(start) for start in SWEEP_STARTS_S]

    def burst(self):
        return [self.response(start) for start in BURST_STARTS_S]
