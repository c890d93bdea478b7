"""Edge-by-edge loop model"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq

from wachi import characterise, loop_response

F_REF = 250e6
T_REF = 1 / F_REF
FRACTION_BITS = 16
FINE_BITS = 11
TAPS = 32
DTC_CODES = 64
GAIN_RESET = 14
TAP_OFFSET = 16
QUADRATURE = 8
# The jitter channel lies 0.9 % above the spur channel, in the same band at tt
TAP_REUSE = 0.015


# Accumulator

def accumulator_step(residue, fraction, n_int):
    """One falling edge of frac_acc: new residue and the ratio launched with it."""
    total = residue + fraction
    return total % (1 << FRACTION_BITS), n_int + (total >> FRACTION_BITS)


def dtc_code(fine, gain):
    """DTC code for the fine bits of a residue, G (2^11 - fine) / 2^11 rounded, and 0 where the fine bits are zero."""
    fine = np.asarray(fine, dtype=np.int64)
    rounded = (np.asarray(gain, dtype=np.int64) * ((1 << FINE_BITS) - fine) + (1 << (FINE_BITS - 1))) >> FINE_BITS
    codes = np.where(fine != 0, rounded, 0)
    return int(codes) if codes.ndim == 0 else codes


def phase_codes(residue, gain):
    """Tap (quadrant times 8 plus interpolator code) and DTC code from the residue, as frac_acc computes them.

    The tap is rounded up when the fine bits are not zero, and the DTC then adds
    the rest of the step, G (2^11 - fine) / 2^11, rounded to the nearest code.
    Every tap carries the offset of half a period (TAP_OFFSET).
    """
    fine = residue & ((1 << FINE_BITS) - 1)
    tap = ((residue >> FINE_BITS) + (1 if fine else 0) + TAP_OFFSET) % TAPS
    dtc = dtc_code(fine, gain)
    return tap, dtc


def fraction_word(channel_n):
    """Integer part and 16-bit fraction of a channel; the channel must be a whole number of 2^-16 steps."""
    n_int = int(np.floor(channel_n))
    fraction = (channel_n - n_int) * (1 << FRACTION_BITS)
    if abs(fraction - round(fraction)) > 1e-6:
        raise ValueError(f"N = {channel_n} is not a whole number of 2^-16 steps")
    if not 10 <= n_int <= 20:
        raise ValueError(f"N = {channel_n} lies outside 10 to 20")
    return n_int, int(round(fraction))


# Loop filter

@dataclass
class LoopFilter:
    """R1 in series with C1, C2 in parallel, both from vctrl to ground; state (vctrl, zero)."""
    r1: float
    c1: float
    c2: float

    @property
    def matrix(self):
        r, c1, c2 = self.r1, self.c1, self.c2
        return np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])

    @property
    def input(self):
        return np.array([1 / self.c2, 0.0])

    def propagate(self, duration):
        """(Phi, Gamma) such that x(t + duration) = Phi x(t) + Gamma I for a constant current I into vctrl."""
        augmented = np.zeros((3, 3))
        augmented[:2, :2] = self.matrix * duration
        augmented[:2, 2] = self.input * duration
        exponential = expm(augmented)
        return exponential[:2, :2], exponential[:2, 2]

    def impedance(self, frequency_hz):
        """Impedance from vctrl to ground (Ohm)."""
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        return 1 / (s * self.c2 + 1 / (self.r1 + 1 / (s * self.c1)))


def loop_filter_from(settings):
    """R1, C1 and C2 of the loop_filter cell, scaled to the corner."""
    netlist = settings.netlist
    return LoopFilter(characterise.element_value(netlist, "loop_filter", "R1") * settings.rscale,
                      characterise.element_value(netlist, "loop_filter", "C1") * settings.cscale,
                      characterise.element_value(netlist, "loop_filter", "C2") * settings.cscale)


# The model

@dataclass
class CycleRecord:
    error: float
    charge: float
    vctrl: float
    theta: float
    tap: int
    dtc: int
    divider_offset: float
    escape: bool


class LoopModel:
    """The loop advanced one reference cycle at a time.

    State: vctrl and the filter's zero node (V), vhold (V), and theta, the
    ring's phase at the reference edge less N times the cycle count (cycles).
    """

    def __init__(self, ring, detector, loop_filter, channel_n, taps=None, dtc=None, fll=None, gain=GAIN_RESET):
        self.ring = ring
        self.detector = detector
        self.filter = loop_filter
        self.channel_n = channel_n
        self.n_int, self.fraction = fraction_word(channel_n)
        self.taps = None if taps is None else np.asarray(taps, dtype=float)
        self.dtc = None if dtc is None else np.asarray(dtc, dtype=float)
        if self.taps is not None and self.taps.shape != (TAPS,):
            raise ValueError(f"need {TAPS} tap delays, have {self.taps.shape}")
        if self.dtc is not None and self.dtc.shape != (DTC_CODES,):
            raise ValueError(f"need {DTC_CODES} DTC delays, have {self.dtc.shape}")
        self.fll = fll
        self.table_source = None
        self.gain = gain
        self.fll_enabled = False
        self.tuning = ring.curve
        self.sample = PchipInterpolator(detector.error, detector.sampled)
        self.pump = PchipInterpolator(detector.vhold, detector.charge)
        self._segments()

    # Filter over one cycle: quiet, pulse, quiet

    def _segments(self):
        start = self.detector.pulse_start
        width = self.detector.pulse_width
        if not 0 < start < start + width < T_REF:
            raise ValueError("the pump pulse must lie inside the reference cycle")
        bounds = [(0.0, start, 0.0), (start, start + width, 1.0), (start + width, T_REF, 0.0)]
        nodes, weights = np.polynomial.legendre.leggauss(QUADRATURE)
        self.node_state, self.node_drive, self.node_weight = [], [], []
        phi_total, gamma_total = np.eye(2), np.zeros(2)
        for begin, end, on in bounds:
            for node, weight in zip(nodes, weights):
                offset = (node + 1) / 2 * (end - begin)
                phi, gamma = self.filter.propagate(offset)
                self.node_state.append(phi @ phi_total)
                self.node_drive.append(phi @ gamma_total + on * gamma)
                self.node_weight.append(weight * (end - begin) / 2)
            phi, gamma = self.filter.propagate(end - begin)
            phi_total, gamma_total = phi @ phi_total, phi @ gamma_total + on * gamma
        self.node_state = np.array(self.node_state)
        self.node_drive = np.array(self.node_drive)
        self.node_weight = np.array(self.node_weight)
        self.cycle_state, self.cycle_drive = phi_total, gamma_total

    def advance(self, filter_state, current):
        """Filter state at the next reference edge and the ring's phase gain over the cycle (cycles)."""
        vctrl_nodes = self.node_state[:, 0, :] @ filter_state + self.node_drive[:, 0] * current
        phase = float(np.sum(self.node_weight * self.tuning(vctrl_nodes)))
        return self.cycle_state @ filter_state + self.cycle_drive * current, phase

    # One cycle

    def sampled_error(self, theta, vctrl, reference_shift, offset_s):
        """Interpolator crossing minus sampling instant (s), the nearest crossing to the sample."""
        frequency = float(self.tuning(vctrl))
        x = theta + frequency * (reference_shift + offset_s)
        return (np.round(x) - x) / frequency

    def core_step(self, state, reference_shift=0.0, offset_s=0.0):
        """The cycle's map with the codes' delays given as one timing offset (s)."""
        vctrl, zero, vhold, theta = state
        error = self.sampled_error(theta, vctrl, reference_shift, offset_s)
        vhold = vhold + self.detector.hold * (float(self.sample(np.clip(error, self.detector.error[0], self.detector.error[-1]))) - vhold)
        charge = float(self.pump(np.clip(vhold, self.detector.vhold[0], self.detector.vhold[-1])))
        filter_state, phase = self.advance(np.array([vctrl, zero]), charge / self.detector.pulse_width)
        return np.array([filter_state[0], filter_state[1], vhold, theta + phase - self.channel_n]), error, charge

    def code_offset(self, residue, frequency):
        """Timing offset of the codes in force (s): DTC delay of the sample less the tap's delay past the offset tap and the residue."""
        if self.taps is None or self.dtc is None:
            if self.table_source is None:
                raise RuntimeError("the interpolator and DTC tables are not fitted, so the fractional pattern cannot be run")
            self.taps, self.dtc = self.table_source()
        tap, code = phase_codes(residue, self.gain)

        # Count a tap that has wrapped past 31 as one period later
        wraps = ((residue >> FINE_BITS) + (1 if residue & ((1 << FINE_BITS) - 1) else 0) + TAP_OFFSET) // TAPS
        past = self.taps[tap] - self.taps[TAP_OFFSET] + wraps / frequency
        return self.dtc[code] - past + residue / (1 << FRACTION_BITS) / frequency, tap, code

    # Lock

    def lock_vctrl(self):
        return self.vctrl_at(self.channel_n * F_REF)

    def vctrl_at(self, frequency_hz):
        """Control voltage that runs the fitted ring at a frequency."""
        low, high = self.ring.vctrl[0], self.ring.vctrl[-1]
        return float(brentq(lambda v: float(self.tuning(v)) - frequency_hz, low - 0.05, high + 0.05))

    def lock_state(self):
        """The fixed point of core_step with no code offset: no charge, vhold at the pump's null, the sample at lock."""
        vctrl = self.lock_vctrl()
        error = self.detector.lock_error
        vhold = float(self.sample(error))
        frequency = self.channel_n * F_REF
        theta = -error * frequency
        state = np.array([vctrl, vctrl, vhold, theta])
        # Settle the small remainders of the pump's null and the quadrature
        for _ in range(400):
            state, _, _ = self.core_step(state)
        return state

    def linearise(self):
        """A, B, C of the map about lock: input the reference edge's delay (s), output the ring's edge delay (s)."""
        state = self.lock_state()
        steps = np.array([1e-6, 1e-6, 1e-6, 1e-6])
        size = state.size
        a = np.zeros((size, size))
        for index in range(size):
            delta = np.zeros(size)
            delta[index] = steps[index]
            a[:, index] = (self.core_step(state + delta)[0] - self.core_step(state - delta)[0]) / (2 * steps[index])
        shift = 1e-15
        b = (self.core_step(state, shift)[0] - self.core_step(state, -shift)[0]) / (2 * shift)
        c = np.zeros(size)
        c[3] = -1 / (self.channel_n * F_REF)
        return a, b, c

    def closed_loop(self, frequency_hz):
        """Reference-to-output transfer H at the given frequencies, from the linearised map."""
        a, b, c = self.linearise()
        if loop_response.spectral_radius(a) >= 1:
            raise ValueError("the linearised loop is unstable")
        return loop_response.discrete_response(a, b, c, frequency_hz, T_REF)

    def bandwidth_and_peaking(self):
        """-3 dB bandwidth (Hz) and peaking (dB) of the reference-to-output transfer, linearised about lock."""
        a, b, c = self.linearise()
        if loop_response.spectral_radius(a) >= 1:
            raise ValueError("the linearised loop is unstable")
        grid = np.logspace(4, np.log10(0.49 * F_REF), 1200)
        response = loop_response.discrete_response(a, b, c, grid, T_REF)
        coarse = loop_response.bandwidth_hz(grid, response)
        index = np.searchsorted(grid, coarse)
        fine = loop_response.refine_bandwidth(lambda f: loop_response.discrete_response(a, b, c, f, T_REF),
                                              grid[max(index - 2, 0)], grid[min(index + 1, grid.size - 1)], abs(response[0]))
        return fine, loop_response.peaking_db(grid, response)

    # Time domain

    def run(self, cycles, state=None, steps=None, residue=0):
        """Advance the loop with the accumulator and the code tables; steps gives each cycle's reference delay (s)."""
        state = self.lock_state() if state is None else np.asarray(state, dtype=float)
        steps = np.zeros(cycles) if steps is None else np.asarray(steps, dtype=float)
        records = []
        ring_cycles, divider_cycles, centre = 0.0, 0, None
        for index in range(cycles):
            frequency = float(self.tuning(state[0]))
            offset, tap, code = self.code_offset(residue, frequency)
            theta = state[3]
            state, error, charge = self.core_step(state, steps[index], offset)

            # Divider edge against the reference, centred at the start by whole ring periods
            residue, ratio = accumulator_step(residue, self.fraction, self.n_int)
            ring_cycles += self.channel_n + state[3] - theta
            divider_cycles += ratio
            if centre is None:
                centre = -np.round(divider_cycles - ring_cycles)
            divider_offset = (divider_cycles - ring_cycles + centre) / frequency
            escape = self.fll is not None and self.fll.escape(divider_offset)
            if self.fll_enabled and self.fll is not None:
                state[0] += self.fll.pump(divider_offset) / self.filter.c2
            records.append(CycleRecord(error, charge, state[0], theta, tap, code, divider_offset, escape))
        return state, records

    def phase_step(self, band, vctrl, step_s, cycles, residue=0):
        """Sampled error (crossing minus sample, s) of each cycle, from the filter at vctrl and a first sampled error of step_s.

        The first cycle samples with the codes of residue in force, as the
        logic holds them at that sample. The hold starts settled at the
        sample of that error, as it is after the preset, and the zero node
        at vctrl, so a vctrl off the lock point adds a frequency step.
        """
        if band != self.ring.band:
            raise ValueError(f"the model's ring is fitted in band {self.ring.band}, not {band}")
        if not 0 <= residue < 1 << FRACTION_BITS:
            raise ValueError(f"residue {residue} lies outside 0 to 2^{FRACTION_BITS} - 1")
        frequency = float(self.tuning(vctrl))
        offset, _, _ = self.code_offset(residue, frequency)
        theta = -step_s * frequency - offset * frequency
        vhold = float(self.sample(np.clip(step_s, self.detector.error[0], self.detector.error[-1])))
        _, records = self.run(cycles, np.array([vctrl, vctrl, vhold, theta]), residue=residue)
        return np.array([record.error for record in records])


