#!/usr/bin/env python3
# ============================================================================
# fit.py  block measurements for the model at one corner
# ============================================================================
"""Measures the analog blocks on transistors at one corner into fit.json.

Under signoff it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR; on its
own it takes --corner and writes run/fit-CORNER.
"""

import argparse
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac_code  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import sim  # noqa: E402

ROOT = sim.ROOT

# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------
STEP            = "2p"      # the loop bench's step; 70 points a period at 7 GHz
OTHER_STEP      = 0.95      # a time grid just off the largest step, for a run that stalled on it
HALF_STEP       = 0.5
DAC_BITS        = 10
BAND_BITS       = 5
DAC_CODES       = list(range(0, 1024, 32)) + [1023]
BAND_TABLE      = (0, 8, 16, 24, 31)   # bands measured; the others from a cubic
MID_CODE        = 512
SPLIT_CODE      = 768       # DC operating points: the last code of the first part
SEARCH_CODE     = 768       # the logic's band search holds the DAC here
VP_STEP         = 0.020     # vp offset for the gain on vp
EDGE            = 30e-12    # reference source edges
CODE_EDGE       = 20e-12    # code line edges in the timing runs
FILTER_HZ       = 10e6      # frequency of the pump filter's admittance
POLE_HZ         = [0.5e6, 1e6, 2e6]
SHARE_CROSSINGS = [8, 15, 22, 29, 36]          # rising crossings that get a pulse
SHARE_ERRORS    = [4e-12, -10e-12, 22e-12, -26e-12, 34e-12]   # aimed centre minus crossing
SHARE_SMALL     = 2         # the first pulses give the share about the null
SEEDS           = 3         # mismatch seeds of the sampler offset
CPU_BUDGET      = 150.0       # CPU-s a corner for the block measurements and the fit


class FitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner and runs
# ----------------------------------------------------------------------------

class Corner:
    """Supply, temperature and reference plan of the corner.

    The environment of a signoff run wins; by hand the header's .param lines
    give the same values.
    """

    def __init__(self, name, header_text):
        self.name = name
        params = measure.header_params(header_text)

        def value(key):
            text = os.environ.get(f"SIGNOFF_{key.upper()}")
            if text is not None:
                return measure.spice_number(text)
            if key not in params:
                raise FitError(f"corner {name}: no {key} in the environment or the header")
            return params[key]

        self.vdd = value("vdd")
        self.temp = value("temp")
        self.fref = [value("fref_low"), value("fref_high")]
        self.ndiv = int(round(value("ndiv")))
        self.vt_sigma = value("vt_sigma")

    def level(self, bit):
        return f"{self.vdd if bit else 0.0:.4f}"


class Bench:
    """Runs decks in the fit folder and counts their CPU time."""

    def __init__(self, folder, corner, log, step=STEP):
        self.folder = Path(folder)
        self.corner = corner
        self.log = log
        self.step = step
        self.cpu = 0.0

    def run(self, name, lines, tight=False, retries=True, expected=()):
        """Runs a deck; with `retries` a stalled time step gets more tries.

        The default charge tolerance (10 fC) is far above the charge on a
        kit cell's inner node or a floating switch node, and the step can
        stall at a source corner after a long quiet spell. Tighter
        tolerances cure most such stalls and cause a few others. A stall on
        a regenerating node (the injection run at ff, where the first pulse
        meets a crossing as samp rises) follows the 2 ps grid itself: the
        run at 1.9 ps passed where both tolerances stalled at 2 ps. Gear's
        method at 2 ps ran through such a stall (run/ffstall2), and the loop
        bench repeats its deck with it, so it comes second. Half the time
        step is the last try.
        """
        tightened = lines[:4] + [TIGHT] + lines[4:]
        first, second = (tightened, lines) if tight else (lines, tightened)

        def stepped(step):
            return [re.sub(rf"(?<=\s){re.escape(self.step)}(?=\s|$)", step, line)
                    if line.strip().startswith("tran ") else line for line in first]
        other_step, half_step = scaled_step(self.step, OTHER_STEP), scaled_step(self.step, HALF_STEP)
        other, finer = stepped(other_step), stepped(half_step)
        gear = [line.replace("method=trap", "method=gear") for line in first]
        attempts = [(first, None),
                    (gear, "Gear's method"),
                    (second, f"the {'default' if tight else 'tighter'} tolerances"),
                    (other, f"a {other_step} step"),
                    (finer, f"a {half_step} step")]
        for lines_now, change in attempts if retries else attempts[:1]:
            if change:
                self.log(f"{name}: the time step stalled; run again with {change}")
            try:
                return self._run(name, lines_now, expected)
            except FitError as error:
                if ("timestep too small" not in str(error).lower() or lines_now is finer
                        or not retries or starts_nowhere(error)):
                    raise

    def _run(self, name, lines, expected=()):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            text = sim.run_deck("\n".join(lines) + "\n", self.folder, name, expected=expected)
        except RuntimeError as error:
            raise FitError(str(error)) from None
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            used = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
            self.cpu += used
            self.log(f"  {name}: {used:.1f} CPU seconds")
        return text

    def raw(self, name):
        path = self.folder / name
        if not path.exists():
            raise FitError(f"{path}: the run wrote no waveforms")
        try:
            return netlist.read_raw(path)
        except netlist.NetlistError as error:
            raise FitError(str(error)) from None

    def figures(self, text, names, deck):
        found = dict(sim.figures(text))
        missing = [name for name in names if name not in found]
        if missing:
            raise FitError(f"{deck} printed no {', '.join(missing[:4])}")
        values = {name: found[name] for name in names}
        bad = [name for name, value in values.items() if not math.isfinite(value)]
        if bad:
            raise FitError(f"{deck} printed a value that is not finite for {', '.join(bad)}")
        return values


def starts_nowhere(error):
    """True when a run found no solution at its first time point, which no
    other step or tolerance has cured; the start itself must change."""
    return "initial timepoint" in str(error).lower()


def scaled_step(step, factor):
    """A time step as SPICE text, `factor` times the given one, in ps."""
    try:
        value = measure.spice_number(step)
    except (measure.MeasureError, ValueError, TypeError):
        raise FitError(f"time step {step!r} is not a number") from None
    if not (math.isfinite(value) and 0 < value < 1e-9):
        raise FitError(f"time step {step!r} is not a time step of the fit")
    return f"{value * factor * 1e12:.3g}p"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def bus(prefix, width):
    return " ".join(f"{prefix}{index}" for index in reversed(range(width)))


def levels(corner, prefix, value, width):
    return [f"V{prefix}{index} {prefix}{index} 0 {corner.level(bit)}"
            for index, bit in enumerate(bits(value, width))]


def pwl(points):
    """PWL source text from (time, value) points, repeated times dropped."""
    clean = [points[0]]
    for point in points[1:]:
        if point[0] > clean[-1][0] + 1e-16:
            clean.append(point)
    return "PWL(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in clean) + ")"


def code_lines(corner, prefix, width, schedule):
    """One PWL source a bit for codes that change at the given times."""
    lines = []
    for index in range(width):
        level = corner.vdd * ((schedule[0][1] >> index) & 1)
        points = [(0.0, level)]
        for when, code in schedule[1:]:
            new = corner.vdd * ((code >> index) & 1)
            if new != level:
                points += [(when, level), (when + CODE_EDGE, new)]
                level = new
        lines.append(f"V{prefix}{index} {prefix}{index} 0 {pwl(points + [(points[-1][0] + 1e-9, level)])}")
    return lines


TIGHT = ".options abstol=1e-14 vntol=1e-7 chgtol=1e-17"


def head(title, solver="klu", extra="", method="trap"):
    options = " ".join(word for word in (f"method={method}", solver, "rshunt=1e9", extra) if word)
    return [f"* {title}", ".include header.spice", ".include cells.spice", f".options {options}"]


# Options of a deck in which the running ring meets injection pulses and
# clocked samplers: the injection run here and the loop deck (bench/loop.py).
# Their operating points failed both gmin stepping tries and converged by
# source stepping at every corner of the CI run of commit 7dfdd3e, so they go
# straight there (the tt loop deck: 194 iterations in place of 2718, the
# same waveforms to the last bit). At ff both stalled at a 2 ps step where a
# sampler decides as p1 and n1 cross: the 40-fin ring devices carry about
# 100 uA, and a current tolerance of 1 pA was not met there. At 100 pA, a
# hundredth of the DAC's LSB current, the injection run passed, and the tt
# loop deck's crossings moved by 0.04 ps over its first 4 ns (run/injff,
# run/acct, by hand).
PULSED_RING = "gminsteps=0 abstol=1e-10"

# A free ring run at tt stalled at a 4 ps step with the default current
# tolerance and ran with 100 pA, so the ring runs take it above 2 ps. At 2 ps
# they keep the default, because the injection run at ff starts from the
# operating run's state and failed at its first time point from one 50 uV
# away (run/new3-ff-300).
FREE_RING = "abstol=1e-10"


def ring_options(step):
    larger = measure.spice_number(scaled_step(step, 1.0)) > measure.spice_number(STEP) * 1.01
    return FREE_RING if larger else ""


def ring_loads():
    """The ring's own loads, as in the ring bench."""
    return [
        "xsamp1 p1 n1 samp sign1 vdda 0 sampler",
        "xsamp2 p2 n2 samp sign2 vdda 0 sampler",
        "xdiv   p1 div_en fb vdda 0 divider",
        "xtapn  n1 vdda 0 tapload",
        "xout   p2 n2 clk_p clk_n vdda 0 outbuf",
        "* serializer clock input, one INVx8_ASAP7_75t_R gate and 10 fF of wire a side",
        ".subckt serializer_input in vdd vss",
        "Ngate_n vss in vss vss nmos_rvt l=20n nfin=24",
        "Ngate_p vdd in vdd vdd pmos_rvt l=20n nfin=24",
        "Cwire   in  vss {10f*cscale}",
        ".ends serializer_input",
        "xserp  clk_p vdda 0 serializer_input",
        "xsern  clk_n vdda 0 serializer_input",
    ]


