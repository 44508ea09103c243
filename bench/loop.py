#!/usr/bin/env python3
# ============================================================================
# loop.py  closed-loop run of the whole PLL at one corner
# ============================================================================
"""Fit and model at the corner, presets on transistors, then the closed loop.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR; on its
own it takes --corner and writes run/loop-CORNER.
"""

import argparse
import importlib.util
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit as block_fit  # noqa: E402
import dac_code  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import sim  # noqa: E402

ROOT = sim.ROOT

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
OFF_CYCLES     = 12       # pump on, injection off
TIMING_CYCLES  = 12       # injection-off cycles that the timing error is read from
PROJECTION_PS  = 1.0      # largest projected part of the injection timing error
# The DAC's output pole settles in about 25 cycles, so the step is compared
# over 40 and lock, spur and power come from the last of them.
ON_CYCLES      = 40       # injection on, pump parked
STEP_PS        = 30.0     # reference phase step at the first injected edge
LOCK_CYCLES    = 10       # lock_ps window at the end
SPUR_CYCLES    = 8        # spur and power window at the end
EDGE_PS        = 30.0     # reference source edges
DAC_BITS       = 10
BAND_BITS      = 5
# Largest time step and options of the free run and the deck, from the
# start. At tt the 4 ps free run stalled as samp rose, with a tightened
# truncation tolerance too, and at ff a 4 ps run found no solution within
# its first nanosecond whatever was tried (Design failures, section 3).
STEPS          = {"tt": ("2p", ""), "ss": ("4p", ""), "ff": ("2p", "")}
LEAD_IN        = 0.25     # reference periods from the snapshot to the first fb edge


class LoopError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner and folder
# ----------------------------------------------------------------------------

class Corner:
    def __init__(self, name, folder, behavioural=False):
        self.name = name
        self.folder = Path(folder)
        self.behavioural = behavioural
        entry = sim.corner(name)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", entry["vdd"]))
        params = entry["params"]
        self.fref = float(os.environ.get("SIGNOFF_FREF_HIGH", params["fref_high"]))
        self.ndiv = int(float(os.environ.get("SIGNOFF_NDIV", params["ndiv"])))
        self.tref = 1.0 / self.fref
        self.target = self.ndiv * self.fref
        self.step, self.extra = STEPS[name]
        self.method = "trap"
        self.default_tolerances = False
        self.deck_rshunt = None

    def options(self, options):
        """Deck options with the corner's own, or ngspice's default tolerances."""
        if not self.default_tolerances:
            return " ".join(word for word in (options, self.extra) if word)
        return " ".join(word for word in options.split() if not word.startswith("abstol="))

    def level(self, bit):
        return f"{self.vdd if bit else 0.0:.4f}"


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def levels(corner, prefix, value, width):
    lines = []
    for index, bit in zip(reversed(range(width)), bits(value, width)):
        lines.append(f"V{prefix}{index} {prefix}{index} 0 {corner.level(bit)}")
    return lines


def bus(prefix, width):
    return " ".join(f"{prefix}{index}" for index in reversed(range(width)))


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def supplies():
    return ["* supplies: analog blocks, logic-side cells, serializer load",
            "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vdd}", "Vddl vddl 0 {vdd}"]


def ring_core(corner):
    """Bias, DAC, pump, ring, samplers, divider, PFD and output buffer."""
    ring = "ringmodel" if corner.behavioural else "ring"
    divider = "dividermodel" if corner.behavioural else "divider"
    return [
        "xbias  bias_en ibias_cp ibias_dac vmid vdda 0 bias",
        block_fit.dac_instance(),
        "xcp    up upb dn dnb cp_en ibias_cp vmid vp vdda 0 cp",
        f"xring  vp vi {bus('band', BAND_BITS)} inj ring_en p1 n1 p2 n2 vdda 0 {ring}",
        "xsamp1 p1 n1 samp sign1 vdda 0 sampler",
        "xsamp2 p2 n2 samp sign2 vdda 0 sampler",
        f"xdiv   p1 div_en fb vdda 0 {divider}",
        "xtapn  n1 vdda 0 tapload",
        "xpfd   ref fb up upb dn dnb early vdda 0 pfd",
        "xout   p2 n2 clk_p clk_n vdda 0 outbuf",
        "* serializer clock input, one gate and 10 fF of wire a side",
        "xserp  0 vddl clk_p ser_p INVx8_ASAP7_75t_R",
        "xsern  0 vddl clk_n ser_n INVx8_ASAP7_75t_R",
        "Cwirep clk_p 0 {10f*cscale}",
        "Cwiren clk_n 0 {10f*cscale}",
        "* The gate drives the clock pins of four serializer flops (0.475 fF",
        "* each in the kit's typical Liberty). With the wire load alone its",
        "* output was the deck's stiffest node and stalled the 4 ps step at tt.",
        "Cserp  ser_p 0 {4*0.475f+cwire}",
        "Csern  ser_n 0 {4*0.475f+cwire}",
    ]


def reference_path(ref="ref"):
    return [
        "* reference through the kit buffer, logic clock input",
        "xrefdrv 0 vddd ref_src ref_in BUFx2_ASAP7_75t_R",
        f"xrefbuf ref_in {ref} vdda 0 refbuf",
        f"xclkbuf 0 vddd {ref} clk_logic BUFx2_ASAP7_75t_R",
        f"xdtline {ref} {bus('dtc', 4)} {bus('dtf', 4)} dref vdda 0 dtline",
        "xpulser dref pw1 pw0 inj_en inj samp vdda 0 pulser",
    ]


def pwl_edges(corner, rises, stop):
    """Reference source with EDGE_PS edges rising at each time in rises."""
    vdd = corner.vdd
    edge = EDGE_PS * 1e-12
    half = corner.tref / 2
    points = [(0.0, 0.0)]
    for rise in rises:
        start = rise - edge / 2
        points += [(start, 0.0), (start + edge, vdd), (start + half, vdd), (start + half + edge, 0.0)]
    points.append((stop, 0.0))
    points = [point for point in points if point[0] >= 0]
    clean = [points[0]]
    for point in points[1:]:
        if point[0] > clean[-1][0]:
            clean.append(point)
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in clean)
    return f"Vref ref_src 0 PWL({text})"


