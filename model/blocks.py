"""Block simulations at the corner that signoff hands over, and the model's parameters.

The loop's capacitors are read from the netlists, not simulated in a charge transfer: int1 from
its extraction in $SIGNOFF_NETLIST, int2 from its schematic, spice/int2.spice.
"""
import os
import re
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from model import fits
from model import ibads_model as im
from model.fits import BlockError

ROOT = Path(__file__).resolve().parents[1]
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUPPLIES = {"VDD", "VSS", "0", "GND"}

STEP_AT = 20e-9
SMALL_STEP = 0.01          # differential left-plate step, V
LARGE_STEP = 1.6           # 0.4 V at the output, twice the loop's largest transfer
LEFT_PLATE_SOURCE = 500.0  # P2A short and wiring, ohm, as in benches/amp1.sp

# comparator ramp: 2 mV a decision over +-10 mV
COMPARATOR_SPAN = 10e-3
COMPARATOR_STEPS = 10

# nets of each integrator per side, and its transfer switches (tgd in parallel, from
# spice/int1.spice and spice/int2.spice)
INTEGRATORS = {
    "int1": {"sides": (("SUMP", "X1P"), ("SUMN", "X1N")), "inputs": {"INP", "INN"},
             "switches": 2, "amplifier": "amp1"},
    "int2": {"sides": (("SUM2P", "X2P"), ("SUM2N", "X2N")), "inputs": {"X1P", "X1N"},
             "switches": 1, "amplifier": "amp2"},
}
REFERENCES = {"REFP", "REFN"}
DECISION_HIGH = {"DP", "DPB"}


# ---- CORNER -------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temperature: float

    @classmethod
    def from_environment(cls, environ=os.environ):
        try:
            corner = cls(environ["SIGNOFF_CORNER"], Path(environ["SIGNOFF_DIR"]),
                         Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]),
                         float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]))
        except KeyError as error:
            raise BlockError(f"{error.args[0]} is not set")
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BlockError(f"no file {path}")
        return corner


# ---- NETLISTS -----------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise BlockError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    value: float = 0.0


