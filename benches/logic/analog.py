"""Analog side of the logic bench, one reference cycle at a time"""

import json
import os
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from scipy.interpolate import PchipInterpolator

from wachi import characterise, model

PARAMETERS = Path(__file__).with_name("parameters.json")
T_REF = model.T_REF
TAPS = model.TAPS

# Comparator offset, 20 mV for one fin over the 1-fin input pair of the sspd
COMPARATOR_SIGMA = 20e-3 * np.sqrt(2)

# Ring jitter over one reference cycle, sqrt(c T) with c = L(1 MHz) (1 MHz / f)^2
# L(1 MHz) is -90.8 dBc/Hz at 4.8 GHz, the ring's 1/f^2 noise that the model
# bench estimates at tt (figure of merit -163.6 dBc/Hz at 1.17 mW). Without it
# the helper loop holds the divider edge still against the reference, which no
# ring does.
RING_DIFFUSION_S = 10 ** (-9.08) * (1e6 / 4.8e9) ** 2
SEED = 1


def load(path=None):
    """Parameters written by fit_parameters.py, from LOGIC_PARAMETERS when it is set; raises ValueError when a field is missing."""
    path = path or os.environ.get("LOGIC_PARAMETERS") or PARAMETERS
    data = json.loads(Path(path).read_text())
    for key in ("vdd", "ring_points", "fitted_bands", "detector", "fll", "filter", "dtc_delays_s"):
        if key not in data:
            raise ValueError(f"{path} has no {key}")
    if len(data["dtc_delays_s"]) != model.DTC_CODES:
        raise ValueError(f"{path} holds {len(data['dtc_delays_s'])} DTC delays, not {model.DTC_CODES}")
    return data


def tap_phases(parameters):
    """Each tap's delay as a share of the ring period: measured where the parameters carry them, else an even T/32 grid."""
    if "tap_phases" not in parameters:
        return np.arange(TAPS) / TAPS
    phases = np.asarray(parameters["tap_phases"], dtype=float)
    if phases.shape != (TAPS,) or not np.all(np.isfinite(phases)):
        raise ValueError(f"tap_phases needs {TAPS} finite values")
    steps = np.diff(np.append(phases, phases[0] + 1))
    if np.any(steps <= 0):
        raise ValueError("tap_phases must rise by less than one period from tap 0 to tap 31")
    return phases - phases[0]


def straight_ends(curve, low, high):
    """The curve between low and high, continued along its end slopes beyond them.

    A band measured only near its lock point would otherwise be carried to
    the window's ends on the end cubic of the interpolation.
    """
    slope = curve.derivative()
    ends = (float(curve(low)), float(curve(high)))
    slopes = (float(slope(low)), float(slope(high)))

    def shape(vctrl):
        vctrl = np.asarray(vctrl, dtype=float)
        inside = curve(np.clip(vctrl, low, high))
        return np.where(vctrl < low, ends[0] + slopes[0] * (vctrl - low),
                        np.where(vctrl > high, ends[1] + slopes[1] * (vctrl - high), inside))
    return shape


class Tuning:
    """Ring frequency over band and vctrl.

    The period at the middle of the window is taken as linear in the band
    code between measured bands, as the binary bank makes it, and each band
    tunes over vctrl in the shape of the nearest fitted band. span scales
    that tuning about the middle of the window.
    """

    def __init__(self, parameters, span=1.0):
        self.middle = round(parameters["vdd"] / 2, 5)
        points = parameters["ring_points"]
        middle = sorted({p["band"]: p["frequency_hz"] for p in points if abs(p["vctrl"] - self.middle) < 1e-6}.items())
        if len(middle) < 2:
            raise ValueError("need two or more bands measured at the middle of the window")
        self.band_codes = np.array([band for band, _ in middle], dtype=float)
        self.band_periods = np.array([1 / frequency for _, frequency in middle])
        self.shapes = {}
        for band in parameters["fitted_bands"]:
            own = [(p["vctrl"], p["frequency_hz"]) for p in points if p["band"] == band]
            vctrl, frequency = characterise._curve([v for v, _ in own], [f for _, f in own], characterise.RING_MERGE)
            curve = PchipInterpolator(vctrl, frequency, extrapolate=True)
            self.shapes[band] = straight_ends(PchipInterpolator(vctrl, frequency / float(curve(self.middle))), vctrl[0], vctrl[-1])
        if not self.shapes:
            raise ValueError("no fitted band gives the tuning's shape")
        self.span = span

    def middle_frequency(self, band):
        period = np.interp(band, self.band_codes, self.band_periods)
        if band < self.band_codes[0] or band > self.band_codes[-1]:
            ends = (0, 1) if band < self.band_codes[0] else (-2, -1)
            codes, periods = self.band_codes[list(ends)], self.band_periods[list(ends)]
            period = periods[0] + (band - codes[0]) * (periods[1] - periods[0]) / (codes[1] - codes[0])
        return 1 / period

    def curve(self, band):
        shape = self.shapes[min(self.shapes, key=lambda fitted: abs(fitted - band))]
        centre = self.middle_frequency(band)
        span = self.span
        return lambda vctrl: centre * (1 + span * (shape(vctrl) - 1))

    def vctrl_at(self, band, frequency_hz, low=0.0, high=1.0):
        from scipy.optimize import brentq
        curve = self.curve(band)
        return float(brentq(lambda v: float(curve(v)) - frequency_hz, low, high))