def logic_inputs():
    """The logic's first flip-flops, as their inputs load the analog nets."""
    lines = ["* logic input flops on fb, early and the signs, clocked by the logic clock"]
    for net in ("fb", "early", "sign1", "sign2"):
        lines += [f"xin_{net} 0 vddd clk_logic {net} in_{net} DFFHQNx1_ASAP7_75t_R",
                  f"Cin_{net} in_{net} 0 {{cwire}}"]
    return lines


def reference_path():
    return [
        "* reference through the kit buffer, logic clock input",
        "xrefdrv 0 vddd ref_src ref_in BUFx2_ASAP7_75t_R",
        "xrefbuf ref_in ref vdda 0 refbuf",
        "xclkbuf 0 vddd ref clk_logic BUFx2_ASAP7_75t_R",
        f"xdtline ref {bus('dtc', 4)} {bus('dtf', 4)} dref vdda 0 dtline",
        "xpulser dref pw1 pw0 inj_en inj samp vdda 0 pulser",
    ]


def source_edges(corner, rises, high, stop):
    """Reference source rising at each time in rises (50 % points), high for `high`."""
    points = [(0.0, 0.0)]
    for rise in rises:
        start = rise - EDGE / 2
        points += [(start, 0.0), (start + EDGE, corner.vdd), (start + high, corner.vdd),
                   (start + high + EDGE, 0.0)]
    points.append((stop, 0.0))
    return f"Vref ref_src 0 {pwl(points)}"


def dac_instance():
    """The integral DAC with its code ports on nets of their own names."""
    return f"xdac   {' '.join(dac_code.ports())} ibias_dac vi vdda 0 dac"


def dac_sources(corner, code, skip=()):
    """One DC source a code port of the DAC at a code, less the ports in skip."""
    found = dac_code.levels(code)
    return [f"V{name} {name} 0 {corner.level(found[name])}" for name in dac_code.ports()
            if name not in skip]


def echo(name, expression):
    return [f"let {name} = {expression}", f"echo {name} = $&{name}"]


# ----------------------------------------------------------------------------
# Bias, DAC and pump at DC
# ----------------------------------------------------------------------------

def dc_blocks(bench):
    """vmid, the DAC transfer and pole, the pump currents and its filter.

    The DAC codes get one operating point each, because a sweep across the
    bit edges does not converge. The filter comes from the admittance between
    vmid and vp, so Cp includes the pump's drains and the ring's vp gates.
    """
    corner = bench.corner

    def circuit(code):
        # KLU left a DAC code's operating point singular at ff (on a switch's
        # inner node) where the default solver converges
        lines = head("bias, DAC, pump and filter at DC and small signal", solver="")
        lines += ["Vdda vdda 0 {vdd}", f"Vbias_en bias_en 0 {corner.level(1)}",
                  f"Vring_en ring_en 0 {corner.level(0)}", "Vinj inj 0 0",
                  f"Vcp_en cp_en 0 {corner.level(1)}", "Vup up 0 0", f"Vupb upb 0 {corner.level(1)}",
                  "Vdn dn 0 0", f"Vdnb dnb 0 {corner.level(1)}"]
        lines += dac_sources(corner, code) + levels(corner, "band", 16, BAND_BITS)
        lines += ["xbias  bias_en ibias_cp ibias_dac vmid vdda 0 bias",
                  dac_instance(),
                  "xcp    up upb dn dnb cp_en ibias_cp vmid vp vdda 0 cp",
                  f"xring  vp vi {bus('band', BAND_BITS)} inj ring_en p1 n1 p2 n2 vdda 0 ring",
                  "* test currents, and vp held through Rhold for the pump currents",
                  "Ivi  0 vi   dc 0 ac 0", "Ivp  0 vp   dc 0 ac 0", "Imid 0 vmid dc 0 ac 0",
                  "Vhold hold 0 0.35", "Rhold hold vp 1e12"]
        return lines

    def code_steps(codes):
        control = []
        state = dac_code.levels(codes[0])
        for code in codes:
            now = dac_code.levels(code)
            changes = [f"alter v{name} dc = {corner.level(level)}" for name, level in now.items()
                       if level != state[name]]
            state = now
            # the first code reads the first operating point
            control += changes + (["op"] if changes else []) + echo(f"vi_{code}", "v(vi)")
        return control

    # Each operating point from scratch goes through gmin stepping (0.75
    # CPU-s at tt). Nodesets from one operating point let most codes converge
    # in a few Newton steps, and a code that still fails falls back to gmin
    # stepping with the same answer, so the codes are split at SPLIT_CODE and
    # each part starts from the operating point at its upper end. The small-
    # signal and pump runs stay at code 1023, as before.
    low_codes = [code for code in DAC_CODES if code <= SPLIT_CODE]
    high_codes = [code for code in DAC_CODES if code > SPLIT_CODE]
    low_lines = circuit(low_codes[0]) + nodesets(bench, "dc_nodesets_low", circuit(low_codes[-1]))
    high_lines = circuit(high_codes[0]) + nodesets(bench, "dc_nodesets_high", circuit(high_codes[-1]))

    control = [".control", "op", *echo("vmid", "v(vmid)")] + code_steps(low_codes)
    text = bench.run("dc_codes", low_lines + control + [".endc", ".end"])
    vmid = bench.figures(text, ["vmid"], "dc_codes")["vmid"]

    control = [".control", "op"] + code_steps(high_codes)

    # small signal: DAC output, then the two filter ports
    for frequency in POLE_HZ:
        control += ["alter @ivi[acmag] = 1", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                    *echo(f"zvi_re_{frequency:.0f}", "real(v(vi))"),
                    *echo(f"zvi_im_{frequency:.0f}", "imag(v(vi))"), "alter @ivi[acmag] = 0"]
    for port in ("vp", "mid"):
        control += [f"alter @i{port}[acmag] = 1", f"ac lin 1 {FILTER_HZ:.6e} {FILTER_HZ:.6e}"]
        for node in ("vp", "vmid"):
            control += [*echo(f"z_{node}_{port}_re", f"real(v({node}))"),
                        *echo(f"z_{node}_{port}_im", f"imag(v({node}))")]
        control.append(f"alter @i{port}[acmag] = 0")

    # pump currents at vp = vmid and 0.1 V either side; a sweep converges at
    # ff where single operating points of the switched pump do not
    control += ["alter @rhold[resistance] = 1e-3", f"let hold_low = {vmid:.6e} - 0.1",
                f"let hold_high = {vmid:.6e} + 0.1", "set hold_low = \"$&hold_low\"",
                "set hold_high = \"$&hold_high\""]
    states = {"idle": (0, 1, 0, 1), "up": (1, 0, 0, 1), "dn": (0, 1, 1, 0)}
    for name, (up, upb, dn, dnb) in states.items():
        control += [f"alter vup dc = {corner.level(up)}", f"alter vupb dc = {corner.level(upb)}",
                    f"alter vdn dc = {corner.level(dn)}", f"alter vdnb dc = {corner.level(dnb)}",
                    "dc vhold $hold_low $hold_high 0.1"]
        for index, offset_name in enumerate(("low", "mid", "high")):
            control += echo(f"ihold_{name}_{offset_name}", f"i(vhold)[{index}]")
    control += [".endc", ".end"]
    text += bench.run("dc_blocks", high_lines + control)

    names = (["vmid"] + [f"vi_{code}" for code in DAC_CODES]
             + [f"zvi_{part}_{frequency:.0f}" for frequency in POLE_HZ for part in ("re", "im")]
             + [f"z_{node}_{port}_{part}" for node in ("vp", "vmid") for port in ("vp", "mid")
                for part in ("re", "im")]
             + [f"ihold_{name}_{offset}" for name in states for offset in ("low", "mid", "high")])
    found = bench.figures(text, names, "dc_blocks")

    vi = [found[f"vi_{code}"] for code in DAC_CODES]
    poles = [measure.single_pole(frequency, complex(found[f"zvi_re_{frequency:.0f}"],
                                                    found[f"zvi_im_{frequency:.0f}"]))
             for frequency in POLE_HZ]
    if max(poles) > 1.1 * min(poles):
        raise FitError("the DAC output is not a single pole: "
                       + ", ".join(f"{pole / 1e6:.3f}" for pole in poles) + " MHz")

    def z(node, port):
        return complex(found[f"z_{node}_{port}_re"], found[f"z_{node}_{port}_im"])

    rp, cp = measure.filter_elements(z("vmid", "mid"), z("vmid", "vp"), z("vp", "mid"),
                                     z("vp", "vp"), FILTER_HZ)

    currents = {}
    for offset in ("low", "mid", "high"):
        idle = found[f"ihold_idle_{offset}"]
        # the hold source delivers what the pump sinks
        currents[offset] = (idle - found[f"ihold_up_{offset}"], found[f"ihold_dn_{offset}"] - idle)
    for offset, (up, down) in currents.items():
        if not (up > 0 and down > 0):
            raise FitError(f"pump currents at vp {offset}: up {up:.3e} A, down {down:.3e} A")
    up, down = currents["mid"]
    icp = (up + down) / 2
    spread = max(abs(a - b) / ((a + b) / 2) for a, b in currents.values())

    result = {
        "dac": {"code": list(DAC_CODES), "vi": vi, "pole_hz": float(np.mean(poles))},
        "cp": {"icp": icp, "rp": rp, "cp": cp, "vmid": found["vmid"], "mismatch": (up - down) / icp},
    }
    bench.log(f"vmid {found['vmid']:.4f} V, vi {vi[0]:.4f}-{vi[-1]:.4f} V, DAC pole "
              f"{result['dac']['pole_hz'] / 1e6:.3f} MHz")
    bench.log(f"pump up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA at vmid, mismatch within "
              f"{spread * 100:.2f} % over vmid +-0.1 V; Rp {rp / 1e3:.2f} kohm, Cp {cp * 1e15:.1f} fF")
    return result