# ----------------------------------------------------------------------------
# Behavioural ring and divider
# ----------------------------------------------------------------------------

def behavioural_cells(corner, fit, start=True):
    """Ring and divider models fitted to the transistor presets.

    The ring is a phase integrator whose rate follows vp and vi. The switch
    pulls the phase towards either crossing of p1/n1, with the share per pulse
    of the transistor ring. The divider reads the ring phase on a global node.
    """
    kinj = -math.log(1 - fit["inj_share"]) / fit["inj_width"]
    half = corner.vdd / 2
    sign = fit["p2_sign"]
    # fb starts low and p1/n1 apart, so no flop sits at mid-rail in the
    # operating point
    start_line = f".ic v(ringphase)={-8 * math.pi + 0.5:.5f}" if start else ""
    return f"""
.global ringphase
{start_line}
.subckt ringmodel vp vi band4 band3 band2 band1 band0 inj ring_en p1 n1 p2 n2 vdd vss
Bphase vss ringphase I = 2*3.14159265*({fit['f0']:.6e} + {fit['kvp']:.6e}*(v(vp)-{fit['vp0']:.5f})
+ + {fit['kvi']:.6e}*(v(vi)-{fit['vi0']:.5f})) - {kinj:.6e}*v(inj)/{corner.vdd}*sin(2*v(ringphase))/2
Cphase ringphase vss 1
Bp1 p1s vss V = {half}*(1 + tanh(3*sin(v(ringphase))))
Bn1 n1s vss V = {half}*(1 - tanh(3*sin(v(ringphase))))
Bp2 p2s vss V = {half}*(1 + {sign}*tanh(3*cos(v(ringphase))))
Bn2 n2s vss V = {half}*(1 - {sign}*tanh(3*cos(v(ringphase))))
Rp1 p1s p1 1k
Rn1 n1s n1 1k
Rp2 p2s p2 1k
Rn2 n2s n2 1k
.ends ringmodel

.subckt dividermodel clkin div_en fb vdd vss
Bfb fbs vss V = {half}*(1 + tanh(8*sin(v(ringphase)/{corner.ndiv})))
Rfb fbs fb 500
.ends dividermodel
"""


# ----------------------------------------------------------------------------
# Ring presets on transistors
# ----------------------------------------------------------------------------

class Presets:
    pass


# The free run takes the loop deck's current tolerance, so that the null and
# static phase it finds are those of the deck's solver settings.
FREE_RUN = "abstol=1e-10"

# The band-leg bias node is kicked when a run starts, and the ring reads
# about 1.4 MHz fast over its first 3.2 ns at tt, so a run is read and
# snapshotted from SETTLE on.
SETTLE = 3.5e-9


