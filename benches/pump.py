#!/usr/bin/env python3
"""Pump null, gm and sign comparator offset with threshold mismatch"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from wachi import offsets
from wachi.measure import edge_times

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN_DIR = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
CORNER = os.environ.get("SIGNOFF_CORNER", "")
TEMP = os.environ.get("SIGNOFF_TEMP", "")
VT_SIGMA = float(os.environ["SIGNOFF_VT_SIGMA"])
SEED_TEXT = os.environ.get("SIGNOFF_MC_SEED", "").strip()

# The null runs from the 250 MHz reference, because the timing chain needs the
# whole cycle to recover.
T_NULL = 4e-9
EDGE = 30e-12
STEP = 2e-12
# The kit's devices sometimes fail to converge at a reference edge (timestep too
# small), more often with a longer largest step, so a stalled run is repeated with
# the next integration method and largest step. At ff a 3 ps step costs about 1.6
# times the 5 ps one in the null deck, and 2 ps about 2.3 times.
TMAX = [("trap", 5e-12), ("trap", 3e-12), ("trap", 2e-12), ("gear", 2e-12)]
# Hold voltages for the null, relative to vmid. The first cycle only settles the hold.
# The pump changes its chop state at every pulse, so each level is held for three
# cycles and its last two, one in each state, are measured.
NULL_LEVELS = [-0.04, 0.0, 0.04]
NULL_REPEAT = 3
# The comparator runs from a 1 GHz reference, because it takes one decision a cycle.
# Its sampling and decision phases are those of the loop. Its hold gate stays open
# and vhold is set through 20 kOhm, so the input of every decision is known. The
# comparator's kick on vhold, which the resistor takes away, is measured in the null
# run instead.
T_COMPARE = 1e-9
R_HOLD = "20k"
SEARCH = [(0.04, 6), (0.008, 7), (0.0012, 11)]
# Decisions within about 0.3 mV of the threshold scatter, so one may disagree.
SLIPS = 1
# The sampled slope comes from a 5.0 GHz edge through a copy of the interpolator's
# output stage, whose phase walks by WALK a reference cycle. The last walk is 1 ps,
# because at ff a 1.2 ps step moved the sample by up to 41 mV and left only two
# samples within the 60 mV of the fit.
PERIOD_5G = 200e-12
WALK = [40e-12, 8e-12, 1.0e-12]
GAIN_ERROR = 0.1


def progress(text):
    print("pump:", text, flush=True)


def fail(text):
    print("pump: FAILED,", text, flush=True)
    sys.exit(1)


def seed_value():
    """The mismatch seed, or None for a mismatch-free run."""
    if not SEED_TEXT:
        return None
    value = float(SEED_TEXT)
    if value != int(value) or value < 1:
        fail(f"mc_seed {SEED_TEXT} is not a positive whole number")
    return int(value)


CELLS = offsets.read_subcircuits(Path(NETLIST).read_text())


def chain(tag, seed, supplies, pump=True):
    """Reference buffer, DTC stand-in, timing, sampler, pump, bias and filter of one copy.

    Every net is prefixed with tag, so copies with different mismatch share one deck.
    supplies gives the supply net of the pump, sspd and bias.
    """
    def n(name):
        return f"{tag}_{name}"

    # The reference pin is driven straight from the 30 ps source. Any driver or
    # resistor on it stalled ngspice at the reference edges (timestep too small).
    lines = offsets.flatten(CELLS, "refbuf", f"{tag}.refbuf", ["vdd", "0", "refsrc", n("ref")])
    lines += [
        f"Ndtc1n{tag} {n('dtcmid')} {n('ref')} 0 0 nmos_lvt nfin=4",
        f"Ndtc1p{tag} {n('dtcmid')} {n('ref')} vdd vdd pmos_lvt nfin=2",
        f"Ndtc2n{tag} {n('clk')} {n('dtcmid')} 0 0 nmos_lvt nfin=4",
        f"Ndtc2p{tag} {n('clk')} {n('dtcmid')} vdd vdd pmos_lvt nfin=4",
        f"Cdtc{tag} {n('dtcmid')} 0 {{wire}}",
    ]
    lines += offsets.flatten(CELLS, "sample_timing", f"{tag}.timing",
                             ["vdd", "0", n("clk"), n("clk_s"), n("clk_h"), n("clk_c"), n("pulse")])
    lines += offsets.flatten(CELLS, "sspd", f"{tag}.sspd",
                             [supplies["sspd"], "0", n("vin"), n("clk_s"), n("clk_h") if pump else "0", n("clk_c"),
                              n("vhold"), n("vmid"), n("chop"), n("sign")])
    if pump:
        lines += offsets.flatten(CELLS, "gm_pump", f"{tag}.pump",
                                 [supplies["pump"], "0", n("vhold"), n("vmid"), n("pulse"), n("ibias"), n("vpump")])
        lines += offsets.flatten(CELLS, "bias", f"{tag}.bias", [supplies["bias"], "0", "vdd", n("ibias"),
                                                                n("ibias_fll"), n("vmid"), n("vlo"), n("vhi")])
        lines += offsets.flatten(CELLS, "loop_filter", f"{tag}.filter", ["vdd", "0", n("vctrl"), "preset", "vpreset"])
        lines += [f"Vq{tag} {n('vpump')} {n('vctrl')} 0",
                  f"Nfll{tag} {n('ibias_fll')} {n('ibias_fll')} vdd vdd pmos_lvt nfin=14"]
    lines += [
        f"Nsgn{tag} {n('signload')} {n('sign')} 0 0 nmos_lvt nfin=1",
        f"Nsgp{tag} {n('signload')} {n('sign')} vdd vdd pmos_lvt nfin=1",
        f"Csg{tag} {n('signload')} 0 {{wire}}",
    ]
    if seed is not None:
        lines, _ = offsets.apply_mismatch(lines, seed, VT_SIGMA)
    return lines


def deck(name, body, stop, step, probes):
    """A transient deck that writes the probed vectors.

    rshunt (3.5 pA at mid-supply on every node) lets the operating point converge at
    ff with vhold floating. It moves a held value by under 1 mV within a pulse.
    chgtol is a hundredth of its default, which keeps the step short enough after a
    reference edge that trap at 5 ps stalls less often at ff.
    """
    text = [f"* Pump bench, {name}", f'.include "{HEADER}"', "",
            "Vdd vdd 0 {vdd}", *body, ".options method=trap rshunt=1e11 chgtol=1e-16", ".control",
            f"tran {step:.3g} {stop:.6g} 0 {TMAX[0][1]:.3g}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt " + " ".join(probes), "quit", ".endc", ".end"]
    return "\n".join(text) + "\n"


# Decks of one kind start from the setting that the last of them needed
SETTING = {}


def simulate(name, text, stop, probes):
    """Run one deck and return its vectors by name, checking that it reached stop."""
    kind = re.match(r"[a-z]+_[a-z]+", name).group(0)
    for method, largest in TMAX[SETTING.get(kind, 0):]:
        text = re.sub(r"^tran (\S+) (\S+) 0 \S+$", rf"tran \1 \2 0 {largest:.3g}", text, flags=re.M)
        text = re.sub(r"^\.options method=\w+", f".options method={method}", text, flags=re.M)
        path = RUN_DIR / f"{name}.sp"
        path.write_text(text)
        output = RUN_DIR / f"{name}.txt"
        if output.exists():
            output.unlink()
        with open(RUN_DIR / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=RUN_DIR, stdout=log, stderr=subprocess.STDOUT)
        log_text = (RUN_DIR / f"{name}.log").read_text().lower()

        # Treat a run that stopped short without a message as a stall too, because
        # at ff trap can also end a deck silently at a reference edge
        end = None
        if output.exists():
            data = np.loadtxt(output, skiprows=1, ndmin=2)
            end = data[-1, 0] if data.size else None
        short = done.returncode == 0 and end is not None and end < stop * (1 - 1e-6)
        if ("timestep too small" in log_text or short) and (method, largest) != TMAX[-1]:
            where = f" at {end * 1e9:.3f} ns" if end is not None else ""
            progress(f"{name} stalled{where} with {method} at a largest step of {largest * 1e12:.0f} ps, repeating")
            continue
        SETTING[kind] = TMAX.index((method, largest))
        break
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}, see {name}.log")
    # A singular matrix or a failed gmin stepping is not a failure when a later step
    # finds the operating point. A failed operating point or run logs an error.
    for marker in ("aborted", "timestep too small", "error", "no such vector"):
        if marker in log_text:
            fail(f"'{marker}' in {name}.log")
    if not output.exists():
        fail(f"{name} wrote no waveforms")
    if data.shape[1] != 1 + len(probes):
        fail(f"{name}.txt has {data.shape[1]} columns, expected {1 + len(probes)}")
    if data[-1, 0] < stop * (1 - 1e-6):
        fail(f"{name} stopped at {data[-1, 0]:.4g} s of {stop:.4g} s")
    return {"time": data[:, 0]} | {probe: data[:, k + 1] for k, probe in enumerate(probes)}


def sources(vin_levels, period, cycles, chop_levels=None):
    """The reference, and the preset, chop and sampler inputs through 1 kOhm.

    vin_levels maps a copy's tag to its level in each cycle. A level is applied just
    after the falling reference edge before its cycle's sampling edge, while the
    sampler tracks. The charge that the pump draws from vctrl is measured in Vq.
    """
    lines = [f"Vref refsrc 0 pulse(0 {{vdd}} {1e-9:.4g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.4g} {period:.4g})",
             "Vpreset presetsrc 0 pwl(0 {vdd} 0.6n {vdd} 0.65n 0)", "Rpreset presetsrc preset 1k", "Cpreset preset 0 1f",
             "Vvpreset vpreset 0 {vdd/2}"]
    chop_levels = chop_levels or [0] * cycles
    for tag, levels in vin_levels.items():
        points = [f"0 {levels[0]:.6f}"]
        for k in range(1, cycles):
            t = 1.1e-9 + (k - 0.5) * period
            points += [f"{t:.6g} {levels[k - 1]:.6f}", f"{t + EDGE:.6g} {levels[k]:.6f}"]
        lines += [f"Vin{tag} {tag}_vinsrc 0 pwl({' '.join(points)})", f"Rin{tag} {tag}_vinsrc {tag}_vin 1k",
                  f"Cin{tag} {tag}_vin 0 1f"]
        points = [f"0 {chop_levels[0] * VDD:.4f}"]
        for k in range(1, cycles):
            t = 1.1e-9 + (k - 0.5) * period
            points += [f"{t:.6g} {chop_levels[k - 1] * VDD:.4f}", f"{t + EDGE:.6g} {chop_levels[k] * VDD:.4f}"]
        lines += [f"Vchop{tag} {tag}_chopsrc 0 pwl({' '.join(points)})", f"Rchop{tag} {tag}_chopsrc {tag}_chop 1k",
                  f"Cchop{tag} {tag}_chop 0 1f"]

        # Start the hold at the first level and hint the bias, because vhold floats
        # at the operating point and the bias has a second, dead state
        lines += [f".ic v({tag}_vhold)={levels[0]:.6f}",
                  f".nodeset v({tag}.bias.vn)={0.33 * VDD:.3f} v({tag}.bias.vp)={0.56 * VDD:.3f}"]
    return lines


def operating_point(body, tags):
    """vmid of each copy and every node voltage, from an operating point."""
    # Drop the held start, and bleed 35 pA from every node, because this operating
    # point only serves as a start and converges at ff only so
    body = [line for line in body if not line.startswith(".ic")]
    text = "\n".join([f"* Pump bench, operating point", f'.include "{HEADER}"', "", "Vdd vdd 0 {vdd}", *body,
                      ".options rshunt=1e10", ".control", "op", "print all", "quit", ".endc", ".end"]) + "\n"
    (RUN_DIR / "pump_op.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "pump_op.sp"], cwd=RUN_DIR, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (RUN_DIR / "pump_op.log").write_text(log)
    if done.returncode != 0:
        fail("operating point failed, see pump_op.log")
    nodes = {}
    for line in log.splitlines():
        found = re.match(r"^\s*([a-z0-9_.]+) = ([-+0-9.e]+)\s*$", line, re.I)
        if found:
            nodes[found.group(1).lower()] = float(found.group(2))
    values = {}
    for tag in tags:
        if f"{tag}_vmid" not in nodes:
            fail(f"no vmid for copy {tag} in pump_op.log")
        values[tag] = nodes[f"{tag}_vmid"]
    return values, nodes


def supplies(tag):
    return {"pump": f"{tag}_vdd_pump", "sspd": f"{tag}_vdd_sspd", "bias": f"{tag}_vdd_bias"}


def meters(tag):
    return [f"Vpump{tag} vdd {tag}_vdd_pump 0", f"Vsspd{tag} vdd {tag}_vdd_sspd 0", f"Vbias{tag} vdd {tag}_vdd_bias 0"]


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        fail(f"too few points between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def window_integral(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        fail(f"too few points between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(values[inside], time[inside]))


def null_run(copies, shift=None):
    """Charge per pulse against the hold voltage for each copy; return null, gm, timing and currents.

    The charge is the one drawn out of vctrl, so gm is positive when a hold voltage
    above vmid pulls vctrl down. The pump chops itself, so even and odd cycles are
    fitted apart and the null is the one of their sum, as the loop sees it. A copy
    whose null lies outside the levels is run once more with its levels moved 60 mV
    towards it.
    """
    body = []
    for tag, seed in copies.items():
        body += meters(tag) + chain(tag, seed, supplies(tag))
    schedule = [NULL_LEVELS[0]] + [level for level in NULL_LEVELS for _ in range(NULL_REPEAT)]
    measured = [1 + NULL_REPEAT * (k + 1) - last for k in range(len(NULL_LEVELS)) for last in (2, 1)]
    cycles = len(schedule)
    vmid, nodes = operating_point(body + sources({tag: [0.35] * cycles for tag in copies}, T_NULL, cycles),
                                  list(copies))
    shift = shift or {tag: 0.0 for tag in copies}
    levels = {tag: [vmid[tag] + shift[tag] + level for level in schedule] for tag in copies}
    stop = 1e-9 + cycles * T_NULL
    probes = []
    for tag in copies:
        probes += [f"v({tag}_vhold)", f"v({tag}_vmid)", f"i(vq{tag})", f"v({tag}_pulse)",
                   f"i(vpump{tag})", f"i(vsspd{tag})", f"i(vbias{tag})", f"v({tag}.sspd.vs)", f"v({tag}_clk_c)"]
    progress(f"null: {cycles} reference cycles, {len(copies)} copies")
    # Start the transient's own operating point from the one above
    start = [f".nodeset v({node})={value:.6f}" for node, value in nodes.items() if "_vhold" not in node]
    waves = simulate("pump_null", deck("pump_null", body + sources(levels, T_NULL, cycles) + start, stop, STEP,
                                       probes), stop, probes)
    time = waves["time"]
    results = {}
    for tag in copies:
        pulse = waves[f"v({tag}_pulse)"]
        rises = edge_times(time, pulse, VDD / 2)
        falls = edge_times(time, pulse, VDD / 2, rising=False)
        if rises.size != cycles or falls.size != cycles:
            fail(f"copy {tag}: {rises.size} pump pulses, expected {cycles}")
        # Integrate to 3 ns after the edge, because the pulse ends near 1.7 ns at ss
        points = {0: [], 1: []}
        for k in measured:
            start = 1e-9 + k * T_NULL
            held = window_mean(time, waves[f"v({tag}_vhold)"] - waves[f"v({tag}_vmid)"], rises[k], falls[k])
            charge = -window_integral(time, waves[f"i(vq{tag})"], start + 0.15e-9, start + 0.75 * T_NULL)
            points[k % 2].append((held, charge))
        states = [np.array(sorted(points[state])) for state in (0, 1)]
        width = float(np.mean((falls - rises)[1:]))
        try:
            null, gm, null_even, null_odd = offsets.chopped_null(states[0][:, 0], states[0][:, 1],
                                                                states[1][:, 0], states[1][:, 1], width)
        except ValueError as error:
            total = states[0][:, 1] + states[1][:, 1]
            if np.all(np.sign(total) == np.sign(total[0])) and shift[tag] == 0.0:
                progress(f"copy {tag}: no null within the hold levels, repeating 60 mV towards it")
                step = -0.06 if total[0] > 0 else 0.06
                return null_run(copies, {name: (step if name == tag else 0.0) for name in copies})
            fail(f"copy {tag}: {error}; even cycles {states[0].tolist()}, odd cycles {states[1].tolist()}")

        # Take the charge that alternates between the chop states at the loop's null
        ripple = abs(np.polyval(np.polyfit(states[0][:, 0], states[0][:, 1], 1), null))
        current = {block: window_mean(time, waves[f"i(v{block}{tag})"], 1e-9 + T_NULL, stop)
                   for block in ("pump", "sspd", "bias")}

        # Measure how far the comparator's start moves vhold against the sample
        starts = edge_times(time, waves[f"v({tag}_clk_c)"], VDD / 2)[1:]
        if starts.size != cycles - 1:
            fail(f"copy {tag}: {starts.size + 1} comparator clocks, expected {cycles}")
        apart = waves[f"v({tag}_vhold)"] - waves[f"v({tag}.sspd.vs)"]
        kick = float(np.mean(np.interp(starts + 40e-12, time, apart) - np.interp(starts - 20e-12, time, apart)))
        results[tag] = {"kick": kick, "vmid": vmid[tag], "null": null, "gm": gm, "width": width, "current": current,
                        "states": states, "state_nulls": (null_even, null_odd), "ripple": ripple,
                        "start": float(rises[1] - 1e-9 - T_NULL)}
    return results


def oscillator(walk, cycles, delay):
    """A 5.0 GHz edge through a copy of the interpolator's output stage into the slope sampler."""
    period = (T_COMPARE + walk) / round(T_COMPARE / PERIOD_5G)
    return [f"Vosc oscsrc 0 pulse(0 {{vdd}} {1e-9 + delay:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
            "Rosc oscsrc oscin 1", "Cosc oscin 0 {wire}",
            "Nbuf2n oscmid oscin 0 0 nmos_lvt nfin=3", "Nbuf2p oscmid oscin vdd vdd pmos_lvt nfin=3",
            "Nbuf3n s_vin oscmid 0 0 nmos_lvt nfin=6", "Nbuf3p s_vin oscmid vdd vdd pmos_lvt nfin=6",
            "Cbuf oscmid 0 {wire}", "Cvin s_vin 0 {wire}"]