# Fitting

def ring_preset(settings, folder, frequency_hz, table=None):
    """(band, vctrl, K') for a frequency, from the fitted ring with its top-level loads at the corner."""
    settings = characterise.as_settings(settings, folder)
    table = table or characterise.RingTable(settings)
    fit = table.fit(frequency_hz, int(np.floor(frequency_hz / F_REF)))
    return fit.band, fit.lock_vctrl, fit.gain


def code_tables(settings, frequency_hz, shared, setting=None):
    """Tap delays at the channel and DTC delays from the interpolator and DTC runs; raises RuntimeError when those runs are not available.

    setting, the (band, vctrl) of the model's own ring fit, runs the taps
    there without the interpolator bench's band search. A channel in a band
    whose table was measured within TAP_REUSE of its frequency takes that
    table, its delays scaled by the ratio of the periods.
    """
    try:
        from wachi import pidtc
    except ImportError as error:
        raise RuntimeError(f"wachi.pidtc cannot be imported ({error})") from error
    missing = [name for name in ("tap_delays", "dtc_delays") if not hasattr(pidtc, name)]
    if missing:
        raise RuntimeError(f"wachi.pidtc has no {', '.join(missing)}")

    def log(text):
        characterise.progress(f"pidtc: {text}")

    # Reuse a table of the same band, scaled to the channel's period
    tables = shared.setdefault("taps", {})
    band = setting[0] if setting else None
    if band in tables and abs(tables[band][1] * frequency_hz - 1) < TAP_REUSE:
        measured, period = tables[band]
        characterise.progress(f"interpolator taps at {frequency_hz / 1e9:.5f} GHz: the table of band {band} "
                              f"at {1 / period / 1e9:.5f} GHz, scaled to the period")
        taps, period = measured / (period * frequency_hz), 1 / frequency_hz
    else:
        where = f", band {setting[0]} at {setting[1]:.4f} V from the ring fit" if setting else ""
        characterise.progress(f"interpolator taps at {frequency_hz / 1e9:.5f} GHz{where}")
        taps, period = pidtc.tap_delays(settings, settings.folder, frequency_hz, setting=setting, log=log)
        if band is not None:
            tables[band] = (np.asarray(taps, dtype=float), period)
    if abs(period * frequency_hz - 1) > 0.02:
        raise ValueError(f"the tap delays were measured at {1 / period / 1e9:.4f} GHz, not {frequency_hz / 1e9:.4f} GHz")
    if "dtc" not in shared:
        characterise.progress("DTC delays")
        shared["dtc"] = np.asarray(pidtc.dtc_delays(settings, settings.folder), dtype=float)
    return np.asarray(taps, dtype=float), shared["dtc"]


def fit(settings, folder, channel_n, shared=None):
    """A LoopModel fitted to block runs at the corner of the settings.

    shared may hold a ring table and a detector and helper fit from earlier
    channels of the same run, so that one bench run measures each once. A
    helper entry of None leaves the helper pump out, where no figure uses it.
    """
    settings = characterise.as_settings(settings, folder)
    shared = {} if shared is None else shared
    frequency = channel_n * F_REF
    n_int = int(np.floor(channel_n))
    table = shared.setdefault("ring", characterise.RingTable(settings))
    ring = table.fit(frequency, n_int)
    if "detector" not in shared:
        shared["detector"], _ = characterise.characterise_detector(settings, n_int, frequency, ring.lock_vctrl)
    if "fll" not in shared:
        shared["fll"], _ = characterise.characterise_fll(settings, ring.lock_vctrl, ring.band)
    fll = None if shared["fll"] is None else shared["fll"].for_band(ring.band)
    model = LoopModel(ring, shared["detector"], loop_filter_from(settings), channel_n, fll=fll)
    model.table_source = lambda: code_tables(settings, frequency, shared, (ring.band, round(model.lock_vctrl(), 4)))
    return model