def subckt_elements(text, name):
    """Elements of one .subckt, continuation lines joined, names as written."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    inside, elements = False, []
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            continue
        if key == ".ends" and inside:
            return elements
        if not inside or key.startswith("."):
            continue
        plain = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        params = {k.lower(): v for k, v in params.items()}
        if key[0] == "c" and len(plain) >= 3:
            elements.append(Element(words[0], plain[:2], value=spice_number(plain[2])))
        elif key[0] == "x" and len(plain) >= 2:
            elements.append(Element(words[0], plain[:-1], plain[-1], params))
        elif key[0] in "rmd" and len(plain) >= 2:
            elements.append(Element(words[0], plain[:-1], plain[-1], params))
    if inside:
        raise BlockError(f"subcircuit {name} has no .ends")
    raise BlockError(f"no subcircuit {name}")


def mim_size(element):
    try:
        return (round(spice_number(element.params["w"]), 4),
                round(spice_number(element.params["l"]), 4))
    except KeyError:
        raise BlockError(f"{element.name} has no w or l")


@dataclass
class Side:
    feedback: list        # MIM sizes (w, l) between summing node and output
    sampling: list        # on the right-plate node, left plate switched to the input
    reference: list       # left plate switched to REFP or REFN
    other: list           # the rest of the right-plate node's capacitors (range bank, trim)
    reference_sign: int   # +1 when D = 1 pulls this side's summing node the loop's way
    refresh: list         # common-mode refresh capacitor, to a supply
    feedback_wiring: float    # F, wiring beside each capacitor, between its two nets
    sampling_wiring: float
    reference_wiring: float
    summing_wiring: float     # F, the rest of each node's wiring, taken to ground; the
    right_wiring: float       # coupling to the other side's node counts twice
    output_wiring: float


def wiring(caps, net, exclude=(), partner=None):
    """Capacitance of the C elements on net, except those to the nets in exclude."""
    total = 0.0
    for element in caps:
        if net not in element.nodes or element.nodes[0] == element.nodes[1]:
            continue
        other = element.nodes[1] if element.nodes[0] == net else element.nodes[0]
        if other not in exclude:
            total += element.value * (2.0 if other == partner else 1.0)
    return total


def between(caps, net, others):
    return sum(e.value for e in caps if net in e.nodes and set(e.nodes) - {net} <= set(others)
               and e.nodes[0] != e.nodes[1])


def gates(element):
    """Gate nets of a FET, or EN and ENB of tg and tgd."""
    model = element.model.lower()
    if model in ("tg", "tgd") and len(element.nodes) >= 4:
        return set(element.nodes[2:4])
    if "fet" in model and len(element.nodes) >= 3:
        return {element.nodes[1]}
    return set()


def channel(element):
    """The two nets that a switch joins: drain and source of a FET, A and B of tg and tgd."""
    model = element.model.lower()
    if model in ("tg", "tgd") and len(element.nodes) >= 2:
        return set(element.nodes[:2])
    if "fet" in model and len(element.nodes) >= 3:
        return {element.nodes[0], element.nodes[2]}
    return set()


def read_side(elements, summing, output, inputs, summing_partner, output_partner, positive):
    mims = [e for e in elements if e.model.lower() == MIM]
    caps = [e for e in elements if not e.model]
    switches = [e for e in elements if e.model and e.model.lower() != MIM]
    rails = SUPPLIES | {"VCM"}

    def joined(net):
        """Nets that a transistor's channel or a transmission gate joins to net."""
        found = set()
        for element in switches:
            ends = channel(element)
            if net in ends:
                found.update(ends)
        found.discard(net)
        return found

    def mims_on(net):
        return [m for m in mims if net in m.nodes]

    def far(element, net):
        return element.nodes[1] if element.nodes[0] == net else element.nodes[0]

    feedback = [mim_size(m) for m in mims if set(m.nodes) == {summing, output}]
    right, refresh = [], []
    for net in joined(summing) - rails - {output}:
        ends = {far(m, net) for m in mims_on(net)}
        if not ends:
            continue
        if ends <= rails:
            refresh += [mim_size(m) for m in mims_on(net)]
        else:
            right.append(net)
    if len(right) != 1:
        raise BlockError(f"{summing}: {len(right)} right-plate nodes found, one expected")
    right = right[0]

    sampling, reference, other = [], [], []
    sampling_left, reference_left = set(), set()
    for mim in mims_on(right):
        left = far(mim, right)
        neighbours = joined(left)
        if neighbours & inputs:
            sampling.append(mim_size(mim))
            sampling_left.add(left)
        elif neighbours & REFERENCES:
            reference.append(mim_size(mim))
            reference_left.add(left)
        else:
            other.append(mim_size(mim))
    if not (feedback and sampling and reference):
        raise BlockError(f"{summing}: feedback, sampling or reference capacitor not found")
    if len(sampling_left) != 1 or len(reference_left) != 1:
        raise BlockError(f"{summing}: sampling or reference capacitor split over left plates")

    # DAC polarity: D = 1 (DP) must put REFN on the P side and REFP on the N side, so that a
    # positive decision pulls the integrator down
    (left,) = reference_left
    on_decision = set()
    for element in switches:
        ends = channel(element)
        if left in ends and ends & REFERENCES and gates(element) & DECISION_HIGH:
            on_decision |= ends & REFERENCES
    if len(on_decision) != 1:
        raise BlockError(f"{summing}: DAC capacitor reaches {sorted(on_decision)} for D = 1")
    sign = 1 if on_decision == ({"REFN"} if positive else {"REFP"}) else -1
    # the right-plate node's partner on the other side is not known here; its coupling to
    # that node is taken to ground once
    return Side(feedback, sampling, reference, other, sign, refresh,
                feedback_wiring=between(caps, summing, {output}),
                sampling_wiring=between(caps, right, sampling_left),
                reference_wiring=between(caps, right, reference_left),
                summing_wiring=wiring(caps, summing, {output}, summing_partner),
                right_wiring=wiring(caps, right, sampling_left | reference_left),
                output_wiring=wiring(caps, output, {summing}, output_partner))


def read_integrator(text, cell):
    """Both sides of an integrator's capacitors from the text that holds its subcircuit."""
    nets = INTEGRATORS[cell]
    elements = subckt_elements(text, cell)
    (sum_p, out_p), (sum_n, out_n) = nets["sides"]
    sides = (read_side(elements, sum_p, out_p, nets["inputs"], sum_n, out_n, True),
             read_side(elements, sum_n, out_n, nets["inputs"], sum_p, out_p, False))
    for name in ("feedback", "sampling", "reference", "other", "refresh"):
        if sorted(getattr(sides[0], name)) != sorted(getattr(sides[1], name)):
            raise BlockError(f"{cell}: {name} capacitors differ between the two sides")
    return sides