def compare_run(name, seed, vmid, plan, walk, delay):
    """One transient of comparator decisions, both chop states side by side, plus the slope sampler.

    plan holds the input levels of each chop state, one a cycle after a settling cycle.
    The copy with chop high carries the same threshold offsets as the one with chop low.
    Returns the input difference and decision of each copy, and the slope copy's samples.
    """
    body = meters("b") + chain("b", seed, supplies("b"), pump=False)
    drawn = {}
    if seed is not None:
        for line in body:
            found = re.search(r"^(N\S+) .*delvtrand=(\S+)", line)
            if found:
                drawn[found.group(1).lower()] = found.group(2)
    # Give the twin its own copy of the comparator clock gate, so each comparator
    # loads its clock as in the loop
    twin = offsets.flatten(CELLS, "sample_timing_nor", "c.comp", ["vdd", "0", "b.timing.d0b", "b_clk_s", "c_clk_c"])
    twin += offsets.flatten(CELLS, "sspd", "c.sspd", ["vdd", "0", "c_vin", "b_clk_s", "0", "c_clk_c", "c_vhold",
                                                      "c_vmid", "c_chop", "c_sign"])
    for index, line in enumerate(twin):
        device = line.split()[0].lower().replace("c.sspd.", "b.sspd.").replace("c.comp.", "b.timing.comp.")
        if device in drawn:
            twin[index] = f"{line} delvtrand={drawn[device]}"
    body += twin + ["Nsgnc c_signload c_sign 0 0 nmos_lvt nfin=1", "Nsgpc c_signload c_sign vdd vdd pmos_lvt nfin=1",
                    "Csgc c_signload 0 {wire}"]
    for tag in ("b", "c"):
        body += [f"Vhold{tag} {tag}_holdsrc 0 {vmid:.6f}", f"Rhold{tag} {tag}_holdsrc {tag}_vhold {R_HOLD}",
                 f"Rmid{tag} {tag}_holdsrc {tag}_vmid 20k"]
    # The slope copy only samples, so its hold and comparator stay off
    body += offsets.flatten(CELLS, "sspd", "s.sspd", ["vdd", "0", "s_vin", "b_clk_s", "0", "0", "s_vhold", "b_vmid",
                                                      "0", "s_sign"])
    cycles = len(plan[0]) + 1
    levels = {tag: [vmid + plan[chop][0]] + [vmid + level for level in plan[chop]]
              for tag, chop in (("b", 0), ("c", 1))}
    body += sources(levels, T_COMPARE, cycles)
    body = [line for line in body if not line.startswith((".ic", ".nodeset", "Vchopc"))]
    body += [f"Vchopc c_chopsrc 0 {VDD}"]
    body += oscillator(walk, cycles, delay) + [f".ic v({node})={vmid:.6f}" for node in ("b_vhold", "c_vhold", "s_vhold")]
    stop = 1e-9 + cycles * T_COMPARE
    probes = ["v(b_clk_c)", "v(c_clk_c)", "v(b.sspd.vs)", "v(b_vhold)", "v(b_sign)", "v(c.sspd.vs)", "v(c_vhold)", "v(c_sign)",
              "v(s.sspd.vs)"]
    waves = simulate(name, deck(name, body, stop, STEP, probes), stop, probes)
    time = waves["time"]
    starts = edge_times(time, waves["v(b_clk_c)"], VDD / 2)
    if np.any(np.abs(edge_times(time, waves["v(c_clk_c)"], VDD / 2) - starts) > 2e-12):
        fail(f"{name}: the two comparator clocks differ")
    if starts.size != cycles:
        fail(f"{name}: {starts.size} comparator clocks, expected {cycles}")
    starts = starts[1:]
    result = []
    for tag in ("b", "c"):
        difference = np.interp(starts, time, waves[f"v({tag}.sspd.vs)"] - waves[f"v({tag}_vhold)"])
        decisions = (np.interp(starts + 0.4 * T_COMPARE, time, waves[f"v({tag}_sign)"]) > VDD / 2).astype(int)
        result.append((difference, decisions))
    samples = np.interp(starts, time, waves["v(s.sspd.vs)"]) - vmid
    return result, samples