# ----------------------------------------------------------------------------
# Ring table
# ----------------------------------------------------------------------------

RING_NODES = ("p1", "n1", "p2", "n2")


def ring_lines(corner, vi, vp, band, title, counting=False, extra=""):
    """Ring with its loads; vi and vp are bench sources at the blocks' DC levels.

    The DAC's output pole is near 2 MHz and vmid is a resistive divider, so
    neither moves within a ring run, and a source at the level that the
    blocks give in the DC run stands in for their outputs.
    """
    lines = head(title, extra=extra)
    enable = pwl([(0.0, 0.0), (20e-12, 0.0), (40e-12, corner.vdd)]) if counting else "0"
    lines += ["Vdda vdda 0 {vdd}", f"Vvi vi 0 {vi}", f"Vvp vp 0 {vp}",
              "Vinj inj 0 0", f"Vring_en ring_en 0 {corner.level(1)}", f"Vdiv_en div_en 0 {enable}",
              "Vsamp samp 0 0"]
    lines += [f"Vband{index} band{index} 0 {band[index]}" for index in range(BAND_BITS)]
    lines += [f"xring  vp vi {bus('band', BAND_BITS)} inj ring_en p1 n1 p2 n2 vdda 0 ring"]
    lines += ring_loads()
    return lines


def snapshot_at_rise(data, nodes=RING_NODES, lag=0.0):
    """Node voltages at the first point `lag` or more after the last rising
    p1-n1 crossing that leaves room for it, and the time since that crossing."""
    diff = data["v(p1)"] - data["v(n1)"]
    time_axis = data["time"]
    missing = [node for node in nodes if f"v({node})" not in data]
    if missing:
        raise FitError(f"the ring run saved no {', '.join(missing)}")
    rising = np.nonzero((diff[:-1] < 0) & (diff[1:] >= 0))[0]
    for before in rising[::-1]:
        crossing = time_axis[before] - diff[before] * (time_axis[before + 1] - time_axis[before]) \
            / (diff[before + 1] - diff[before])
        later = np.nonzero(time_axis >= crossing + lag)[0]
        if len(later):
            index = later[0]
            return ({node: float(data[f"v({node})"][index]) for node in nodes},
                    float(time_axis[index] - crossing))
    raise FitError("the ring did not oscillate")