# ---- RUNNING NGSPICE ---------------------------------------------------------------

FATAL = re.compile(r"(^|\s)(error|fatal)\b|singular matrix|timestep too small|"
                   r"simulation\(s\) aborted|no such vector|cannot open|could not find",
                   re.IGNORECASE)


def run_deck(corner, name, body, timeout=600):
    """Write name.sp with the corner's header and cells, run ngspice, return its output."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"{name}: IBADS model block simulation\n"
                    f".include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BlockError("ngspice is not on the path")
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name} ran past {timeout} s")
    output = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(output)
    check_log(name, output, result.returncode)
    return output


def check_log(name, output, returncode=0):
    if returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {returncode}")
    for line in output.splitlines():
        if FATAL.search(line):
            raise BlockError(f"{name}: {line.strip()}")
    if "Simulation executed" not in output and "No. of Data Rows" not in output:
        raise BlockError(f"{name}: ngspice ran no analysis")


# ---- CAPACITORS ------------------------------------------------------------------

def measure_capacitors(corner, sizes):
    """Capacitance of each MIM size at the corner, F."""
    sizes = sorted(set(sizes))
    lines = []
    for k, (w, l) in enumerate(sizes):
        lines += [f"Vc{k} c{k} 0 pwl(0 0 1u 1)", f"Xc{k} c{k} 0 {MIM} w={w} l={l}"]
    lines += [".control", "set num_threads=1", "tran 10n 1u"]
    for k in range(len(sizes)):
        lines += [f"meas tran ic{k} avg i(vc{k}) from=0.2u to=0.8u",
                  f"let c{k}_ff = -1e9 * ic{k}", f'echo "c{k}_ff = $&c{k}_ff"']
    lines += [".endc"]
    output = run_deck(corner, "capacitors", "\n".join(lines))
    values = fits.printed_figures(output, [f"c{k}_ff" for k in range(len(sizes))])
    result = {}
    for k, size in enumerate(sizes):
        value = values[f"c{k}_ff"] * 1e-15
        if value <= 0:
            raise BlockError(f"MIM {size} reads {value} F")
        result[size] = value
    return result


# ---- AMPLIFIERS ------------------------------------------------------------------

def network(tag, side, amplifier, switches):
    """Transfer-phase network of an integrator around its amplifier, one subcircuit.

    Sampling and reference capacitors' left plates take the step, the other right-plate
    capacitors' left plates sit at VCM; Cf from each summing node to its output, wiring as
    read. With switches = 0 the right plates sit on the summing node directly.
    """
    lines = [f".subckt {tag} VDD VCM STEP XP XN",
             f"Xa VDD 0 SP SN XN XP XN XP {amplifier}"]
    for pole, summing, out, sign in (("p", "SP", "XP", 0.5), ("n", "SN", "XN", -0.5)):
        right = f"R{pole}" if switches else summing
        for k in range(switches):
            lines.append(f"Xt{pole}{k} R{pole} {summing} VDD 0 VDD 0 tgd")
        lines.append(f"E{pole} L{pole}X VCM STEP 0 {sign}")
        lines.append(f"Rl{pole} L{pole}X L{pole} {LEFT_PLATE_SOURCE} noisy=0")
        for k, (w, l) in enumerate(side.feedback):
            lines.append(f"Xf{pole}{k} {summing} {out} {MIM} w={w} l={l}")
        for k, (w, l) in enumerate(side.sampling + side.reference):
            lines.append(f"Xs{pole}{k} {right} L{pole} {MIM} w={w} l={l}")
        for k, (w, l) in enumerate(side.other):
            lines.append(f"Xo{pole}{k} {right} VCM {MIM} w={w} l={l}")
        lines.append(f"Cf{pole} {summing} {out} {max(side.feedback_wiring, 1e-18):.6e}")
        lines.append(f"Cs{pole} {right} L{pole} "
                     f"{max(side.sampling_wiring + side.reference_wiring, 1e-18):.6e}")
        lines.append(f"Cw{pole} {summing} 0 {max(side.summing_wiring, 1e-18):.6e}")
        lines.append(f"Cr{pole} {right} 0 {max(side.right_wiring, 1e-18):.6e}")
        lines.append(f"Co{pole} {out} 0 {max(side.output_wiring, 1e-15):.6e}")
        # DC path of the floating summing node, standing in for the common-mode refresh
        lines.append(f"Rb{pole} {summing} VCM 1G noisy=0")
    lines.append(".ends")
    return lines


def transfer_deck(cell):
    """Open-loop sweep at VCM from vcmgen: inputs VCM +- vid/2 through 10 kohm, sense inputs
    on the outputs. Alone in its deck, since the floating networks slow every DC point."""
    return "\n".join([
        "Vdd VDD 0 {vdd}",
        "Xvcm VDD 0 VCM vcmgen",
        "Vid VID 0 0",
        "Bp SRCP 0 V = v(VCM) + 0.5*v(VID)",
        "Bn SRCN 0 V = v(VCM) - 0.5*v(VID)",
        "Rp SRCP INP 10k",
        "Rn SRCN INN 10k",
        f"Xo VDD 0 INP INN OUTP OUTN OUTP OUTN {cell}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "op",
        "let vcm_v = v(vcm)",
        'echo "vcm_v = $&vcm_v"',
        "dc vid -6m 6m 0.1m",
        "let vod = v(outp) - v(outn)",
        f"wrdata {cell}_dc.dat vod",
        'echo "sweep_done = 1"',
        ".endc",
    ])


def network_deck(cell, side, switches):
    """Small and large steps in the transfer-phase network, and .noise at its summing node.

    The noise network has no transfer switches, whose noise belongs to the sampled kT/C, and
    its resistors are noiseless: only the amplifier speaks.
    """
    lines = ["Vdd VDD 0 {vdd}", "Xvcm VDD 0 VCM vcmgen"]
    lines += network(f"{cell}_p2", side, cell, switches)
    lines += network(f"{cell}_quiet", side, cell, 0)
    lines += [
        f"Vsmall SMALL 0 pwl(0 0 {STEP_AT} 0 {STEP_AT + 1e-9} {SMALL_STEP})",
        f"Vlarge LARGE 0 pwl(0 0 {STEP_AT} 0 {STEP_AT + 1e-9} {LARGE_STEP})",
        "Vquiet QUIET 0 dc 0 ac 1",
        f"Xs VDD VCM SMALL SXP SXN {cell}_p2",
        f"Xl VDD VCM LARGE LXP LXN {cell}_p2",
        f"Xq VDD VCM QUIET QXP QXN {cell}_quiet",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran 0.1n {STEP_AT + 400e-9}",
        "let small = v(sxp) - v(sxn)",
        "let large = v(lxp) - v(lxn)",
        f"wrdata {cell}_tran.dat small large",
        "noise v(xq.sp, xq.sn) vquiet dec 10 1 10g",
        "setplot noise1",
        f"wrdata {cell}_noise.dat onoise_spectrum",
        'echo "noise_done = 1"',
        ".endc",
    ]
    return "\n".join(lines)


def simulate_amplifier(corner, cell, side, switches):
    output = run_deck(corner, f"{cell}_dc", transfer_deck(cell))
    fits.printed_figures(output, ["vcm_v", "sweep_done"])
    output = run_deck(corner, cell, network_deck(cell, side, switches))
    fits.printed_figures(output, ["noise_done"])
    dc = fits.read_columns(corner.folder / f"{cell}_dc.dat", ["v-sweep", "vod"])
    tran = fits.read_columns(corner.folder / f"{cell}_tran.dat", ["time", "small", "large"])
    noise = fits.read_columns(corner.folder / f"{cell}_noise.dat",
                              ["frequency", "onoise_spectrum"])
    return amplifier_parameters(dc, tran, noise)


def amplifier_parameters(dc, tran, noise):
    """Model amplifier and its figures from the three waveform files."""
    transfer = fits.transfer_figures(dc["v-sweep"], dc["vod"])
    time = tran["time"]
    keep = np.append(np.diff(time) > 0, True)
    time, small, large = time[keep], tran["small"][keep], tran["large"][keep]
    tau = fits.time_constant(time, small, STEP_AT)
    kick = fits.feedthrough(time, small, STEP_AT)
    # the slew rate is the one that gives the large step's error at the end of the phase
    large_error = fits.settling_error(time, large, STEP_AT, im.TRANSFER)
    large_step = large[-1] - np.interp(STEP_AT, time, large)
    slew = im.slew_for_error(large_error, large_step, kick, tau)
    freq, psd = fits.noise_spectrum(noise["frequency"], noise["onoise_spectrum"])
    amplifier = im.Amplifier(vid=np.asarray(dc["v-sweep"]), vod=np.asarray(dc["vod"]),
                             tau=tau, slew=slew, feedthrough=kick, noise_freq=freq,
                             noise_psd=psd)
    figures = {
        "gain_db": transfer["gain_db"],
        "offset_mv": 1e3 * transfer["offset"],
        "tau_ns": 1e9 * tau,
        "slew_v_per_us": 1e-6 * slew,
        "feedthrough": kick,
        "large_step_error_pct": 100 * large_error,
        "noise_uv": 1e6 * np.sqrt(im.integrate_psd(freq, psd)),
    }
    if "secant_gain_db" in transfer:
        figures["secant_gain_db"] = transfer["secant_gain_db"]
    return amplifier, figures


# ---- COMPARATOR -----------------------------------------------------------------

def comparator_deck():
    """benches/comparator_offset.sp without its title, on a shorter ramp."""
    text = (ROOT / "benches" / "comparator_offset.sp").read_text()
    body = text.split("\n", 1)[1]
    body, spans = re.subn(r"^\.param span = .*$", f".param span = {COMPARATOR_SPAN}", body,
                          flags=re.MULTILINE)
    body, steps = re.subn(r"^\.param nramp = .*$", f".param nramp = {COMPARATOR_STEPS}", body,
                          flags=re.MULTILINE)
    if spans != 1 or steps != 1:
        raise BlockError("benches/comparator_offset.sp has no span or nramp parameter")
    return re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)


def simulate_comparator(corner):
    output = run_deck(corner, "comparator", comparator_deck())
    figures = fits.printed_figures(output, ["offset_mv", "hysteresis_mv"])
    return im.Comparator(offset=1e-3 * figures["offset_mv"],
                         hysteresis=1e-3 * figures["hysteresis_mv"]), figures


# ---- ALL BLOCKS -------------------------------------------------------------------

def integrator_parameters(sides, capacitance, amplifier):
    """Loop capacitors of one integrator, the mean of its two sides.

    The DAC capacitor carries its side's polarity: with one side reversed the differential
    reference charge cancels, with both the integrator feeds back the wrong way.
    """
    def total(sizes):
        return sum(capacitance[size] for size in sizes)
    side = sides[0]
    sampling = total(side.sampling) + side.sampling_wiring
    reference = total(side.reference) + side.reference_wiring
    right = sampling + reference + total(side.other) + side.right_wiring
    polarity = 0.5 * (sides[0].reference_sign + sides[1].reference_sign)
    return im.Integrator(sampling=sampling, reference=polarity * reference,
                         feedback=total(side.feedback) + side.feedback_wiring, switched=right,
                         summing=side.summing_wiring, refresh=total(side.refresh),
                         amplifier=amplifier)


def simulate_blocks(corner):
    """Model parameters and block figures at the corner."""
    netlist = corner.netlist.read_text()
    schematic = (ROOT / "spice" / "int2.spice").read_text()
    sides = {"int1": read_integrator(netlist, "int1"),
             "int2": read_integrator(schematic, "int2")}
    sizes = [size for pair in sides.values() for side in pair
             for size in side.feedback + side.sampling + side.reference + side.other
             + side.refresh]
    capacitance = measure_capacitors(corner, sizes)

    figures, integrators = {}, {}
    for cell in ("int1", "int2"):
        amp = INTEGRATORS[cell]["amplifier"]
        amplifier, amp_figures = simulate_amplifier(corner, amp, sides[cell][0],
                                                    INTEGRATORS[cell]["switches"])
        figures.update({f"{amp}_{name}": value for name, value in amp_figures.items()})
        integrators[cell] = integrator_parameters(sides[cell], capacitance, amplifier)
    comparator, comparator_figures = simulate_comparator(corner)
    figures.update({f"comparator_{name}": value for name, value in comparator_figures.items()})

    params = im.Params(integrators["int1"], integrators["int2"], comparator,
                       temperature=corner.temperature)
    for cell, index in (("int1", "1"), ("int2", "2")):
        integrator = integrators[cell]
        figures[f"b{index}"] = integrator.b
        figures[f"a{index}"] = integrator.a
        figures[f"{cell}_right_plate_pf"] = 1e12 * integrator.switched
        figures[f"{cell}_summing_pf"] = 1e12 * integrator.summing
    return params, figures


def without_noise(params):
    """The same parameters with every noise draw left out: distortion and quantization only."""
    return replace(params, noise=False)