def threshold(difference, decisions, label):
    order = np.argsort(difference)
    try:
        return offsets.comparator_threshold(difference[order], decisions[order], SLIPS)
    except ValueError as error:
        fail(f"{label}: {error}; inputs {np.round(difference[order] * 1e3, 2)} mV, decisions {decisions[order]}")


def crossing(samples, label):
    """Fractional index where the phase walk crosses the rising edge (the samples fall through zero)."""
    rising = np.flatnonzero((samples[:-1] > 0) & (samples[1:] <= 0))
    if rising.size == 0:
        fail(f"{label}: no rising crossing in the phase walk; samples {np.round(samples * 1e3, 1)} mV")
    k = int(rising[0])
    return k + samples[k] / (samples[k] - samples[k + 1])


def comparator(seed, vmid):
    """Comparator threshold in each chop state, and the sampled slope at the last walk."""
    centre = [0.0, 0.0]
    delay = 0.0
    for stage, ((step, count), walk) in enumerate(zip(SEARCH, WALK)):
        offsets_in_stage = (np.arange(count) - (count - 1) / 2) * step
        plan = [centre[0] + offsets_in_stage, centre[1] + offsets_in_stage]
        progress(f"comparator: stage {stage + 1}, steps of {step * 1e3:.1f} mV, {count} decisions a chop state")
        result, samples = compare_run(f"pump_compare_{stage + 1}", seed, vmid, plan, walk, delay)

        # Repeat a stage once, one span over, in a chop state whose decisions all went one
        # way, and judge that state on the decisions of both runs
        missed = [0 if 0 < result[chop][1].sum() < count else (1 if result[chop][1].sum() == 0 else -1) for chop in (0, 1)]
        if any(missed):
            progress(f"comparator: stage {stage + 1} missed the threshold, repeating one span over")
            shifted = [plan[chop] + missed[chop] * count * step for chop in (0, 1)]
            repeat, samples = compare_run(f"pump_compare_{stage + 1}_repeat", seed, vmid, shifted, walk, delay)
            for chop in (0, 1):
                if missed[chop]:
                    plan[chop] = np.concatenate((plan[chop], shifted[chop]))
                    result[chop] = tuple(np.concatenate(pair) for pair in zip(result[chop], repeat[chop]))
        found = [threshold(*result[chop], f"stage {stage + 1} chop {'high' if chop else 'low'}") for chop in (0, 1)]

        # Centre the next stage on the source level that puts the threshold at the
        # comparator. The sampler's injection and the comparator's start move the input
        # it sees by up to 4 mV from the source level at ff, which on top of a stage's
        # own step can put the threshold outside the next span.
        try:
            centre = [offsets.applied_level(plan[chop], result[chop][0], found[chop]) for chop in (0, 1)]
        except ValueError as error:
            fail(f"stage {stage + 1}: {error}")
        if stage + 1 < len(SEARCH):
            index = crossing(samples, f"stage {stage + 1}")
            following = WALK[stage + 1]
            period = (T_COMPARE + following) / round(T_COMPARE / PERIOD_5G)
            delay = (delay + (index + 1) * walk - (count + 1) / 2 * following) % period

    # Fit the last walk where it lies within 60 mV of vmid
    near = np.flatnonzero(np.abs(samples) < 0.06)
    if near.size < 3 or np.any(np.diff(near) != 1):
        fail(f"last walk has {near.size} samples near vmid, not three in a row; samples {np.round(samples * 1e3, 1)} mV")
    sampled = -np.polyfit(near * walk, samples[near], 1)[0]
    return found, sampled