@dataclass
class Outputs:
    """The logic's outputs that the analog side reads."""
    ratio: int = 10
    tap: int = 0
    dtc_code: int = 0
    div_rst: bool = True
    chop: bool = False
    band: int = 0
    bias_en: bool = False
    preset_en: bool = False
    fll_en: bool = False
    fll_bypass: bool = False
    loop_en: bool = False
    locked: bool = False
    cal_fail: bool = False


@dataclass
class Record:
    """One reference cycle as the analog side saw it."""
    time: float
    phase: float
    frequency: float
    vctrl: float
    zero: float
    error: float
    sign: bool
    escape: bool
    div_late: bool
    pulse: float
    outputs: Outputs


@dataclass
class Injection:
    """Disturbances that a case applies to the analog side."""
    comparator_offset: float = 0.0
    dtc_scale: float = 1.0
    fll_scale: float = 1.0
    escape_window_s: float | None = None
    forced_escapes: set = field(default_factory=set)
    escape_every: int = 0
    jitter: bool = True


class Analog:
    """Ring, divider, PFD and helper pump, sampler and pump, filter and vctrl monitor."""

    def __init__(self, parameters, span=1.0, injection=None):
        self.parameters = parameters
        self.vdd = parameters["vdd"]
        self.tuning = Tuning(parameters, span)
        detector = parameters["detector"]
        self.detector = characterise.DetectorFit(
            np.array(detector["error_s"]), np.array(detector["sampled_v"]), detector["hold"],
            np.array(detector["vhold_v"]), np.array(detector["charge_c"]), detector["vmid"],
            detector["pulse_start_s"], detector["pulse_width_s"], detector["vctrl"])
        fll = parameters["fll"]
        for key in ("band", "band_current_a"):
            if key not in fll:
                raise ValueError(f"the helper pump's parameters have no {key}")
        self.fll = characterise.FllFit(np.array(fll["offset_s"]), np.array(fll["charge_c"]),
                                       fll["escape_lead_s"], fll["escape_lag_s"], fll["band"], np.array(fll["band_current_a"]))
        self.fll_current = self.fll.current()
        self.filter = model.LoopFilter(**parameters["filter"])
        self.dtc = np.array(parameters["dtc_delays_s"])
        self.tap_phases = tap_phases(parameters)

        # Borrow the model's filter and phase integration over one cycle
        ring = SimpleNamespace(curve=self.tuning.curve(parameters["fitted_bands"][0]), band=None,
                               vctrl=np.array([0.2, self.vdd - 0.2]))
        self.loop = model.LoopModel(ring, self.detector, self.filter, 19.1875)
        self.injection = injection or Injection()
        self.reset()

    # State

    def reset(self):
        self.preset = self.tuning.middle
        self.state = np.array([0.0, 0.0])
        self.vhold = float(self.detector.sample(self.detector.lock_error))
        self.phase = 0.0
        self.time = 0.0
        self.cycle = 0
        self.divider_next = None
        self.pfd = 0
        self.pfd_start = 0.0
        self.pfd_delivered = 0.0
        self.late = False
        self.pulses = []
        self.records = []
        self.noise = np.random.default_rng(SEED)

    @property
    def vctrl(self):
        return float(self.state[0])

    def frequency(self, band, vctrl=None):
        return float(self.tuning.curve(band)(self.vctrl if vctrl is None else vctrl))

    # Helper pump

    def pump_charge(self, width, bypass, band):
        """Charge for an UP (positive width) or DN pulse in a band, the dead zone bypassed while acquiring."""
        scale = self.fll.scale(band)
        if bypass:
            return scale * self.fll_current * width
        ends = self.fll.offset[[0, -1]]
        if ends[0] <= width <= ends[1]:
            return scale * float(self.fll.pump(width))
        end = ends[1] if width > 0 else ends[0]
        return scale * (float(self.fll.pump(end)) + self.fll_current * (width - end))

    def escape_window(self):
        window = self.injection.escape_window_s
        return (self.fll.escape_lead, self.fll.escape_lag) if window is None else (window, window)

    def pfd_edge(self, time, reference, outputs):
        """One edge into the tri-state PFD; a pulse ends when the other input's edge arrives."""
        if self.pfd == 0:
            self.pfd, self.pfd_start, self.pfd_delivered = (1 if reference else -1), time, 0.0
            return 0.0
        if (self.pfd == 1) == reference:
            return 0.0
        width = self.pfd * (time - self.pfd_start)
        charge = self.pump_charge(width, outputs.fll_bypass, outputs.band) - self.pfd_delivered
        self.pulses.append(width)
        self.late = self.pfd == 1
        self.pfd = 0
        return charge

    def pfd_open(self, time, outputs):
        """Charge of a pulse still open at time, beyond what it already gave."""
        if self.pfd == 0:
            return 0.0
        width = self.pfd * (time - self.pfd_start)
        charge = self.pump_charge(width, outputs.fll_bypass, outputs.band) - self.pfd_delivered
        self.pfd_delivered += charge
        return charge

    # Divider

    def divider_edges(self, start, stop, phase_start, phase_stop, ratio, div_rst):
        """Divider edges between two times, the ring's phase taken as linear between them."""
        if div_rst:
            self.divider_next = None
            return []
        if self.divider_next is None:
            self.divider_next = np.floor(phase_start) + ratio
        edges = []
        while self.divider_next <= phase_stop:
            share = (self.divider_next - phase_start) / (phase_stop - phase_start)
            edges.append(start + share * (stop - start))
            self.divider_next += ratio
        return edges

    # One cycle

    def rising(self, outputs):
        """Advance from one rising reference edge to the next.

        Returns the levels that the logic samples at the falling edge of this
        cycle and the divider edges of both halves as (first, second), where
        the second half's edges use the ratio launched at the falling edge.
        """
        injection = self.injection
        band = outputs.band
        curve = self.tuning.curve(band)
        self.loop.tuning = curve
        frequency = float(curve(self.vctrl))

        # Sample and compare with vhold
        tap_delay = self.tap_phases[outputs.tap] / frequency
        dtc_delay = injection.dtc_scale * self.dtc[outputs.dtc_code]
        x = self.phase + frequency * (dtc_delay - tap_delay)
        error = (np.round(x) - x) / frequency
        limits = self.detector.error[[0, -1]]
        sample = float(self.detector.sample(np.clip(error, *limits)))
        offset = injection.comparator_offset * (-1 if outputs.chop else 1)
        sign = sample - self.vhold + offset > 0

        # Hold and pump
        active = outputs.bias_en
        self.vhold += self.detector.hold * (sample - self.vhold)
        charge = float(self.detector.pump(self.vhold)) if active and outputs.loop_en else 0.0
        if outputs.preset_en:
            self.state[:] = self.preset
        filter_state, phase_gain = self.loop.advance(self.state, charge / self.detector.pulse_width)
        if injection.jitter:
            phase_gain += frequency * np.sqrt(RING_DIFFUSION_S * T_REF) * self.noise.standard_normal()
        if outputs.preset_en:
            filter_state[:] = self.preset
        start, phase_start = self.time, self.phase
        stop, phase_stop = start + T_REF, phase_start + phase_gain
        middle, phase_middle = start + T_REF / 2, phase_start + phase_gain / 2
        self.cycle_start = (start, stop, phase_start, phase_middle, phase_stop)

        # Reference edge and first half of the divider's edges
        # The PFD is held idle with the divider, so no stale pulse is left open at its release.
        pulses_before = len(self.pulses)
        fll_charge = 0.0
        if outputs.div_rst:
            self.pfd = 0
        else:
            fll_charge = self.pfd_edge(start, True, outputs)
        first = self.divider_edges(start, middle, phase_start, phase_middle, outputs.ratio, outputs.div_rst)
        for edge in first:
            fll_charge += self.pfd_edge(edge, False, outputs)

        # Levels at the falling edge
        lead, lag = self.escape_window()
        widths = self.pulses[pulses_before:]
        open_width = self.pfd * (middle - self.pfd_start) if self.pfd else 0.0
        escape = any(w <= -lead or w >= lag for w in widths) or open_width >= lag or open_width <= -lead
        escape = escape or self.cycle in injection.forced_escapes
        escape = escape or bool(injection.escape_every and outputs.loop_en and self.cycle % injection.escape_every == 0)
        div_late = self.pfd == 1 or (self.pfd == 0 and self.late)
        self.pending = (filter_state, fll_charge, outputs)
        self.record = Record(start, phase_start, frequency, self.vctrl, float(self.state[1]), error, sign, escape, div_late,
                             widths[-1] if widths else open_width, outputs)
        levels = {"sign": sign, "escape": escape, "div_late": div_late,
                  "vctrl_low": active and self.vctrl < 0.2, "vctrl_high": active and self.vctrl > self.vdd - 0.2}
        return levels, first

    def falling(self, ratio, div_rst):
        """Second half of the cycle with the ratio launched at the falling edge; returns its divider edges."""
        start, stop, phase_start, phase_middle, phase_stop = self.cycle_start
        filter_state, fll_charge, outputs = self.pending
        second = self.divider_edges(start + T_REF / 2, stop, phase_middle, phase_stop, ratio, div_rst)
        for edge in second:
            fll_charge += self.pfd_edge(edge, False, outputs)
        fll_charge += self.pfd_open(stop, outputs)

        # Move vctrl by the helper pump while it is enabled
        if outputs.fll_en and outputs.bias_en and not outputs.preset_en:
            filter_state[0] += self.injection.fll_scale * fll_charge / self.filter.c2
        self.state = filter_state
        self.phase = phase_stop
        self.time = stop
        self.records.append(self.record)
        self.cycle += 1
        return second