def ring_deck(corner, band, code, calibration, stop, extra=()):
    """Free-running ring in the calibration setting, every node recorded.

    The samplers and the pulser are clocked by the reference through the
    delay line at the model's codes and injection is gated. The PFD compares
    fb with itself, so that its state is the idle one that the loop starts
    from, and the pump runs on its reset pulses as it does in lock, so that
    their net charge and feedthrough on vp are part of the null.
    """
    lines = block_fit.head(f"free run, band {band} code {code}", extra=corner.options(FREE_RUN),
                           method=corner.method) + supplies()
    lines += levels(corner, "band", band, BAND_BITS)
    lines += block_fit.dac_sources(corner, code)
    lines += levels(corner, "dtc", calibration["dtc"], 4) + levels(corner, "dtf", calibration["dtf"], 4)
    lines += levels(corner, "pw", calibration["pw"], 2)
    lines += [f"Vbias_en bias_en 0 {corner.level(1)}", f"Vring_en ring_en 0 {corner.level(1)}",
              f"Vdiv_en div_en 0 {corner.level(1)}", f"Vcp_en cp_en 0 {corner.level(1)}",
              "Vinj_en inj_en 0 0", "Vrefq ref fb 0"]
    rises = [0.3e-9 + index * corner.tref for index in range(int(stop / corner.tref) + 1)]
    lines += [pwl_edges(corner, rises, stop + 1e-9)]
    lines += reference_path(ref="refp") + ring_core(corner) + block_fit.logic_inputs()
    lines += [".ic v(p1)={vdd} v(n1)=0 v(p2)={vdd/2} v(n2)={vdd/2}"]
    if not corner.behavioural:
        lines.append(ring_bias_ic(corner, band))
    lines += list(extra)
    lines += [".control", "set filetype=binary", f"tran {corner.step} {stop:.6e} 0 {corner.step}",
              "write prerun.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_bias_ic(corner, band):
    """.ic line of the ring's band-leg bias nodes, from an operating point of the ring alone.

    With only the ring's outputs set, the ff free run's operating point
    failed with every stepping method and at codes 776-779 (run/prerunop,
    run/loopff-gear2); with the bias line and the band gates set as well,
    source stepping converged within 30 CPU-s.
    """
    names = ["vband"] + [f"gate{index}" for index in range(BAND_BITS)]
    lines = block_fit.head(f"ring bias, band {band}", method=corner.method) + supplies()
    lines += levels(corner, "band", band, BAND_BITS)
    lines += ["Vvp vp 0 {vdd/2}", "Vvi vi 0 {vdd/2}", "Vinj inj 0 0", "Vring_en ring_en 0 0",
              f"xring vp vi {bus('band', BAND_BITS)} inj ring_en p1 n1 p2 n2 vdda 0 ring"]
    lines += [".control", "op"]
    for name in names:
        lines += block_fit.echo(f"ring_{name}", f"v(xring.{name})")
    lines += [".endc", ".end"]
    text = sim.run_deck("\n".join(lines) + "\n", corner.folder, "ring_bias")
    found = dict(sim.figures(text))
    missing = [name for name in names if f"ring_{name}" not in found]
    if missing:
        raise LoopError(f"ring bias run printed no {', '.join(missing)}")
    return ".ic " + " ".join(f"v(xring.{name})={found['ring_' + name]:.5f}" for name in names)


def prerun(corner, band, code, calibration, fit=None):
    """Free run at one whole code; its settled frequency and recorded nodes.

    The snapshot for the loop sits LEAD_IN of a reference period before an
    fb edge and at least SETTLE into the run, so the run ends one reference
    period later. The frequency is read over whole reference periods after
    SETTLE, so that it holds the samplers' kick once a period.
    """
    stop = SETTLE + (1 + LEAD_IN) * corner.tref + 0.3e-9
    extra = [behavioural_cells(corner, fit)] if fit is not None else []
    deck = ring_deck(corner, band, code, calibration, stop, extra)
    sim.run_deck(deck, corner.folder, "preset_prerun")
    data = netlist.read_raw(corner.folder / "prerun.raw")
    periods = int((stop - 0.3e-9 - SETTLE) / corner.tref)
    frequency = settled_frequency(data["time"], data["v(p1)"] - data["v(n1)"], SETTLE,
                                  SETTLE + periods * corner.tref)
    return data, stop, frequency


def settled_frequency(time_axis, diff, start, stop):
    """Mean frequency of the rising crossings of diff between start and stop."""
    edges = measure.crossings(time_axis, diff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise LoopError(f"{len(edges)} rising ring crossings between {start * 1e9:.2f} and "
                        f"{stop * 1e9:.2f} ns, 3 needed")
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


def operating_point(fitted, fref):
    for entry in fitted["ring"]["operating"]:
        if abs(entry["fref"] - fref) <= 1e-6 * fref:
            return entry
    raise LoopError(f"the fit holds no operating point at {fref / 1e6:.1f} MHz")


def fitted_slope(operating, dac, near):
    """Ring frequency per DAC code near a code, from the fitted tables."""
    try:
        slope = measure.code_slope(operating["code"], operating["hz"], dac["code"], dac["vi"], near)
    except measure.MeasureError as error:
        raise LoopError(f"fitted ring slope: {error}") from None
    if not slope > 0:
        raise LoopError(f"fitted ring frequency does not rise with the DAC code near {near:.0f}")
    return slope


def find_presets(corner, fitted, calibration, log):
    """DAC codes on the transistor ring from a free run and the model.

    The free run holds the whole code below the model's injection-off code
    in the calibration setting, and its settled frequency places the null
    on transistors with the fitted slope. The injection-off window then
    holds the model's calibration offset from its null, and TRACK starts at
    the model's settled FTL offset (V1, S2).
    """
    presets = Presets()
    operating = operating_point(fitted, corner.fref)
    top = (1 << DAC_BITS) - 1
    # The logic searches bands at its own code, so it may settle one band
    # from the fit's table, whose code curve then serves in proportion.
    band = calibration["band"]
    if band != operating["band"]:
        log(f"the model's band search chose band {band}, the fit's code table is of band "
            f"{operating['band']}")
    slope = fitted_slope(operating, fitted["dac"], calibration["code_cal"])
    model_null = calibration["code_cal"] - calibration["held_residual_hz"] / slope

    whole = int(np.clip(np.floor(calibration["code_cal"]), 0, top))
    data, stop, frequency = prerun(corner, band, whole, calibration)
    null = whole + (corner.target - frequency) / slope
    code = null + calibration["code_cal"] - model_null
    log(f"free run at code {whole}: {frequency / 1e9:.6f} GHz after {SETTLE * 1e9:.1f} ns, "
        f"null {null:.2f} (model {model_null:.2f})")
    if not 0 < null < top:
        raise LoopError(f"DAC null {null:.1f} outside the code range: band {band} cannot reach "
                        f"{corner.target / 1e9} GHz")

    time_axis = data["time"]
    window = (time_axis >= SETTLE) & (time_axis <= stop - 0.3e-9)
    diff1 = data["v(p1)"] - data["v(n1)"]
    presets.band = band
    presets.null = float(null)
    presets.code = float(np.clip(code, 0, top))
    presets.whole = whole
    presets.code_track = int(np.clip(round(null + calibration["code_track"] - model_null), 0, top))
    presets.lsb = slope
    presets.residual = (presets.code - null) * slope
    presets.kvp = operating["kvp"]
    presets.icp_rp = fitted["cp"]["icp"] * fitted["cp"]["rp"]
    # the injection-off loop is the pump's proportional path: a fb lead e
    # moves the ring by Kvp Icp Rp e fref, and fb by 1/N of that
    presets.time_constant = corner.ndiv / (presets.icp_rp * abs(presets.kvp)) * corner.fref
    # The pump filter's pole (Rp to vmid, Cp to ground) shapes the loop's two
    # modes, and the DAC's output pole settles vi from its start. The window
    # is fitted with the slowest of them alone: with all three, near-equal
    # ratios (0.9633 and 0.9630 at ss) left the settled value undetermined
    # and the fit put it 14.6 ps from a window that had moved 0.3 ps.
    filter_ratio = math.exp(-corner.tref / (fitted["cp"]["rp"] * fitted["cp"]["cp"]))
    modes = (measure.loop_modes(1.0 / presets.time_constant, filter_ratio)
             + [(math.exp(-2 * math.pi * fitted["dac"]["pole_hz"] * corner.tref), 0.0)])
    presets.modes = [max(modes)]
    presets.stage2_high_at_rise = measure.sign_at_rises(time_axis[window], diff1[window],
                                                        (data["v(p2)"] - data["v(n2)"])[window]) > 0
    vi_slope = np.polyfit(fitted["dac"]["code"], fitted["dac"]["vi"], 1)[0]
    vi_mean = float(np.mean(data["v(vi)"][window]))
    presets.fit = {"f0": corner.target + presets.residual, "kvp": presets.kvp,
                   "vp0": float(np.mean(data["v(vmid)"][window])), "kvi": slope / vi_slope,
                   "vi0": vi_mean + (presets.code - whole) * vi_slope,
                   "p2_sign": 1 if presets.stage2_high_at_rise else -1,
                   "inj_share": fitted["ring"]["inj_share"],
                   "inj_width": fitted["pulser"]["width"][fitted["pulser"]["pw_code"]]}
    presets.vi_slope = vi_slope
    presets.prerun = (data, stop)
    log(f"DAC code {presets.code:.3f} with injection off ({presets.code - null:+.2f} codes from the "
        f"null, residual {presets.residual / 1e6:+.3f} MHz), {presets.code_track} in TRACK")
    if presets.kvp >= 0:
        raise LoopError("ring frequency does not fall with vp: pump polarity would be wrong")
    return presets


def logic_polarity():
    """The logic's FTL_POLARITY constant, read from its source."""
    text = (ROOT / "rtl" / "pll_logic.sv").read_text()
    match = re.search(r"parameter\s+bit\s+FTL_POLARITY\s*=\s*1'b([01])", text)
    if not match:
        raise LoopError("rtl/pll_logic.sv declares no FTL_POLARITY constant")
    return int(match.group(1))


def check_polarity(presets, log):
    """The XOR sign's meaning on the transistor ring against the logic (R5).

    With p2 above n2 at a rising p1/n1 crossing, sign1 XOR sign2 is high when
    the ring is late, which is the logic's polarity 0.
    """
    needed = 0 if presets.stage2_high_at_rise else 1
    constant = logic_polarity()
    log(f"XOR polarity: the transistor ring needs {needed}, the logic holds {constant}")
    if needed != constant:
        raise LoopError("the logic's FTL_POLARITY disagrees with the transistor ring")


def static_offset(corner, presets):
    """fb lead over ref that the proportional path needs for the residual.

    A ring fast by df needs vp higher by df/|Kvco|, which the pump gives as a
    net dn width of dvp x Tref / (Icp Rp) each cycle.
    """
    dvp = presets.residual / abs(presets.kvp)
    return dvp * corner.tref / presets.icp_rp


# ----------------------------------------------------------------------------
# Ring and divider phase
# ----------------------------------------------------------------------------

def snapshot(data, when, prefixes):
    """.ic lines for every node under the given prefixes at time `when`."""
    time_axis = data["time"]
    lines = []
    for name, values in data.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if name == "time" or "#" in node or "(" in node:
            continue
        if not any(node == prefix or node.startswith(prefix + ".") for prefix in prefixes):
            continue
        lines.append(f".ic v({node})={float(np.interp(when, time_axis, values)):.5f}")
    if not lines:
        raise LoopError("snapshot found no ring or divider node")
    return lines


def place_edges(corner, presets, offset, fitted, calibration, phase_shift, log):
    """Reference edges and .ic lines that start the loop in lock.

    The ring and divider start at a snapshot of a free-running run, LEAD_IN
    of a reference period before a fb edge. The reference is placed so that it
    trails fb by the settled offset.
    """
    data, stop = presets.prerun
    time_axis = data["time"]
    fb_rises = measure.crossings(time_axis, data["v(fb)"], corner.vdd / 2, "rise")
    fb_rises = fb_rises[(fb_rises >= SETTLE + LEAD_IN * corner.tref) & (fb_rises < stop - 0.2e-9)]
    if len(fb_rises) == 0:
        raise LoopError("the divider gave no fb edge in the settled part of the free run")
    snap = fb_rises[0] - LEAD_IN * corner.tref + phase_shift
    first_fb = fb_rises[0] - snap
    first = first_fb + offset - fitted["refbuf"]["delay"]
    log(f"snapshot at {snap * 1e9:.4f} ns of the free run; first fb edge at {first_fb * 1e9:.4f} ns, "
        f"first reference source edge at {first * 1e9:.4f} ns")

    # where the model's code puts the samplers' decision on the free run
    line = fitted["dtline"]
    decision = (first + line["centre0"] + line["coarse"][calibration["dtc"]]
                + line["fine"][calibration["dtf"]] + fitted["sampler"]["decision_minus_centre"])
    crossings = measure.crossings(time_axis, data["v(p1)"] - data["v(n1)"], 0.0, "both") - snap
    error = measure.nearest_offsets([decision], crossings)[0]
    log(f"delta-T code {calibration['dtc']}/{calibration['dtf']} from the model's calibration: "
        f"fitted decision {(decision - first) * 1e12:.1f} ps after the source edge, "
        f"free-run crossing {error * 1e12:+.1f} ps from it")

    rises = reference_rises(corner, first)
    # Every block of the free run starts from it: the DAC's output pole is
    # slow, and the PFD's dynamic nodes leave the operating point without a
    # solution at ff.
    prefixes = ["xring", "xdiv", "xtapn", "xdac", "p1", "n1", "p2", "n2", "fb", "vi", "vp",
                "vmid", "ringphase", "xpfd", "up", "upb", "dn", "dnb", "early", "xcp", "xbias",
                "xsamp1", "xsamp2", "sign1", "sign2", "xout", "clk_p", "clk_n"]
    # The free run holds a whole code some codes from the deck's, so the DAC
    # starts from its own operating point at the deck's whole code: from the
    # free run's state its output pole (about 25 cycles) dragged the ss
    # injection-off window 1.4 ps over 30 cycles. The delta-sigma's fraction
    # is added to vi.
    lines = [line for line in snapshot(data, snap, prefixes)
             if not line.startswith((".ic v(xdac.", ".ic v(vi)="))]
    whole = int(np.floor(presets.code))
    state = dac_state(corner, whole)
    state["vi"] += (presets.code - whole) * presets.vi_slope
    lines += [f".ic v({node})={value:.5f}" for node, value in sorted(state.items())]
    return rises, lines


def dac_state(corner, code):
    """DAC nodes and vi at an operating point with the bias block and pump, at a whole code."""
    lines = block_fit.head(f"DAC at code {code}", method=corner.method) + supplies()
    lines += block_fit.dac_sources(corner, code)
    lines += [f"Vbias_en bias_en 0 {corner.level(1)}", f"Vcp_en cp_en 0 {corner.level(1)}",
              "Vup up 0 0", f"Vupb upb 0 {corner.level(1)}", "Vdn dn 0 0", f"Vdnb dnb 0 {corner.level(1)}",
              "xbias  bias_en ibias_cp ibias_dac vmid vdda 0 bias", block_fit.dac_instance(),
              "xcp    up upb dn dnb cp_en ibias_cp vmid vp vdda 0 cp",
              ".control", "set filetype=binary", "tran 1p 1p", "write dac_state.raw", ".endc", ".end"]
    sim.run_deck("\n".join(lines) + "\n", corner.folder, "dac_state")
    data = netlist.read_raw(corner.folder / "dac_state.raw")
    found = {}
    for line in snapshot(data, 0.0, ["xdac", "vi"]):
        node, value = line[len(".ic v("):].split(")=")
        found[node] = float(value)
    if "vi" not in found:
        raise LoopError("the DAC's operating point holds no vi")
    return found


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def load_model():
    """model/run.py, the model's build, calibration and step response."""
    path = ROOT / "model" / "run.py"
    spec = importlib.util.spec_from_file_location("model_run", path)
    if spec is None or not path.exists():
        raise LoopError(f"{path} is missing")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def cosim_build(corner, presets, calibration, pw_code, model):
    target = corner.folder / "loop_cosim.vvp"
    sources = [str(ROOT / "tb" / "loop_cosim.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    # inj_en rises on the (SETTLE_RESET + 2)th clk edge after rst_n, two of
    # them spent in the reset synchroniser
    whole, fraction = model.split_code(presets.code)
    unit, tap = select_window(presets)
    overrides = {"BAND_RESET": presets.band, "DAC_RESET": whole, "DAC_FRACTION_RESET": fraction,
                 "UNIT_FIRST": unit, "TAP_FIRST": tap,
                 "DAC_TRACK": presets.code_track,
                 "DTC_RESET": calibration["dtc"], "DTF_RESET": calibration["dtf"], "PW_RESET": pw_code,
                 "WARM_RESET": 1, "SKIP_CAL_RESET": 1, "SETTLE_RESET": OFF_CYCLES - 1}
    command = ["iverilog", "-g2012", "-o", str(target)]
    command += [f"-Ploop_cosim.{key}={value}" for key, value in overrides.items()]
    result = subprocess.run(command + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise LoopError(f"iverilog failed:\n{result.stderr}")
    return target.name


def loop_deck(corner, presets, calibration, pw_code, rises, stop, ic_lines, vvp, extra_cells=""):
    vdd = corner.vdd
    # The options of a running ring with pulses and clocked samplers (see
    # fit.PULSED_RING). The ring runs converge by gmin stepping at tt and ff
    # and have no pulses, so they keep the defaults.
    lines = block_fit.head(f"closed loop at {corner.name}", extra=corner.options(block_fit.PULSED_RING),
                           method=corner.method) + supplies()
    if corner.deck_rshunt:
        lines.append(f".options rshunt={corner.deck_rshunt}")
    lines += levels(corner, "band", presets.band, BAND_BITS)
    lines += levels(corner, "dtc", calibration["dtc"], 4) + levels(corner, "dtf", calibration["dtf"], 4)
    lines += levels(corner, "pw", pw_code, 2)
    lines += [f"Vbias_en bias_en 0 {corner.level(1)}", f"Vring_en ring_en 0 {corner.level(1)}",
              f"Vdiv_en div_en 0 {corner.level(1)}",
              f"Vrst rst_a 0 PWL(0 0 {0.5 * rises[0]:.6e} 0 {0.5 * rises[0] + 20e-12:.6e} {vdd})"]
    lines += [pwl_edges(corner, rises, stop)]
    lines += reference_path() + ring_core(corner) + block_fit.logic_inputs()

    # DAC code lines that stay put over the run's codes are DC levels
    dynamic = dac_dynamic(presets)
    lines += block_fit.dac_sources(corner, presets.whole, skip=dynamic)

    # logic in d_cosim, its outputs through kit inverters
    unit, tap = select_window(presets)
    selects = window_lines(unit, tap)
    outputs = ["oinj", "ocp"] + [f"o{name[4:]}" for name in selects]
    lines += [
        "* logic",
        "aadc [clk_logic rst_a fb early sign1 sign2] [dclk drst dfb dearly dsign1 dsign2] adcbridge",
        f".model adcbridge adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        "rise_delay=1e-13 fall_delay=1e-13)",
        f"alogic [dclk drst dfb dearly dsign1 dsign2] [{' '.join(outputs)}] logic",
        f".model logic d_cosim(simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=1e-12)",
        ".model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        f".model dacbridge dac_bridge(out_low=0 out_high={vdd:.4f} t_rise=15e-12 t_fall=15e-12)",
    ]
    drives = {f"o{name[4:]}": name for name in sorted(dynamic)}
    drives.update({"oinj": "inj_en", "ocp": "cp_en"})
    for source, target in drives.items():
        lines += [f"ainv_{source} {source} {source}_b inverter",
                  f"abr_{source} [{source}_b] [{source}_a] dacbridge",
                  f"xdrv_{source} 0 vddd {source}_a {target} INVx1_ASAP7_75t_R"]
    # The digital side has no value yet when the operating point is found, so
    # the code nets start at the logic's reset values to keep the DAC
    # switches from kicking vi at t = 0.
    reset_values = dict(dac_code.levels(presets.whole))
    reset_values.update({"inj_en": 0, "cp_en": 1})
    for source, target in drives.items():
        bit = reset_values[target]
        lines.append(f".ic v({target})={vdd * bit:.4f} v({source}_a)={vdd * (1 - bit):.4f}")
    lines += ["* the window's selects, read back for the logic's code"]
    for name in selects:
        lines += [f"abr_w{name[4:]} [o{name[4:]}] [w{name[4:]}] dacbridge", f"Rw{name[4:]} w{name[4:]} 0 1meg"]
    lines += ic_lines
    if extra_cells:
        lines.append(extra_cells)
    lines += [".control", "set filetype=binary",
              "save v(p1) v(n1) v(p2) v(n2) v(clk_p) v(clk_n) v(ref) v(fb) v(inj) v(samp) "
              "v(vp) v(vi) v(up) v(dn) v(inj_en) v(cp_en) v(sign1) v(sign2) i(vdda) "
              + " ".join(f"v(w{name[4:]})" for name in selects),
              f"tran {corner.step} {stop:.6e} 0 {corner.step}",
              "write loop.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


CODE_MARGIN = 3   # codes either side of the planned ones whose lines the logic drives


def code_span(presets):
    """Lowest and highest DAC code that the run plans to visit, with a margin."""
    low = min(presets.whole, math.floor(presets.code), presets.code_track) - CODE_MARGIN
    high = max(presets.whole + 1, math.ceil(presets.code), presets.code_track) + CODE_MARGIN
    top = (1 << DAC_BITS) - 1
    return max(low, 0), min(high, top)


def dac_dynamic(presets):
    """DAC code ports whose level changes somewhere in the run's code span."""
    low, high = code_span(presets)
    first = dac_code.levels(low)
    return {name for code in range(low + 1, high + 1)
            for name, level in dac_code.levels(code).items() if level != first[name]}


# d_cosim passes at most 32 output bits (ngspice stalled at time zero with
# 33), so the logic's bench hands out the two enables and a window of its
# DAC selects: the top and fine lines of two units and WINDOW_TAPS taps from
# the span's first.
WINDOW_TAPS = 26


def select_window(presets):
    """First unit and first tap of the window of selects that the run needs."""
    low, high = code_span(presets)
    unit = min(low >> 5, 30)
    tap = low & 31
    missing = sorted(dac_dynamic(presets) - set(window_lines(unit, tap)))
    if missing:
        raise LoopError(f"the run's codes {low}-{high} move DAC lines outside the logic's window: "
                        + ", ".join(missing))
    return unit, tap


def window_lines(unit, tap):
    """DAC ports of the logic's select window, in the wrapper's output order."""
    return ([f"dac_top{unit + 1}", f"dac_top{unit}", f"dac_fine{unit + 1}", f"dac_fine{unit}"]
            + [f"dac_tap{(tap + index) % 32}" for index in reversed(range(WINDOW_TAPS))])


def window_code(levels, unit, tap):
    """DAC code from the window's select levels; None when it lies outside."""
    units = [k for k in (unit, unit + 1) if levels[f"dac_fine{k}"]]
    taps = [(tap + index) % 32 for index in range(WINDOW_TAPS) if levels[f"dac_tap{(tap + index) % 32}"]]
    if len(units) != 1 or len(taps) != 1:
        return None
    if levels[f"dac_top{unit}"] != (units[0] > unit):
        return None
    return 32 * units[0] + taps[0]


def codes_held(corner, data, rises, presets):
    """The logic's DAC code at every reference edge; it must stay in the span."""
    time_axis = data["time"]
    low, high = code_span(presets)
    unit, tap = select_window(presets)
    codes = []
    for rise in rises[1:]:
        when = rise - 0.1 * corner.tref
        levels = {name: bool(np.interp(when, time_axis, data[f"v(w{name[4:]})"]) > corner.vdd / 2)
                  for name in window_lines(unit, tap)}
        code = window_code(levels, unit, tap)
        if code is None or not low <= code <= high:
            raise LoopError(f"the logic's DAC code left the run's span {low}-{high} by the reference "
                            f"edge at {rise * 1e9:.3f} ns, where its other lines are DC levels")
        codes.append(code)
    return codes


def reference_rises(corner, first):
    rises = []
    for index in range(OFF_CYCLES + ON_CYCLES + 1):
        shift = STEP_PS * 1e-12 if index >= OFF_CYCLES else 0.0
        rises.append(first + index * corner.tref + shift)
    return rises


def centre_after_samp(corner, data, rises):
    """Pulse centre minus samp rise, from the injected cycles of the run."""
    time_axis = data["time"]
    half = corner.vdd / 2
    samp_rises = measure.crossings(time_axis, data["v(samp)"], half, "rise")
    inj_rises = measure.crossings(time_axis, data["v(inj)"], half, "rise")
    inj_falls = measure.crossings(time_axis, data["v(inj)"], half, "fall")
    shifts = []
    for index in range(OFF_CYCLES, len(rises) - 1):
        samp = edges_in(samp_rises, rises[index] + 10e-12, rises[index + 1])
        rise = edges_in(inj_rises, rises[index] + 10e-12, rises[index + 1])
        if len(samp) == 0 or len(rise) == 0:
            continue
        fall = inj_falls[inj_falls > rise[0]]
        if len(fall) == 0:
            continue
        shifts.append((rise[0] + fall[0]) / 2 - samp[0])
    if not shifts:
        raise LoopError("no injection pulse with its sampling edge in the run")
    return float(np.mean(shifts))


def analyse(corner, data, rises, modes, log):
    """Figures of the loop run from its recorded waveforms."""
    time_axis = data["time"]
    diff1 = data["v(p1)"] - data["v(n1)"]
    diff2 = data["v(p2)"] - data["v(n2)"]
    clock = data["v(clk_p)"] - data["v(clk_n)"]
    half = corner.vdd / 2
    results = {}

    # injection off: pulse centre against the nearest p1/n1 crossing
    centre_shift = centre_after_samp(corner, data, rises)
    samp_rises = measure.crossings(time_axis, data["v(samp)"], half, "rise")
    crossings1 = measure.crossings(time_axis, diff1, 0.0, "both")
    centres = []
    for index in range(min(OFF_CYCLES, len(rises) - 1)):
        after = samp_rises[samp_rises > rises[index] + 10e-12]
        if len(after) == 0:
            raise LoopError(f"no sampling edge after reference edge {index}")
        centres.append(after[0] + centre_shift)
    every_error = measure.nearest_offsets(centres, crossings1) * 1e12
    errors = every_error[:TIMING_CYCLES]
    drift, projection = measure.modal_projection(errors, modes)
    results["inj_error_ps"] = abs(errors[-1] + projection)
    results["inj_error_end_ps"] = float(errors[-1])
    results["inj_projection_ps"] = projection
    results["drift_ps_per_cycle"] = drift
    log(f"pulse centre {centre_shift * 1e12:+.2f} ps from the samp edge (injected cycles); "
        "injection-off errors (ps): " + " ".join(f"{value:+.2f}" for value in every_error))
    log("injection-off modes a cycle: " + ", ".join(
        f"{ratio:.4f}" + (f" at {angle:.3f} rad" if angle else "") for ratio, angle in modes)
        + f"; fitted drift {drift:+.3f} ps a cycle at cycle {TIMING_CYCLES}, {projection:+.2f} ps "
        f"still to come, settled error {errors[-1] + projection:+.2f} ps")
    if len(every_error) > TIMING_CYCLES:
        results["inj_error_long_ps"] = float(every_error[-1])
        log(f"error at cycle {len(every_error)}: {every_error[-1]:+.2f} ps against "
            f"{errors[-1] + projection:+.2f} ps projected from cycle {TIMING_CYCLES}")

    cycles = len(rises) - 1
    end = rises[-1]
    if cycles >= OFF_CYCLES + LOCK_CYCLES:
        # lock: last LOCK_CYCLES reference cycles, rising p2/n2 crossings
        start = end - LOCK_CYCLES * corner.tref
        edges = measure.crossings(time_axis, diff2, 0.0, "rise")
        edges = edges[(edges >= start) & (edges < end)]
        results["lock_ps"] = measure.grid_deviation(edges, corner.tref / corner.ndiv) * 1e12
    if cycles >= OFF_CYCLES + SPUR_CYCLES:
        # spur and power: last SPUR_CYCLES reference cycles
        spur_start = end - SPUR_CYCLES * corner.tref
        results["spur_dbc"] = measure.spur_dbc(time_axis, clock, corner.target, corner.fref,
                                               spur_start, SPUR_CYCLES)
        results["power_mw"] = measure.average_power(time_axis, data["i(vdda)"], corner.vdd,
                                                    spur_start, end) * 1e3
    if cycles < OFF_CYCLES + ON_CYCLES:
        log(f"shortened run of {cycles} cycles: lock, spur and power only where the run holds "
            "their windows")

    # ring phase against the reference grid, one value a cycle
    all_edges = measure.crossings(time_axis, diff2, 0.0, "rise")
    response = []
    for index in range(len(rises) - 1):
        window = edges_in(all_edges, rises[index], rises[index + 1])
        if len(window) == 0:
            raise LoopError(f"no ring edge in reference cycle {index}")
        grid = rises[index] + np.arange(len(window)) * corner.tref / corner.ndiv
        response.append(float(np.mean(window - grid)))
    response = list(measure.unwrap_phase(response, 1.0 / corner.target))
    log("ring phase against the reference grid, per cycle (ps): "
        + " ".join(f"{value * 1e12:.2f}" for value in response))
    return results, response


def edges_in(edges, start, stop):
    return edges[(edges >= start) & (edges < stop)]


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def picoseconds(step):
    """A time step written as ngspice takes it ("4p") in picoseconds."""
    match = re.fullmatch(r"([0-9.]+)p", step.strip())
    if not match:
        raise ValueError(f"time step {step!r} is not written in picoseconds")
    return float(match.group(1))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    global OFF_CYCLES
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir")
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--step", help="largest time step of the free run and the deck "
                        "(default: the corner's own)")
    parser.add_argument("--cycles", type=int, help="shorter run for debugging (total cycles)")
    parser.add_argument("--fit", help="fit.json of an earlier run at the same corner, to skip the fit")
    parser.add_argument("--calibration", help="calibration.json of an earlier run at the same "
                        "corner, to skip the model's calibration")
    parser.add_argument("--phase-ps", type=float, default=0.0,
                        help="extra starting phase of the reference, for the starting-phase check")
    parser.add_argument("--off-cycles", type=int, default=OFF_CYCLES,
                        help="injection-off cycles; above the default the run stops at their end")
    parser.add_argument("--default-tolerances", action="store_true",
                        help="ngspice's default current tolerance in the free run and the deck")
    parser.add_argument("--deck-rshunt",
                        help="shunt on every node of the deck; the free run keeps its own, which "
                        "its operating point needs")
    args = parser.parse_args()
    OFF_CYCLES = args.off_cycles
    if OFF_CYCLES < TIMING_CYCLES:
        parser.error(f"--off-cycles must be at least {TIMING_CYCLES}")
    if OFF_CYCLES > TIMING_CYCLES and args.cycles is None:
        # two injected cycles give the pulse centre against samp
        args.cycles = OFF_CYCLES + 2

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR")
                  or ROOT / "run" / f"loop{'-behavioural' if args.behavioural else ''}-{args.corner}")
    corner = Corner(args.corner, folder, args.behavioural)
    transistor = Corner(args.corner, folder, False)
    if args.step:
        corner.step = transistor.step = args.step
        corner.extra = transistor.extra = ""
    corner.default_tolerances = transistor.default_tolerances = args.default_tolerances
    corner.deck_rshunt = args.deck_rshunt
    sim.prepare(folder, args.corner, os.environ.get("SIGNOFF_HEADER"), None)
    cells = (Path(os.environ["SIGNOFF_NETLIST"]).read_text() if os.environ.get("SIGNOFF_NETLIST")
             else sim.cells_text(kit=False))
    kit = sim.kit_cells()
    (folder / "cells.spice").write_text(f".include {kit}\n{cells}\n")

    logfile = open(folder / "loop.log", "w")

    def log(message):
        print(f"# {message}")
        logfile.write(message + "\n")
        logfile.flush()

    log(f"corner {corner.name}: vdd {corner.vdd} V, fref {corner.fref / 1e6:.1f} MHz, "
        f"target {corner.target / 1e9:.3f} GHz, time step {corner.step}"
        + (f" with {corner.extra}" if corner.extra else "")
        + (", default tolerances" if corner.default_tolerances else ""))
    started = time.time()
    cpu_start = cpu_seconds()
    results = {}
    try:
        # fit and model at the corner
        if args.fit:
            fitted = json.loads(Path(args.fit).read_text())
            log(f"fit read from {args.fit}, not measured")
        else:
            # the loop runs at one reference end, so the fit measures the ring there alone
            fitted = block_fit.run(folder / "fit", corner.name, log, frefs=[corner.fref])
        model = load_model()
        if args.calibration:
            calibration = json.loads(Path(args.calibration).read_text())
            log(f"calibration read from {args.calibration}, not run")
        else:
            calibration = model.calibrate(folder / "model", fitted, corner.fref, log)
        (folder / "calibration.json").write_text(json.dumps(calibration, indent=1))
        log(f"model: band {calibration['band']}, delta-T {calibration['dtc']}/{calibration['dtf']}, "
            f"DAC {calibration['code_cal']:.2f} in CAL_DT and {calibration['code_track']:.2f} in TRACK, "
            f"held residual {calibration['held_residual_hz'] / 1e6:+.3f} MHz")
        results["fit_model_cpu_s"] = cpu_seconds() - cpu_start

        # presets on transistors and the deck
        def build():
            presets = find_presets(transistor, fitted, calibration, log)
            check_polarity(presets, log)
            (folder / "presets.json").write_text(json.dumps(
                {key: value for key, value in presets.__dict__.items() if key != "prerun"}, indent=1))
            offset = static_offset(corner, presets)
            log(f"settled fb lead over ref for the residual: {offset * 1e12:+.2f} ps")
            if corner.behavioural:
                data, stop, _ = prerun(corner, presets.band, presets.whole, calibration, presets.fit)
                presets.prerun = (data, stop)
            rises, ic_lines = place_edges(corner, presets, offset, fitted, calibration,
                                          args.phase_ps * 1e-12, log)
            if args.cycles:
                rises = rises[:args.cycles + 1]
            vvp = cosim_build(corner, presets, calibration, pw_code, model)
            stop = rises[-1] + 0.25 * corner.tref
            extra = behavioural_cells(corner, presets.fit, start=False) if corner.behavioural else ""
            deck = loop_deck(corner, presets, calibration, pw_code, rises, stop, ic_lines, vvp, extra)
            (folder / "loop_deck.sp").write_text(deck)
            return presets, rises, deck

        pw_code = fitted["pulser"]["pw_code"]

        # closed loop
        # A deck that stalls fails the bench: a stall is a fault of the
        # circuit or the deck, and a repeat at a finer step would double
        # the cost and hide it.
        presets, rises, deck = build()
        transistors = netlist.count_transistors(netlist.expand_includes(folder / "loop_deck.sp"))
        log(f"loop deck: {transistors} transistors, {len(rises) - 1} reference cycles")
        before = cpu_seconds()
        sim.run_deck(deck, folder, "loop_run")
        deck_cpu = cpu_seconds() - before
        data = netlist.read_raw(folder / "loop.raw")
        codes = codes_held(corner, data, rises, presets)
        log("DAC code at each reference edge: " + " ".join(str(code) for code in codes))
        figures, response = analyse(corner, data, rises, presets.modes, log)
        results.update(figures)

        # model against transistors over the injected cycles
        if len(response) >= OFF_CYCLES + ON_CYCLES:
            expected = model.step_response(folder / "model", fitted, corner.fref, calibration,
                                           STEP_PS * 1e-12, ON_CYCLES, log)
            expected = list(measure.unwrap_phase(expected, 1.0 / corner.target))
            measured = response[OFF_CYCLES:OFF_CYCLES + ON_CYCLES]
            expected = list(measure.same_branch(expected, measured, 1.0 / corner.target))
            log("model phase against the reference grid, per cycle (ps): "
                + " ".join(f"{value * 1e12:.2f}" for value in expected))
            results["step_agree_pct"], reference = measure.step_agreement(expected, measured,
                                                                         STEP_PS * 1e-12)
            log(f"step response compared over {ON_CYCLES} cycles about the transistors' settled "
                f"phase of {reference * 1e12:+.2f} ps")
    except (LoopError, RuntimeError, KeyError, ValueError, measure.MeasureError,
            netlist.NetlistError) as error:
        log(f"loop run failed: {type(error).__name__}: {error}")
        return 1

    kind = "behavioural ring and divider" if corner.behavioural else "transistors"
    log(f"figures from the {kind}, corner {corner.name}; the delta-T code and DAC offsets come "
        "from the model's calibration on the fit of this run")
    results["transistors"] = transistors
    results["step_ps"] = picoseconds(corner.step)
    results["cpu_s_per_cycle"] = deck_cpu / (len(rises) - 1)
    results["loop_cpu_min"] = (cpu_seconds() - cpu_start) / 60
    results["wall_s"] = time.time() - started
    # An injection-off loop still heading elsewhere gives no timing error:
    # the row then fails for want of its figure.
    if "inj_projection_ps" in results and abs(results["inj_projection_ps"]) > PROJECTION_PS:
        results["inj_error_unsettled_ps"] = results.pop("inj_error_ps")
        log(f"the injection-off loop had not settled: {results['inj_projection_ps']:+.2f} ps of the "
            f"timing error was still to come, more than {PROJECTION_PS:.1f} ps, so inj_error_ps is "
            "withheld")
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