def main():
    seed = seed_value()
    progress(f"corner {CORNER} at {TEMP} C, vdd {VDD:.3f} V, seed {seed if seed else 'none (mismatch-free)'}")
    RUN_DIR.mkdir(parents=True, exist_ok=True)

    # Pump null and gm, mismatch-free copy beside the seeded one
    copies = {"a": None} if seed is None else {"a": None, "b": seed}
    results = null_run(copies)
    for tag, result in results.items():
        label = "mismatch-free" if copies[tag] is None else f"seed {copies[tag]}"
        progress(f"{label}: null {result['null'] * 1e3:+.2f} mV from vmid, the mean of the two chop states as the "
                 f"loop sees it, gm {result['gm'] * 1e6:.3f} uS, pulse {result['width'] * 1e12:.0f} ps from "
                 f"{result['start'] * 1e12:.0f} ps")
        progress(f"{label}: null {result['state_nulls'][0] * 1e3:+.2f} mV in even cycles, "
                 f"{result['state_nulls'][1] * 1e3:+.2f} mV in odd cycles, "
                 f"{result['ripple'] * 1e15:.4f} fC alternating at the null")
        for parity, state in zip(("even", "odd"), result["states"]):
            progress(f"{label}: {parity} cycles held " + " ".join(f"{x * 1e3:+.1f}" for x in state[:, 0]) +
                     " mV, charge " + " ".join(f"{q * 1e15:+.4f}" for q in state[:, 1]) + " fC")
        progress(f"{label}: the comparator's start moves vhold by {result['kick'] * 1e3:+.2f} mV against the sample")
        progress(f"{label}: supply current " +
                 ", ".join(f"{block} {value * 1e6:.2f} uA" for block, value in result["current"].items()))
    run = results["b" if seed is not None else "a"]
    nominal = results["a"]

    # Comparator threshold in both chop states and the sampled slope
    found, sampled = comparator(seed, run["vmid"])
    progress(f"comparator threshold {found[0] * 1e3:+.2f} mV with chop low, {found[1] * 1e3:+.2f} mV with chop high")
    progress(f"sampled slope {sampled:.3e} V/s at 5.0 GHz")
    signature = offsets.gain_signature(PERIOD_5G, sampled, GAIN_ERROR)
    progress(f"ngspice used {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f} s of CPU")

    # Refer the alternating charge to the phase error that would draw it
    ripple = run["ripple"] / (abs(run["gm"]) * run["width"])
    print(f"null_offset_mv = {abs(run['null']) * 1e3:.3f}")
    print(f"chop_ripple_mv = {ripple * 1e3:.3f}")
    print(f"chop_ripple_ps = {ripple / sampled * 1e12:.3f}")
    print(f"gm_us = {run['gm'] * 1e6:.4f}")
    print(f"gm_ratio = {run['gm'] / nominal['gm']:.4f}")
    print(f"pulse_ps = {run['width'] * 1e12:.1f}")
    print(f"comparator_offset_mv = {abs(found[0]) * 1e3:.3f}")
    print(f"chopped_offset_mv = {abs(offsets.chopped_offset(*found)) * 1e3:.3f}")
    print(f"signature_mv = {signature * 1e3:.3f}")
    print(f"signature_margin_mv = {(signature - abs(offsets.chopped_offset(*found))) * 1e3:.3f}")
    print(f"current_ua = {sum(run['current'].values()) * 1e6:.3f}")


if __name__ == "__main__":
    main()