def ring_bands(bench, dc):
    """Frequency of every band at code 512 from the bands of BAND_TABLE.

    Each measured band starts from the ring state at a rising crossing of
    the one before and is measured over its third period. The bands between
    come from a cubic in the band code through the measured ones: against
    all 32 bands measured at tt (run/fit-tt of the landed design), a cubic
    through these five came within 0.053 % of every band, under a fortieth
    of a band step, which the band search and the operating band pick
    cannot see.
    """
    corner = bench.corner
    vi = dict(zip(DAC_CODES, dc["dac"]["vi"]))
    band_levels = [f"{{floor(band/{1 << index})%2*vdd}}" for index in range(BAND_BITS)]
    lines = [".param band=0 ic_p1={vdd} ic_n1=0 ic_p2={vdd/2} ic_n2={vdd/2}",
             f".param vi_level={vi[MID_CODE]:.6f}"]
    lines = ring_lines(corner, "{vi_level}", f"{dc['cp']['vmid']:.6f}", band_levels,
                       "ring bands at DAC code 512", extra=ring_options(bench.step)) + lines
    lines += [".ic " + " ".join(f"v({node})={{ic_{node}}}" for node in RING_NODES)]

    # the measured bands at code 512, then the middle band again at the band
    # search's code
    runs = [(band, MID_CODE, f"band_{band}") for band in BAND_TABLE]
    runs.append((BAND_TABLE[len(BAND_TABLE) // 2], SEARCH_CODE, "band_search"))
    control = [".control", "set filetype=binary", "set stop_time = 2.2n"]
    for band, code, name in runs:
        control += [f"alterparam band = {band}", f"alterparam vi_level = {vi[code]:.6f}", "reset",
                    f"tran {bench.step} $stop_time 0 {bench.step}",
                    f"write {name}.raw v(p1) v(n1) v(p2) v(n2)",
                    # next start: the state after the last rising crossing,
                    # and 3.3 periods of this band, which hold three rising
                    # crossings of the faster band above
                    "let diff = v(p1) - v(n1)",
                    "let last = length(diff) - 1",
                    "let rising = (diff[0,$&last - 1] lt 0) and (diff[1,$&last] ge 0)",
                    "let index = vector($&last)",
                    "let final = vecmax(rising * index)",
                    "let before = vecmax(rising * index * (index lt final))",
                    "let period = time[$&final] - time[$&before]",
                    "let stop = 3.3 * period",
                    "set stop_time = \"$&stop\""]
        for node in RING_NODES:
            control += [f"let start_{node} = v({node})[$&final + 1]",
                        f"alterparam ic_{node} = $&start_{node}"]
        control.append("destroy all")
    control += [".endc", ".end"]
    bench.run("ring_bands", lines + control)

    measured, snapshots, stage2 = [], {}, []
    for band in BAND_TABLE:
        data = bench.raw(f"band_{band}.raw")
        frequency, _ = measure.ring_frequency(data["time"], data["v(p1)"] - data["v(n1)"],
                                              skip=1 if band == BAND_TABLE[0] else 0, periods=1)
        measured.append(frequency)
        snapshots[band], _ = snapshot_at_rise(data)
        stage2.append(measure.sign_at_rises(data["time"], data["v(p1)"] - data["v(n1)"],
                                            data["v(p2)"] - data["v(n2)"]))
    if len(set(stage2)) != 1:
        raise FitError("the sign of p2-n2 at a rising p1-n1 crossing differs between bands")
    band_hz = band_curve(BAND_TABLE, measured, 1 << BAND_BITS)
    data = bench.raw("band_search.raw")
    search, _ = measure.ring_frequency(data["time"], data["v(p1)"] - data["v(n1)"], periods=1)
    search_ratio = search / measured[len(BAND_TABLE) // 2]
    bench.log("measured bands (GHz): " + " ".join(f"{band}:{value / 1e9:.4f}"
                                                  for band, value in zip(BAND_TABLE, measured))
              + f"; band {BAND_TABLE[len(BAND_TABLE) // 2]} runs {search_ratio:.4f} times faster at "
              f"code {SEARCH_CODE}")
    bench.log("bands (GHz): " + " ".join(f"{value / 1e9:.3f}" for value in band_hz))
    return band_hz, snapshots, stage2[0] > 0, search_ratio


def band_curve(bands, frequencies, count):
    """Every band's frequency from a cubic through the measured bands.

    Measured bands keep their own value. The curve must rise from band to
    band, or the band search would not be a search.
    """
    if len(bands) != len(frequencies) or len(bands) < 4:
        raise FitError(f"band table: {len(frequencies)} frequencies for {len(bands)} bands, 4 needed")
    if not all(math.isfinite(value) and value > 0 for value in frequencies):
        raise FitError("band table: a measured frequency is not positive")
    coefficients = np.polyfit(bands, frequencies, 3)
    table = [float(np.polyval(coefficients, band)) for band in range(count)]
    for band, value in zip(bands, frequencies):
        table[band] = float(value)
    if not np.all(np.diff(table) > 0):
        raise FitError("band table: the frequency does not rise with the band code")
    return table


def searched_band(band_hz, band, entry, target):
    """Band that the model's band search picks once band's curve is measured.

    The model holds the measured band's own curve and the other bands as
    the table scaled by that curve's rise from MID_CODE to SEARCH_CODE, and
    the logic keeps the nearer of the two bands about the target.
    """
    codes, hertz = list(entry["code"]), list(entry["hz"])
    if MID_CODE not in codes or SEARCH_CODE not in codes:
        raise FitError(f"the operating run holds no frequency at codes {MID_CODE} and {SEARCH_CODE}")
    at_search = hertz[codes.index(SEARCH_CODE)]
    ratio = at_search / hertz[codes.index(MID_CODE)]
    candidates = {index: value * ratio for index, value in enumerate(band_hz)}
    candidates[band] = at_search
    return min(candidates, key=lambda index: (abs(candidates[index] - target), index))


def nearest_start(snapshots, band):
    """Ring state of the measured band nearest the given one."""
    return snapshots[min(snapshots, key=lambda measured: abs(measured - band))]


def operating_band(band_hz, target, search_ratio):
    """Band whose frequency at the band search's code is nearest the target.

    The table is taken at code 512, and the logic's band search counts at
    SEARCH_CODE, where the middle band ran search_ratio times faster.
    """
    if len(band_hz) < 2 or not search_ratio > 0:
        raise FitError("the band table needs at least two bands and a positive search ratio")
    return measure.nearest_index([value * search_ratio for value in band_hz], target)


# code, vp offset, settling periods and measured periods of each segment;
# the first segment's settling is at least START_SETTLE
SEGMENTS = [(MID_CODE, 0.0, 5, 3), (MID_CODE, VP_STEP, 2, 2), (MID_CODE, -VP_STEP, 2, 2),
            (MID_CODE, VP_STEP, 2, 2), (0, 0.0, 2, 2), (640, 0.0, 3, 2), (768, 0.0, 2, 2),
            (896, 0.0, 2, 2), (1023, 0.0, 3, 2)]
# The band-leg bias node has a time constant of a few ns and is kicked when
# a run starts, so the ring reads fast inside its first 3.2 ns.
START_SETTLE = 3.5e-9
LATER_START  = 0.35        # second start of the injection run, in periods after a crossing
BIAS_NODES   = ("xring.vband",) + tuple(f"xring.gate{index}" for index in range(BAND_BITS))


def ring_operating(bench, dc, band, start, band_hz, target, segments=SEGMENTS):
    """Ring frequency at the DAC codes and on vp in one band, in one run.

    vi and vp step between segments of the run, so the band-leg bias keeps
    settling from one segment to the next instead of being kicked by a new
    start. Kvp is taken from two +20 mV segments around the -20 mV one, which
    cancels a slow drift. The divider counts here, as in the loop: its tap
    then loads p1 more than with div_en low, and the ring runs about 1.6 %
    slower than in the band table.
    """
    corner = bench.corner
    period = 1.0 / band_hz
    vi = dict(zip(DAC_CODES, dc["dac"]["vi"]))
    vmid = dc["cp"]["vmid"]
    code, dvp, settle, periods = segments[0]
    segments = [(code, dvp, max(settle, math.ceil(START_SETTLE / period)), periods)] + list(segments[1:])

    bounds, vi_points, vp_points = [], [], []
    now = 0.0
    for code, dvp, settle, periods in segments:
        vi_points.append((now, vi[code]))
        vp_points.append((now, vmid + dvp))
        # the divider's load makes the period up to 2 % longer than the band's
        now += (settle + periods + 1.3) * period
        bounds.append(now)

    def steps(points):
        shaped = [points[0]]
        for when, value in points[1:]:
            shaped += [(when, shaped[-1][1]), (when + CODE_EDGE, value)]
        return pwl(shaped + [(now + 1e-9, shaped[-1][1])])

    band_levels = [corner.level(bit) for bit in bits(band, BAND_BITS)]
    name = f"operating_{band}"
    lines = ring_lines(corner, steps(vi_points), steps(vp_points), band_levels,
                       f"ring band {band} over DAC codes and vp", counting=True,
                       extra=ring_options(bench.step))
    lines += [".ic " + " ".join(f"v({node})={value:.5f}" for node, value in start.items())]
    saved = " ".join(f"v({node})" for node in RING_NODES + BIAS_NODES)
    lines += [".control", "set filetype=binary", f"tran {bench.step} {now + 0.37e-12:.6e} 0 {bench.step}",
              f"write {name}.raw {saved}", ".endc", ".end"]
    bench.run(name, lines)

    data = bench.raw(f"{name}.raw")
    edges = measure.crossings(data["time"], data["v(p1)"] - data["v(n1)"], 0.0, "rise")
    values = []
    begin = 0.0
    for (code, dvp, settle, periods), end in zip(segments, bounds):
        values.append(measure.segment_frequency(edges, begin, end, settle * period, periods))
        begin = end

    hz = {}
    for (code, dvp, _, _), value in zip(segments, values):
        if dvp == 0.0:
            hz[code] = value
    plus = [value for (code, dvp, _, _), value in zip(segments, values) if dvp > 0]
    minus = [value for (code, dvp, _, _), value in zip(segments, values) if dvp < 0]
    kvp = (np.mean(plus) - np.mean(minus)) / (2 * VP_STEP)
    codes = sorted(hz)
    null = measure.null_code(codes, [hz[code] for code in codes], target, DAC_CODES, dc["dac"]["vi"])
    # three periods at the end of the first segment, for the samplers, and
    # the settled state there, bias nodes included, for the injection run
    first_end = bounds[0]
    window = (data["time"] > first_end - 3 * period) & (data["time"] < first_end)
    waves = {node: data[f"v({node})"][window] for node in RING_NODES}
    waves["time"] = data["time"][window]
    waves["period"] = 1.0 / hz[MID_CODE]
    settled = {key: value[window] for key, value in data.items() if key != "time"}
    settled["time"] = data["time"][window]
    # A start right at a crossing left the injection run's first time point
    # without a solution at ff, so it starts a tenth of a period later, or
    # LATER_START of a period later where that start has none either.
    waves["starts"] = [snapshot_at_rise(settled, RING_NODES + BIAS_NODES, lag=lag * period)
                       for lag in (0.1, LATER_START)]
    return {"band": band, "code": codes, "hz": [hz[code] for code in codes],
            "vi": [vi[code] for code in codes], "kvp": float(kvp), "code_null": null}, waves


# ----------------------------------------------------------------------------
# Reference path
# ----------------------------------------------------------------------------

SHORT   = 0.8e-9   # low time before an edge, where the fine node has settled
SETTLED = 0.5e-12  # largest change of the fine range from SHORT to half a period
PRIME   = 0.2e-9   # high time of a priming edge, long enough to pass the fine node at ss
GAP     = 0.1e-9   # low time before a priming edge


def path_lines(corner, title, loads=True):
    """Reference path from the kit buffer; with its real loads when `loads`.

    The run starts from zero with the supplies ramped, because the delay
    line's select inverters and the PFD's dynamic nodes leave the operating
    point without a unique solution. The ring is stopped; only its switch
    gate loads inj. Without `loads` the pulser alone loads the delay line.
    """
    ramp = pwl([(0.0, 0.0), (50e-12, corner.vdd)])
    lines = head(title)
    lines += [f"Vdda vdda 0 {ramp}", f"Vddd vddd 0 {ramp}", f"Vinj_en inj_en 0 {corner.level(1)}"]
    lines += ["xrefdrv 0 vddd ref_src ref_in BUFx2_ASAP7_75t_R",
              "xrefbuf ref_in ref vdda 0 refbuf",
              f"xdtline ref {bus('dtc', 4)} {bus('dtf', 4)} dref vdda 0 dtline",
              "xpulser dref pw1 pw0 inj_en inj samp vdda 0 pulser"]
    if loads:
        lines += [f"Vring_en ring_en 0 {corner.level(0)}", "Vvp vp 0 {vdd/2}", "Vvi vi 0 {vdd/2}",
                  "Vfbq fb 0 0"]
        lines += levels(corner, "band", 16, BAND_BITS)
        lines += ["xclkbuf 0 vddd ref clk_logic BUFx2_ASAP7_75t_R",
                  f"xring vp vi {bus('band', BAND_BITS)} inj ring_en p1 n1 p2 n2 vdda 0 ring",
                  "xsamp1 p1 n1 samp sign1 vdda 0 sampler",
                  "xsamp2 p2 n2 samp sign2 vdda 0 sampler",
                  "xpfd ref fb up upb dn dnb early vdda 0 pfd"]
    else:
        # Only dref is read here. The pulser's outputs carry the gates they
        # drive in the loop, as the delay-line bench does.
        lines += ["* gates that inj and samp drive: the switch, and two samplers' clock devices",
                  "Nswitch 0 inj 0 0 nmos_rvt l=150n nfin=1",
                  "Nsamp_tail 0 samp 0 0 nmos_lvt l=20n nfin=16",
                  "Nsamp_reset vdda samp vdda vdda pmos_lvt l=20n nfin=4"]
    return lines


def edge_run(bench, name, slots, delays, loads, low, prime=True, retry=True):
    """A priming edge and a measured edge for each code setting.

    The first rising edge after a delta-T code change runs up to 2.7 ps off
    the steady delay, and a rising edge soon after a fall runs early because
    the weakly driven fine node has not settled (7 ps early after 0.8 ns of
    low at ss). So the codes change while the source is high after the last
    measured edge, a short priming pulse passes, and the measured edge
    follows `low` (one value, or one a setting) after it; without `prime`
    only the first setting gets a priming edge. slots holds (dtc, dtf, pw) and delays the expected
    source-to-dref delay.
    """
    corner = bench.corner
    points = [(0.0, 0.0)]
    measured, changes = [], []
    now = 0.3e-9

    def pulse(rise, high):
        points.extend([(rise - EDGE / 2, 0.0), (rise + EDGE / 2, corner.vdd),
                       (rise + high + EDGE / 2, corner.vdd), (rise + high + 3 * EDGE / 2, 0.0)])
        return rise + high + EDGE

    lows = low if isinstance(low, list) else [low] * len(delays)
    for delay, wait in zip(delays, lows):
        fall = pulse(now, PRIME) if prime or not measured else now
        now = fall + wait
        measured.append(now)
        change = now + EDGE / 2 + 1.05 * delay + 0.1e-9
        changes.append(change)
        now = pulse(now, change + 30e-12 - now) + GAP
    stop = now + 0.37e-12
    lines = path_lines(corner, f"reference path, {len(slots)} code settings", loads)
    lines.append(f"Vref ref_src 0 {pwl(points + [(stop + 1e-9, 0.0)])}")
    for prefix, width, position in (("dtc", 4, 0), ("dtf", 4, 1), ("pw", 2, 2)):
        schedule = [(0.0, slots[0][position])] + [(when, slot[position])
                                                  for when, slot in zip(changes, slots[1:])]
        lines += code_lines(corner, prefix, width, schedule)
    lines += [".control", "set filetype=binary", "save v(ref_in) v(ref) v(dref) v(inj) v(samp)",
              f"tran {bench.step} {stop:.6e} 0 {bench.step} uic", f"write {name}.raw", ".endc", ".end"]
    # The delay line alone, its outputs lightly loaded, has mostly stalled
    # with the default tolerances. A stall that both tolerances meet sits at
    # one source corner of one schedule, so a stalled run is first repeated
    # with every low phase 37 ps longer, and only then with other settings.
    try:
        bench.run(name, lines, tight=not loads, retries=not retry)
    except FitError as error:
        if not retry or "timestep too small" not in str(error).lower():
            raise
        bench.log(f"{name}: the time step stalled; run again with the low phases 37 ps longer")
        longer = [wait + 37e-12 for wait in lows]
        return edge_run(bench, name, slots, delays, loads, longer, prime, retry=False)

    data = bench.raw(f"{name}.raw")
    time_axis = data["time"]
    half = corner.vdd / 2
    edges = {node: (measure.crossings(time_axis, data[f"v({node})"], half, "rise"),
                    measure.crossings(time_axis, data[f"v({node})"], half, "fall"))
             for node in ("ref_in", "ref", "dref", "inj", "samp")}
    result = []
    for rise, change in zip(measured, changes):
        # the edge has left the line and the pulse has ended
        if np.interp(change, time_axis, data["v(dref)"]) < 0.95 * corner.vdd:
            raise FitError(f"{name}: dref is not high at the code change at {change * 1e9:.3f} ns")
        if np.interp(change, time_axis, data["v(inj)"]) > 0.05 * corner.vdd:
            raise FitError(f"{name}: the pulse has not ended at the code change at {change * 1e9:.3f} ns")
        inj = measure.single_pulse(*edges["inj"], rise, change)
        result.append({"ref_in": measure.first_after(edges["ref_in"][0], rise, change) - rise,
                       "ref": measure.first_after(edges["ref"][0], rise, change) - rise,
                       "dref": measure.first_after(edges["dref"][0], rise, change) - rise,
                       "centre": (inj[0] + inj[1]) / 2 - rise, "width": inj[1] - inj[0],
                       "samp": measure.first_after(edges["samp"][0], rise, change) - rise})
    return result


TABLE_CODES = (0, 1, 2, 4, 8, 15)   # each bit alone, and the full code


def code_table(delays, additive):
    """16-code delay table from the delays at TABLE_CODES, relative to code 0.

    Codes measured keep their own delay. With `additive` (sections in
    series) the others are the sum of their bits' delays; without it (loads
    in parallel, whose delay follows their total capacitance, so the code's
    value) they are interpolated in the code's value. Returns the table and
    the full code's measured delay less the sum of its bits.
    """
    if len(delays) != len(TABLE_CODES):
        raise FitError(f"code table: {len(delays)} delays for {len(TABLE_CODES)} codes")
    measured = [delay - delays[0] for delay in delays]
    bits = [measured[TABLE_CODES.index(1 << bit)] for bit in range(4)]
    if additive:
        table = [measured[TABLE_CODES.index(code)] if code in TABLE_CODES
                 else sum(bits[bit] for bit in range(4) if code >> bit & 1) for code in range(16)]
    else:
        table = [float(value) for value in np.interp(range(16), TABLE_CODES, measured)]
    return table, measured[-1] - sum(bits)


def table_slots():
    """Code settings (dtc, dtf) of the table run, in their order.

    Code 8/0 closes the coarse half and opens the fine one. Measured in
    both, it repeated within 0.002 ps at tt; with 15/0 before it, its edge
    keeps the history that the fine half's first edge had.
    """
    coarse = [code for code in TABLE_CODES if code != 8] + [8]
    return [(code, 0) for code in coarse] + [(8, code) for code in TABLE_CODES if code]


def table_delays(slots, delays):
    """Delays at TABLE_CODES of the coarse half (fine 0) and the fine half (coarse 8)."""
    if len(slots) != len(delays):
        raise FitError(f"code table run: {len(delays)} delays for {len(slots)} code settings")
    found = dict(zip(slots, delays))
    try:
        return ([found[(code, 0)] for code in TABLE_CODES],
                [found[(8, code)] for code in TABLE_CODES])
    except KeyError as error:
        raise FitError(f"code table run: no delay at code {error.args[0]}") from None


def reference_timing(bench):
    """refbuf delay, pulse widths and centre, samp edge and the delta-T tables.

    The widths and the buffer delays come from the path with all its loads.
    The code tables are differences of the delay line's output edge, taken
    with the pulser as its load and with each measured edge far enough after
    the last fall for the fine node to have settled as it has in the loop;
    the pulser's own delay from dref to the pulse centre does not depend on
    the code. The pulse centre itself comes from the injection run.
    """
    corner = bench.corner
    target = corner.ndiv * corner.fref[1]

    # The widths and the buffer delays do not depend on the fine node's
    # settling, and a pulse-width change leaves no first-edge error, so this
    # run leaves a shorter low phase and primes only its first edge.
    slots = [(0, 0, pw) for pw in range(4)]
    full = edge_run(bench, "timing_widths", slots, [0.5e-9] * 4, loads=True, low=SHORT,
                    prime=False)
    widths = [entry["width"] for entry in full]
    pw_codes = [measure.nearest_index(widths, 0.25 / (corner.ndiv * fref)) for fref in corner.fref]
    pw_code = pw_codes[-1]
    chosen = full[pw_code]

    # Where the fine node settles within SHORT the table takes the shorter low
    # phase; elsewhere (ss) it needs the loop's own half period before each
    # edge. The fine range at both low times decides, because the fine table
    # is the part that a slow fine node moves most.
    half = 0.5 / corner.fref[1]
    probe = edge_run(bench, "timing_probe", [(8, 0, pw_code), (8, 15, pw_code)] * 2,
                     [2 * full[0]["dref"]] * 4, loads=False, low=[SHORT, SHORT, half, half])
    settling = ((probe[3]["dref"] - probe[2]["dref"]) - (probe[1]["dref"] - probe[0]["dref"]))
    low = SHORT if abs(settling) < SETTLED else half
    bench.log(f"fine range {settling * 1e12:+.3f} ps longer after half a period of low than after "
              f"{SHORT * 1e9:.1f} ns; the code table leaves {low * 1e9:.2f} ns")

    # Both halves of the line are binary, so the run measures each bit alone
    # and the full code. The coarse sections add their delays in series, so
    # a coarse code is the sum of its bits; the fine loads add gate
    # capacitance, whose delay bends with the total, so a fine code is
    # interpolated in its value. Against the 16 codes of each half measured
    # at the three corners in the CI run of commit 7dfdd3e, the coarse sums
    # came within 0.11 ps and the fine interpolation within 0.03 ps (the
    # sum of the fine bits missed by up to 0.39 ps at ff). The full code's
    # difference from the sum of its bits is printed. Each slot waits for
    # its edge by a delay expected from the typical corner's steps (16 and
    # 1.3 ps at a 190 ps base), scaled by the base delay here and rounded
    # up; the run checks that every edge was out.
    codes = table_slots()
    scale = full[0]["dref"] / 0.19e-9
    delays = [full[0]["dref"] + (18e-12 * c + 1.5e-12 * f) * scale for c, f in codes]
    table = edge_run(bench, "timing_codes", [(c, f, pw_code) for c, f in codes], delays,
                     loads=False, low=low)
    coarse_delays, fine_delays = table_delays(codes, [entry["dref"] for entry in table])
    coarse, coarse_error = code_table(coarse_delays, True)
    fine, fine_error = code_table(fine_delays, False)
    step_coarse = coarse[15] / 15
    step_fine = fine[15] / 15
    if not (step_coarse > 0 and step_fine > 0):
        raise FitError(f"delta-T steps add no delay: coarse {step_coarse:.3e} s, fine {step_fine:.3e} s")

    bench.log("pulse widths (ps): " + " ".join(f"{value * 1e12:.2f}" for value in widths)
              + ", pw " + "/".join(str(code) for code in pw_codes) + " nearest a quarter period at "
              + "/".join(f"{corner.ndiv * fref / 1e9:.2f}" for fref in corner.fref) + " GHz")
    bench.log(f"refbuf {chosen['ref'] * 1e12:.2f} ps, pulse centre {chosen['centre'] * 1e12:.2f} ps and "
              f"samp {chosen['samp'] * 1e12:.2f} ps after the source edge at code 0/0; coarse step "
              f"{step_coarse * 1e12:.2f} ps, fine step {step_fine * 1e12:.3f} ps; code 15 is "
              f"{coarse_error * 1e12:+.3f} ps (coarse) and {fine_error * 1e12:+.3f} ps (fine) from the sum "
              "of its bits")
    return {
        "refbuf": {"delay": chosen["ref"]},
        "pulser": {"pw_code": pw_code, "pw_codes": pw_codes, "width": widths},
        "dtline": {"centre0": chosen["centre"], "coarse": coarse, "fine": fine,
                   "fine_per_coarse": step_coarse / step_fine},
        "buffer": chosen["ref_in"],
        # expected pulse centre with a settled fine node: the table run's
        # dref at code 0/0 plus the pulser's delay from dref to the centre
        "aim": [table[0]["dref"] + entry["centre"] - entry["dref"] for entry in full],
    }


# ----------------------------------------------------------------------------
# Samplers
# ----------------------------------------------------------------------------

CROSS_AT    = 0.25e-9   # replayed crossing in each trial
REPLAY_STEP = 6e-12     # the ring waveform is smooth; fewer breakpoints keep trials short
WINDOW      = 10e-12    # nominal search either side of the first guess
STEPS       = 7
SEED_STEPS  = 6
SEED_SPAN   = 12e-12
# Where the balance has lain: 4.1-5.4 ps after the first guess over the
# corners, and seeds within 4.7 ps of the nominal sampler (ff). Each range
# lies on the grid of its full search, so a balance inside gives the full
# search's answer in fewer trials; an end that never moves sends the search
# over the full window.
NEAR        = (3.4375e-12, 5.9375e-12)
SEED_NEAR   = (-6e-12, 6e-12)
# A trial is decided when the latch outputs lie at least 0.85 vdd apart and
# sign1 lies within a tenth of vdd of the rail that they give (latch outputs
# can overshoot the rails by about 5 %).
DONE        = 0.43
HALTED      = ("doAnalyses: pause requested", "tran simulation interrupted")


def sampler_devices(cells_text):
    """Instance names of the transistors in the sampler subcircuit."""
    names, inside = [], False
    for line in cells_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "sampler"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("n"):
            names.append(keyword)
    if not names:
        raise FitError("no transistor found in the sampler subcircuit")
    return names


def decided_source(vdd):
    """Source on node done, positive once the p1/n1 sampler and sign1 agree."""
    return (f"Bdone done 0 V = (v(xsamp1.outp) - v(xsamp1.outn)) * (v(sign1) - {vdd / 2:.4f})")


def decided_stop(vdd):
    return f"stop when v(done) > {DONE * vdd ** 2:.5f}"


def replay(waves, centre, node):
    """PWL of a recorded ring node, its crossing at `centre` moved to CROSS_AT."""
    grid = np.arange(waves["time"][0], waves["time"][-1], REPLAY_STEP)
    values = np.interp(grid, waves["time"], waves[node])
    shifted = grid - centre + CROSS_AT
    keep = shifted > 0
    points = [(0.0, float(values[keep][0]))]
    points += [(float(t), float(v)) for t, v in zip(shifted[keep], values[keep])]
    return pwl(points)


def nodesets(bench, name, lines):
    """.nodeset lines from one operating point of a deck.

    Every trial of a bisection repeats the operating point; started from
    these values it converges in a few Newton steps, where gmin stepping
    from scratch takes about a thousand.
    """
    bench.run(name, lines + [".control", "op", "set filetype=binary", f"write {name}.raw",
                             ".endc", ".end"])
    data = bench.raw(f"{name}.raw")
    found = []
    for key, values in data.items():
        if key.startswith("v(") and key.endswith(")") and "#" not in key:
            found.append(f".nodeset {key}={float(values[0]):.6f}")
    if not found:
        raise FitError(f"{name}: the operating point holds no node voltage")
    return found


def near_steps(window, steps, near):
    """Steps that bisect `near` down to the cell of a search over +-window in `steps` steps.

    near holds offsets from the search's centre and must lie inside the
    window on its grid, with a power of two cells between its ends.
    """
    cell = 2 * window / 2 ** steps
    start = (near[0] + window) / cell
    count = (near[1] - near[0]) / cell
    if not -window <= near[0] < near[1] <= window:
        raise FitError(f"search range {near[0]:.3e} to {near[1]:.3e} s is not inside +-{window:.3e} s")
    if abs(start - round(start)) > 1e-6 or abs(count - round(count)) > 1e-6:
        raise FitError(f"search range {near[0]:.3e} to {near[1]:.3e} s is off the {cell:.4e} s grid")
    whole = int(round(count))
    if whole < 2 or whole & (whole - 1):
        raise FitError(f"search range holds {count:.3f} cells, not a power of two")
    return whole.bit_length() - 1


def bisect(trial, low, high, steps, ends="both"):
    """Control lines that bisect the source edge between two expressions.

    trial(expression) runs one trial and sets `decided`. With ends "both"
    both ends are tried and a bracket that does not hold the balance counts
    in `misses`; with "low" only the low end is tried, for the decision
    there; with "none" at_low comes from an earlier search.
    """
    block = ["setplot const", f"let low = {low}", f"let high = {high}",
             "let start_low = low", "let start_high = high"]
    if ends in ("both", "low"):
        block += trial("low") + ["let at_low = decided"]
    if ends == "both":
        block += trial("high") + ["let at_high = decided",
                                  "if at_low eq at_high", "  let misses = misses + 1", "end"]
    block += ["let count = 0", f"while count lt {steps}", "  let middle = (low + high) / 2"]
    block += ["  " + line for line in trial("middle")]
    block += ["  if decided eq at_low", "    let low = middle", "  else",
              "    let high = middle", "  end", "  let count = count + 1", "end"]
    return block


def search(trial, tag, centre, window, steps, near, ends):
    """Bisection over `near` about the centre, repeated over +-window when an
    end of it never moved, as when the balance lies outside. Echoes edge_TAG."""
    def offset(value):
        return f"{centre} {'-' if value < 0 else '+'} {abs(value):.4e}"

    inner = near_steps(window, steps, near)
    block = bisect(trial, offset(near[0]), offset(near[1]), inner, "low" if ends == "both" else ends)
    block += ["if (low eq start_low) or (high eq start_high)", "  let wide = wide + 1"]
    block += ["  " + line for line in bisect(trial, offset(-window), offset(window), steps, ends)]
    block += ["end", "setplot const", *echo(f"edge_{tag}", "(low + high) / 2")]
    return block


def samplers(bench, waves, pw_code):
    """Decision instant against samp, and the offset over mismatch seeds.

    The samplers read the ring's own p1..n2 waveforms, recorded at the
    operating point and replayed onto their inputs, and samp comes from the
    real pulser driven through the kit buffer, loaded by both samplers. The
    edge of the pulser's source is bisected until the decision flips. Each
    trial starts from the operating point; a sample one reference period
    earlier moved the balance by under 0.1 ps at tt. The offset comes from
    SEEDS draws of DELVTRAND at vt_sigma on every device of the p1/n1
    sampler, at the rising crossing.
    """
    corner = bench.corner
    diff = waves["p1"] - waves["n1"]
    period = waves["period"]
    start = waves["time"][0] + period
    rise = measure.first_after(measure.crossings(waves["time"], diff, 0.0, "rise"), start, start + period)
    fall = measure.first_after(measure.crossings(waves["time"], diff, 0.0, "fall"), rise, rise + period)
    devices = sampler_devices((bench.folder / "cells.spice").read_text())
    half = corner.vdd / 2
    # 0.15 ns after the crossing left a trial near the balance unresolved at ss
    stop = CROSS_AT + 0.25e-9 + 0.37e-12

    decks = {}
    for kind, centre in (("rise", rise), ("fall", fall)):
        lines = head(f"samplers at a {kind} crossing")
        lines += ["Vdda vdda 0 {vdd}", f"Vinj_en inj_en 0 {corner.level(1)}",
                  f"Vsrc src 0 PULSE(0 {corner.vdd:.4f} 50p {EDGE:.3e} {EDGE:.3e} 1n 2n)",
                  "xrefdrv 0 vdda src dref BUFx2_ASAP7_75t_R",
                  "xpulser dref pw1 pw0 inj_en inj samp vdda 0 pulser",
                  "Nswitch 0 inj 0 0 nmos_rvt l=150n nfin=1",
                  "xsamp1 p1 n1 samp sign1 vdda 0 sampler",
                  "xsamp2 p2 n2 samp sign2 vdda 0 sampler",
                  "* synchroniser inputs of the logic",
                  "xsync1 0 vdda sign1 sync1 INVx1_ASAP7_75t_R",
                  "xsync2 0 vdda sign2 sync2 INVx1_ASAP7_75t_R"]
        lines += levels(corner, "pw", pw_code, 2)
        lines += [f"V{node} {node} 0 {replay(waves, centre, node)}" for node in RING_NODES]
        # the nodesets come from the deck without the stop condition's source
        decks[kind] = (lines + nodesets(bench, f"sampler_{kind}_op", lines)
                       + [decided_source(corner.vdd)])

    def trial(edge_expr):
        return [f"let edge = {edge_expr}",
                f"alter @vsrc[pulse] = [ 0 {corner.vdd:.4f} $&edge {EDGE:.3e} {EDGE:.3e} 1n 2n ]",
                f"tran {bench.step} {stop:.6e} 0 {bench.step}",
                "let last = length(time) - 1",
                "let decision = v(sign1)[$&last]",
                "set decision_text = \"$&decision\"",
                "setplot const", "destroy all",
                "let decision = $decision_text",
                f"if (decision gt {0.1 * corner.vdd:.4f}) and (decision lt {0.9 * corner.vdd:.4f})",
                "  let unresolved = unresolved + 1", "end",
                f"let decided = decision gt {half:.4f}"]

    results = {}
    for kind, lines in decks.items():
        control = [".control", "setplot const", "let unresolved = 0", "let misses = 0", "let wide = 0"]
        # samp delay from the source edge, then a first guess of the balance;
        # samp has risen long before the replayed crossing
        control += [f"tran {bench.step} {CROSS_AT:.6e} 0 {bench.step}",
                    f"meas tran samp_at when v(samp)={half:.4f} rise=1",
                    "let delay = samp_at - 50p - " + f"{EDGE / 2:.4e}",
                    "echo delay = $&delay", "set delay_text = \"$&delay\"", "setplot const",
                    "destroy all",
                    "setplot const", "let delay = $delay_text",
                    f"let guess = {CROSS_AT:.4e} - {EDGE / 2:.4e} - delay"]
        # A trial ends once its decision is made, 20 to 110 ps after samp at
        # tt, instead of running to its stop time. Where the latch resolves
        # against sign1 the condition never holds and the trial runs its full
        # length as before.
        control += [decided_stop(corner.vdd)]
        control += search(trial, "nominal", "guess", WINDOW, STEPS, NEAR, "both")
        if kind == "rise":
            control += [f"let sigma = {corner.vt_sigma:.5f}", "let nominal = (low + high) / 2"]
            for seed in range(1, SEEDS + 1):
                control += ["setplot const", f"setseed {seed}"]
                for device in devices:
                    control += ["let shift = sigma * sgauss(0)",
                                f"alter n.xsamp1.{device} delvtrand = $&shift"]
                control += search(trial, f"seed{seed}", "nominal", SEED_SPAN, SEED_STEPS, SEED_NEAR,
                                  "none")
        control += [*echo("unresolved_trials", "unresolved"), *echo("bracket_misses", "misses"),
                    *echo("wide_searches", "wide"), ".endc", ".end"]
        # the kit buffer's inner node stalls the step at ff with the default tolerances
        text = bench.run(f"sampler_{kind}", lines + control, tight=True, expected=HALTED)
        names = ["delay", "edge_nominal", "unresolved_trials", "bracket_misses", "wide_searches"]
        if kind == "rise":
            names += [f"edge_seed{seed}" for seed in range(1, SEEDS + 1)]
        found = bench.figures(text, names, f"sampler_{kind}")
        if found["unresolved_trials"] or found["bracket_misses"]:
            raise FitError(f"sampler at a {kind} crossing: {found['unresolved_trials']:.0f} trials "
                           f"unresolved, {found['bracket_misses']:.0f} searches missed their bracket")
        if found["wide_searches"]:
            bench.log(f"sampler at a {kind} crossing: {found['wide_searches']:.0f} searches went "
                      "over the full window")
        samp_at = found["edge_nominal"] + EDGE / 2 + found["delay"]
        results[kind] = CROSS_AT - samp_at
        if kind == "rise":
            offsets = [found[f"edge_seed{seed}"] - found["edge_nominal"] for seed in range(1, SEEDS + 1)]
            # a search that ran into its end did not bracket the balance point
            if max(abs(value) for value in offsets) > SEED_SPAN * (1 - 0.5 ** (SEED_STEPS - 1)):
                raise FitError("a mismatch seed moved the sampler beyond its search span: "
                               + ", ".join(f"{value * 1e12:.2f}" for value in offsets) + " ps")
            # spread about the nominal sampler, whose offset is zero by definition
            results["sigma"] = float(np.sqrt(np.mean(np.square(offsets))))
    bench.log(f"sampler decision after samp: {results['rise'] * 1e12:.3f} ps at a rising crossing, "
              f"{results['fall'] * 1e12:.3f} ps at a falling one; offset sigma "
              f"{results['sigma'] * 1e12:.3f} ps over {SEEDS} seeds")
    return results


# ----------------------------------------------------------------------------
# Injection, divider and PFD
# ----------------------------------------------------------------------------

def injection(bench, dc, timing, band, start, frequency, pw_code, fref, lag=0.0):
    """Share of a phase error that one pulse removes, the pulse timing with
    the ring running, and the divider delay.

    The ring runs at code 512 in the band of the high reference end with all
    its loads, the divider counting and the samplers clocked, and the real
    reference path places pulses at SHARE_ERRORS from rising crossings
    predicted from the operating run. Each pulse's error and the phase shift
    it leaves are read from the run itself: the crossings before and after a
    pulse are fitted with straight lines. The share is the slope of shift
    against error where the first two pulses leave no shift, which is where
    injection holds the ring. The later pulses, 22 to 34 ps off, give the
    shift of a large error, where the crossing sits near the pulse's edge
    and one pulse removes much less than the share of it (a 30 ps reference
    step is such an error). The pulse timing comes from the first two
    pulses, whose source edges follow the last fall by about the half period
    of the reference, as in the loop.
    """
    corner = bench.corner
    name = f"injection_{fref / 1e6:.0f}"
    period = 1.0 / frequency
    centre = timing["aim"][pw_code]
    vi = dc["dac"]["vi"][DAC_CODES.index(MID_CODE)]
    # Each pulse is expected to move the later crossings by about half its
    # error from the point 4 ps early, where the first landing found no shift.
    targets, moved = [], 0.0
    for crossing, error in zip(SHARE_CROSSINGS, SHARE_ERRORS):
        targets.append(crossing * period - lag + moved + error)
        moved += 0.5 * (error + 4e-12)
    # A source pulse much under 0.3 ns does not get through the delay
    # line's fine node at ss.
    rises = [0.03e-9] + [target - centre for target in targets]
    high = 0.25e-9
    stop = max(16 * period + 0.5e-9, (SHARE_CROSSINGS[-1] + 3.8) * period) + 0.37e-12
    enable = rises[1] - 0.1e-9

    band_levels = [corner.level(bit) for bit in bits(band, BAND_BITS)]
    lines = head(f"injection share and divider in band {band}", extra=PULSED_RING)
    lines += ["Vdda vdda 0 {vdd}", "Vddd vddd 0 {vdd}", f"Vvi vi 0 {vi:.6f}",
              f"Vvp vp 0 {dc['cp']['vmid']:.6f}", f"Vring_en ring_en 0 {corner.level(1)}",
              f"Vdiv_en div_en 0 {pwl([(0.0, 0.0), (20e-12, 0.0), (40e-12, corner.vdd)])}",
              "* the first reference edge only wakes the path; injection is enabled after it",
              f"Vinj_en inj_en 0 {pwl([(0.0, 0.0), (enable, 0.0), (enable + 20e-12, corner.vdd)])}",
              source_edges(corner, rises, high, stop + 1e-9)]
    lines += [f"Vband{index} band{index} 0 {level}" for index, level in enumerate(band_levels)]
    lines += levels(corner, "dtc", 0, 4) + levels(corner, "dtf", 0, 4)
    lines += levels(corner, "pw", pw_code, 2)
    lines += [f"xring  vp vi {bus('band', BAND_BITS)} inj ring_en p1 n1 p2 n2 vdda 0 ring"]
    lines += ring_loads() + reference_path()
    lines += ["xpfd   ref fb up upb dn dnb early vdda 0 pfd"] + logic_inputs()
    lines += [".ic " + " ".join(f"v({node})={value:.5f}" for node, value in start.items())]
    lines += [".control", "set filetype=binary", f"tran {bench.step} {stop:.6e} 0 {bench.step}",
              f"write {name}.raw v(p1) v(n1) v(inj) v(samp) v(fb) v(ref_in) v(ref)", ".endc", ".end"]
    # At ff the 2 ps step stalls on the first pulse with both tolerances and
    # the run passes at 1 ps. A damped trapezoidal rule (xmu 0.4) passed at
    # 2 ps but slowed the ring by about 0.3 %, so the pulses missed their
    # aim and the first two no longer bracketed the null.
    # The settled bias nodes shorten the run's start, but at ff the operating
    # point with them held found no solution at the first time point, so a
    # run that fails is repeated from the ring's four nodes alone.
    try:
        bench.run(name, lines)
    except FitError as error:
        if set(start) == set(RING_NODES):
            raise
        bench.log(f"{name}: no start from the settled bias nodes ({str(error).splitlines()[-1]}); "
                  "run again from the ring nodes alone")
        ring_start = ".ic " + " ".join(f"v({node})={start[node]:.5f}" for node in RING_NODES)
        lines = [ring_start if line.startswith(".ic ") else line for line in lines]
        bench.run(name, lines)

    data = bench.raw(f"{name}.raw")
    time_axis = data["time"]
    diff = data["v(p1)"] - data["v(n1)"]
    half = corner.vdd / 2
    edges = measure.crossings(time_axis, diff, 0.0, "rise")
    inj_rises = measure.crossings(time_axis, data["v(inj)"], half, "rise")
    inj_falls = measure.crossings(time_axis, data["v(inj)"], half, "fall")
    samp_rises = measure.crossings(time_axis, data["v(samp)"], half, "rise")
    errors, shifts, centres, samps = [], [], [], []
    for rise in rises[1:]:
        pulse = measure.single_pulse(inj_rises, inj_falls, rise, rise + 0.6e-9)
        middle = (pulse[0] + pulse[1]) / 2
        error, shift = measure.pulse_shift(edges, middle, period)
        errors.append(error)
        shifts.append(shift)
        centres.append(middle - rise)
        samps.append(measure.first_after(samp_rises, rise, rise + 0.6e-9) - middle)
    share, null_error = measure.injection_fit(errors[:SHARE_SMALL], shifts[:SHARE_SMALL])
    curve = sorted(zip(errors, shifts))

    # The first fb edge follows the release of the divider's reset; the
    # second is the count of 16 and is read.
    fb_rises = measure.crossings(time_axis, data["v(fb)"], half, "rise")
    if len(fb_rises) < 2:
        raise FitError(f"the divider gave {len(fb_rises)} fb edges in the injection run, 2 needed")
    counted = len(edges[(edges > fb_rises[-2]) & (edges <= fb_rises[-1])])
    if counted != corner.ndiv:
        raise FitError(f"{counted} ring periods between fb edges, {corner.ndiv} expected")
    delay = fb_rises[-1] - measure.last_before(edges, fb_rises[-1])
    from_fall = fb_rises[-1] - measure.last_before(measure.crossings(time_axis, diff, 0.0, "fall"),
                                                   fb_rises[-1])

    bench.log(f"{name}, band {band}, pw {pw_code}: errors (ps) " + " ".join(f"{value * 1e12:+.2f}" for value in errors)
              + ", shifts " + " ".join(f"{value * 1e12:+.3f}" for value in shifts)
              + f"; no shift at an error of {null_error * 1e12:+.2f} ps, share {share:.3f} there "
              f"(first {SHARE_SMALL} pulses)")
    bench.log("pulse centre with the ring running (ps): "
              + " ".join(f"{value * 1e12:.2f}" for value in centres)
              + f", against {timing['dtline']['centre0'] * 1e12:.2f} with it stopped and a short "
              f"low phase; samp after the centre "
              + " ".join(f"{value * 1e12:.2f}" for value in samps))
    bench.log(f"divider: fb {delay * 1e12:.2f} ps after a rising and {from_fall * 1e12:.2f} ps after "
              "a falling p1-n1 crossing")
    return {"fref": fref, "band": band, "pw_code": pw_code,
            "width": timing["pulser"]["width"][pw_code],
            "share": share, "null_error": null_error, "divider": float(delay),
            "curve_error": [float(error) for error, _ in curve],
            "curve_shift": [float(shift) for _, shift in curve],
            "centre": float(np.mean(centres[:SHARE_SMALL])),
            "samp_after_centre": float(np.mean(samps[:SHARE_SMALL]))}


def pfd_reset(bench, timing):
    """Overlap of up and dn when ref and fb arrive together.

    ref comes through the kit buffer and refbuf, fb through a kit buffer
    from a source moved by refbuf's own delay, so the two meet at the PFD
    within a ps or so; a larger skew is corrected by a second run. The pump
    and its bias are the load. The first edge pair sets the flops; the
    second, a reference period later, is read.
    """
    corner = bench.corner
    period = 1.0 / corner.fref[1]
    rises = [0.3e-9, 0.3e-9 + period]
    stop = rises[-1] + 0.25e-9 + 0.37e-12
    shift = timing["refbuf"]["delay"] - timing["buffer"]
    skew, up, dn = pfd_run(bench, rises, [rise + shift for rise in rises], stop, period)
    if abs(skew) > 2e-12:
        shift -= skew
        skew, up, dn = pfd_run(bench, rises, [rise + shift for rise in rises], stop, period)
    overlap = min(up[1], dn[1]) - max(up[0], dn[0])
    if not overlap > 0:
        raise FitError(f"up and dn do not overlap ({overlap * 1e12:.2f} ps)")
    bench.log(f"PFD: fb {skew * 1e12:+.2f} ps from ref at its inputs, up {(up[1] - up[0]) * 1e12:.2f} ps, "
              f"dn {(dn[1] - dn[0]) * 1e12:.2f} ps, overlap {overlap * 1e12:.2f} ps")
    return overlap


def pfd_run(bench, rises, shifted, stop, period):
    """fb minus ref at the PFD inputs, and the up and dn pulses, on the second edge pair."""
    corner = bench.corner
    ramp = pwl([(0.0, 0.0), (50e-12, corner.vdd)])
    lines = head("PFD overlap with ref and fb together")
    lines += [f"Vdda vdda 0 {ramp}", f"Vddd vddd 0 {ramp}", f"Vbias_en bias_en 0 {corner.level(1)}",
              f"Vcp_en cp_en 0 {corner.level(1)}",
              source_edges(corner, rises, period / 2, stop + 1e-9),
              source_edges(corner, shifted, period / 2, stop + 1e-9).replace("Vref ref_src", "Vfb fb_src"),
              "xrefdrv 0 vddd ref_src ref_in BUFx2_ASAP7_75t_R",
              "xrefbuf ref_in ref vdda 0 refbuf",
              "xfbdrv  0 vddd fb_src fb BUFx2_ASAP7_75t_R",
              "xpfd    ref fb up upb dn dnb early vdda 0 pfd",
              "xbias   bias_en ibias_cp ibias_dac vmid vdda 0 bias",
              "xcp     up upb dn dnb cp_en ibias_cp vmid vp vdda 0 cp",
              "* the DAC's reference diode takes the bias block's second copy",
              "Ndacdiode ibias_dac ibias_dac 0 0 nmos_lvt l=40n nfin=8",
              ".control", "set filetype=binary", "save v(ref) v(fb) v(up) v(dn)",
              f"tran {bench.step} {stop:.6e} 0 {bench.step} uic", "write pfd.raw", ".endc", ".end"]
    bench.run("pfd", lines)
    data = bench.raw("pfd.raw")
    time_axis = data["time"]
    half = corner.vdd / 2
    window = (rises[1], stop)
    ref = measure.first_after(measure.crossings(time_axis, data["v(ref)"], half, "rise"), *window)
    fb = measure.first_after(measure.crossings(time_axis, data["v(fb)"], half, "rise"), *window)
    up = measure.single_pulse(measure.crossings(time_axis, data["v(up)"], half, "rise"),
                              measure.crossings(time_axis, data["v(up)"], half, "fall"), *window)
    dn = measure.single_pulse(measure.crossings(time_axis, data["v(dn)"], half, "rise"),
                              measure.crossings(time_axis, data["v(dn)"], half, "fall"), *window)
    return fb - ref, up, dn


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def run(folder, corner_name, log, frefs=None, step=STEP):
    """Measures every block at the corner and writes folder/fit.json.

    The ring's operating points and the injection are measured at each
    reference end in frefs, both ends of the corner by default. Every
    transient run takes `step` as its largest time step.
    """
    scaled_step(step, 1.0)
    folder = Path(folder)
    sim.prepare(folder, corner_name, os.environ.get("SIGNOFF_HEADER"), None)
    cells = (Path(os.environ["SIGNOFF_NETLIST"]).read_text() if os.environ.get("SIGNOFF_NETLIST")
             else sim.cells_text(kit=False))
    (folder / "cells.spice").write_text(f".include {sim.kit_cells()}\n{cells}\n")
    corner = Corner(corner_name, (folder / "header.spice").read_text())
    bench = Bench(folder, corner, log, step)
    log(f"fit at {corner_name}: vdd {corner.vdd} V, {corner.temp} C, fref "
        f"{corner.fref[0] / 1e6:.1f}-{corner.fref[1] / 1e6:.1f} MHz, ndiv {corner.ndiv}, "
        f"largest step {step}")

    def spent(stage):
        log(f"{stage}: {bench.cpu - spent.last:.1f} CPU seconds")
        spent.last = bench.cpu
    spent.last = 0.0

    try:
        dc = dc_blocks(bench)
        spent("bias, DAC and pump")
        band_hz, starts, stage2_high, search_ratio = ring_bands(bench, dc)
        spent("ring bands")
        ends = sorted(frefs or corner.fref)
        operating, recorded = [], []
        for fref in ends:
            target = corner.ndiv * fref
            band = operating_band(band_hz, target, search_ratio)
            entry, waves = ring_operating(bench, dc, band, nearest_start(starts, band), band_hz[band],
                                          target)
            # The model scales the other bands by this band's own curve, so
            # its band search can settle next door; the run then moves there
            # once, so that the loop's band is a measured one.
            searched = searched_band(band_hz, band, entry, target)
            if searched != band:
                log(f"fref {fref / 1e6:.1f} MHz: the model's band search on band {band}'s curve "
                    f"picks band {searched}; operating run there")
                band = searched
                entry, waves = ring_operating(bench, dc, band, nearest_start(starts, band),
                                              band_hz[band], target)
            operating.append({"fref": fref, **entry})
            recorded.append(waves)
            log(f"fref {fref / 1e6:.1f} MHz: band {band}, "
                + " ".join(f"{code}:{value / 1e9:.4f}" for code, value in zip(entry["code"], entry["hz"]))
                + f" GHz, Kvp {entry['kvp'] / 1e6:.1f} MHz/V, null at code {entry['code_null']:.2f}")
        spent("ring operating points")
        timing = reference_timing(bench)
        spent("reference path")
        injections = []
        for point, waves in zip(operating, recorded):
            end = min(range(len(corner.fref)), key=lambda index: abs(corner.fref[index] - point["fref"]))
            pw_code = timing["pulser"]["pw_codes"][end]
            for index, (start, lag) in enumerate(waves["starts"]):
                try:
                    injections.append(injection(bench, dc, timing, point["band"], start,
                                                point["hz"][point["code"].index(MID_CODE)],
                                                pw_code, point["fref"], lag))
                    break
                except FitError as error:
                    if index + 1 == len(waves["starts"]) or not starts_nowhere(error):
                        raise
                    log(f"injection at {point['fref'] / 1e6:.0f} MHz: no solution at the first time "
                        f"point {lag * 1e12:.1f} ps after a crossing; start "
                        f"{waves['starts'][index + 1][1] * 1e12:.1f} ps after one")
        injected = injections[-1]
        spent("injection and divider")
        sampled = samplers(bench, recorded[-1], timing["pulser"]["pw_code"])
        spent("samplers")
        reset = pfd_reset(bench, timing)
        spent("PFD")
    except (measure.MeasureError, netlist.NetlistError) as error:
        raise FitError(str(error)) from None

    # The pulse centre comes from the injection run, where the ring runs as
    # in the loop and every pulse follows a long low phase; the widths run
    # has neither.
    dtline = dict(timing["dtline"], centre0=injected["centre"])
    aperture = (sampled["rise"] + sampled["fall"]) / 2
    result = {
        "corner": corner_name, "vdd": corner.vdd, "temp": corner.temp, "ndiv": corner.ndiv,
        "fref": corner.fref,
        "ring": {"band_hz": band_hz, "operating": operating, "inj_share": injected["share"],
                 "inj_null_error": injected["null_error"], "inj_curve_error": injected["curve_error"],
                 "inj_curve_shift": injected["curve_shift"],
                 "injection": [{"fref": end["fref"], "band": end["band"], "pw_code": end["pw_code"],
                                "width": end["width"], "inj_share": end["share"],
                                "inj_null_error": end["null_error"],
                                "inj_curve_error": end["curve_error"],
                                "inj_curve_shift": end["curve_shift"],
                                "centre": end["centre"], "samp_after_centre": end["samp_after_centre"]}
                               for end in injections],
                 "stage2_high_at_rise": bool(stage2_high)},
        "dac": dc["dac"],
        "cp": dc["cp"],
        "pfd": {"reset": reset},
        "divider": {"delay": injected["divider"]},
        "refbuf": timing["refbuf"],
        "pulser": timing["pulser"],
        "dtline": dtline,
        "sampler": {"decision_minus_centre": injected["samp_after_centre"] + aperture,
                    "offset_sigma": sampled["sigma"]},
    }
    (folder / "fit.json").write_text(json.dumps(result, indent=1) + "\n")
    log(f"simulation CPU time {bench.cpu:.1f} s against a budget of {CPU_BUDGET:.0f} s")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir")
    parser.add_argument("--fref", type=float, action="append",
                        help="reference frequency in Hz of one end to fit (repeatable); both ends by default")
    parser.add_argument("--step", default=STEP, help="largest time step of every transient run")
    args = parser.parse_args()
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "run" / f"fit-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    logfile = open(folder / "fit.log", "w")

    def log(message):
        print(f"# {message}")
        logfile.write(message + "\n")
        logfile.flush()

    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = run(folder, args.corner, log, frefs=args.fref, step=args.step)
    except FitError as error:
        log(f"fit failed: {error}")
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    operating = result["ring"]["operating"]
    figures = {"inj_share": result["ring"]["inj_share"],
               "kvp_low_mhz_per_v": operating[0]["kvp"] / 1e6,
               "kvp_high_mhz_per_v": operating[-1]["kvp"] / 1e6,
               "code_null_low": operating[0]["code_null"], "code_null_high": operating[-1]["code_null"],
               "decision_minus_centre_ps": result["sampler"]["decision_minus_centre"] * 1e12,
               "cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
               "wall_s": time.time() - started}
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
