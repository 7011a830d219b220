"""The block's mismatch model: each device's threshold sigma from the kit, its sensitivity
from one ngspice session, and their sum in quadrature passed through the code table.

Every MOS gate of gain_boosted_ota is fed through a 0 V source of its own. At one
corner the session finds the proven operating point and the unity-gain frequency at
every code, picks the code that calibration would pick, and then steps each gate source
by plus and minus one step. The central differences give each device's sensitivity of
ln(I_stack), ln(irep) and V_mid. A device's threshold sigma is the kit's own
coefficient over the root of its gate area, so the sum in quadrature gives the sigma of
ln(I_stack / irep), and linear draws of every device through the code table give the
code's spread, the calibrated stack, and the least unity-gain frequency and greatest I_Q
to expect in 40 samples.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from sunlay import sim
from sunlay.analysis import predict as candidate
from sunlay.blocks.ota import bias
from sunlay.characterisation import study, sweep
from sunlay.circuit import Circuit, spice_plain
from sunlay.tech import sky130

BENCHES = Path(__file__).resolve().parents[2] / "benches"
GLOBALS = Path("sky130A/libs.tech/combined/continuous/models_global.spice")
STEP = 1e-3
CODES = sweep.CODES
DRAWS = 4000
GROUP = 40
SEED = 20261225
SIM_BOUND = 0.25
# the unstepped point before and after every step, each found afresh, agree this closely;
# a transient operating point at fs comes back within about 0.1 %
RETURN = 5e-3
CODE_BOUND = 0.2
FIGURES = ("istack", "irep", "vmid")
# ngspice's words for an operating point that failed, which the session's next way in
# mends; a code or a step whose every way fails quits the session with an error of its own
RECOVERED = re.compile(r"^(Error: Transient op failed|Error: The operating point could not be "
                       r"simulated|(op|dc) simulation\(s\) aborted|Error: RHS \".*\" invalid)")
SENS_LINE = re.compile(r"^sens (\S+) (\S+) (.*)$")
CODE_LINE = re.compile(r"^code (\d) (.*)$")


class MismatchError(RuntimeError):
    """A mismatch model that cannot be built or read."""


def coefficients(root=None):
    """The kit's threshold mismatch coefficient of each device model, in V um."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("PDK_ROOT is not set, so the kit's mismatch coefficients cannot be read")
    path = Path(root) / GLOBALS
    try:
        text = path.read_text()
    except OSError:
        raise MismatchError(f"the kit's global parameters are missing: {path}") from None
    found = {}
    for model, data in sky130.DEVICES.items():
        match = re.search(rf"sw_mm_vth0_{data['spice']}\s*=\s*(\S+)", text)
        if not match:
            raise MismatchError(f"no mismatch coefficient for {data['spice']} in {path}")
        try:
            found[model] = float(match.group(1))
        except ValueError:
            raise MismatchError(f"mismatch coefficient of {data['spice']} not understood: "
                                f"{match.group(1)!r}") from None
    return found


def nfet_geometry(w, l):
    """The kit's geometry factor on an nfet_01v8 threshold shift, mismatch included, for
    a unit finger w by l um. The pfet_01v8 applies its factor to the corner shift only."""
    return (0.064 / l + 0.992) * (0.245 / w + 0.965) * (0.056 / (w * l) + 0.999)


def sigma_vt(model, w, l, units, coefficient):
    """Threshold sigma (V) of one kit instance of units fingers in parallel, each w by l
    um. The kit draws one shift for the instance, scaled by the root of its whole area."""
    for name, value in (("W", w), ("L", l), ("unit count", units)):
        if value is None or not value > 0:
            raise MismatchError(f"{model}: {name} is {value!r}, so its mismatch cannot be given")
    sigma = coefficient / math.sqrt(w * l * units)
    if model.startswith("nfet"):
        sigma *= nfet_geometry(w, l)
    return sigma


def gate_source(name):
    return f"vmm_{name.lower()}"


def probed(block):
    """The block with every MOS gate on a net of its own, and the text of the 0 V sources
    that feed those nets from the gates' own nets, to go inside the subcircuit."""
    probed_block = Circuit(block.name, ports=list(block.ports))
    sources = []
    for d in block.devices:
        if d.kind == "resistor":
            probed_block.add_copy(d)
            continue
        if d.kind != "mos":
            raise MismatchError(f"{d.name}: no mismatch model for a {d.kind}")
        gate = f"mm_{d.name}"
        sources.append(f"{gate_source(d.name)} {gate} {d.net('g')} dc 0")
        probed_block.add_copy(d, g=gate)
    return probed_block, sources


def netlist(block):
    probed_block, sources = probed(block)
    text = spice_plain(probed_block).rstrip("\n").splitlines()
    if text[-1] != ".ENDS":
        raise MismatchError("the block's netlist does not end its subcircuit")
    return "\n".join(text[:-1] + sources + [".ENDS"]) + "\n"


def _between(text, first, last):
    lines = text.splitlines()
    begin = next(k for k, line in enumerate(lines) if line.strip().startswith(first))
    end = next(k for k, line in enumerate(lines) if line.strip().startswith(last))
    return lines[begin:end + 1]


def ways_in(ways, read, sane, label, indent):
    """Control lines that try each way in to an operating point in turn, with the shared
    block's own optran settings, until it lies near the unstepped one, and fail after
    the last."""
    lines = ["let sens_try = 0", "let sens_ok = 0", "while sens_ok < 1"]
    for way, settings in enumerate(ways):
        lines += [f"  if sens_try = {way}", f"    {settings}", "  end"]
    lines += [f"  if sens_try > {len(ways) - 1}",
              f"    echo \"Error: no operating point near the unstepped one {label}\"",
              "    quit 1", "  end",
              # a failed op leaves no plot, so vmid stays at zero and the try is refused
              "  destroy all", "  let vmid = 0", "  op"]
    lines += ["  " + line for line in read + sane] + ["  let sens_try = sens_try + 1", "end"]
    return [indent + line for line in lines]


def deck(corner, netlist_path, devices, irep_drains, target, step=STEP):
    """One session: every code with its unity-gain frequency, then the calibrated code
    with each gate source stepped by plus and minus step."""
    sweep_text = (BENCHES / "sweep.sp").read_text()
    setup = _between(sweep_text, ".options", ".nodeset v(xdut.t5)")
    operating_point = _between(sweep_text, "* proven operating point begins",
                               "* proven operating point ends")
    ways = [line.strip() for line in operating_point if line.strip().startswith("optran ")]
    if not ways:
        raise MismatchError("the shared operating-point block has no way in")
    lines = ["Mismatch sensitivities of gain_boosted_ota, written by sunlay.analysis.mismatch",
             sim.models(corner), ".param vdd=1.8", f".include {Path(netlist_path).resolve()}",
             "Vm vin vout dc 0 ac 1", "Im 0 vin dc 0 ac 0", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vcm vcm 0 {vdd/2}", "Virep irep 0 0.9", "Vt0 trim0 0 0", "Vt1 trim1 0 0",
             "Vt2 trim2 0 0", "Xdut vin vout vcm trim0 trim1 trim2 irep vdd vss gain_boosted_ota",
             "Cload vout 0 2.5p", ".csparam supply={vdd}", f".csparam irep_target={target:.6g}"]
    lines += setup
    lines += [".control", "set num_threads=1", "set op_wp = xdut.vwp", "let best = 0",
              # made here, in the const plot, so that they outlive each analysis's plot
              "let istack = 0", "let iirep = 0", "let iq = 0", "let vmid = 0", "let vwp = 0",
              "let here = 0",
              "let base_istack = 0", "let base_irep = 0", "let base_vmid = 0", "let sens_try = 0",
              "let sens_ok = 0", "let sens_done = 0", "let sens_vmid = 0", "let sens_stack = 0",
              "let sens_irep = 0",
              "let distance = 1e30", "let code = 0",
              # codes 0 to 7, then the calibrated code again for the sensitivities
              "while code < 9", "  let pick = code", "  if code > 7", "    let pick = best", "  end",
              "  let b0 = (pick % 2) * supply", "  let b1 = (floor(pick / 2) % 2) * supply",
              "  let b2 = (floor(pick / 4) % 2) * supply", "  alter vt0 dc = $&b0",
              "  alter vt1 dc = $&b1", "  alter vt2 dc = $&b2"]
    lines += operating_point
    lines += ["  if code < 8",
              "    let istack = @m.xdut.xm1n.msky130_fd_pr__nfet_01v8[id]",
              "    let iirep = -op_irep",
              "    let iq = -op_ivdd + (abs(op_ivcm) - op_ivcm) / 2 + (abs(op_irep) - op_irep) / 2",
              "    let vmid = v(vout)",
              "    let vwp = v(xdut.vwp)",
              "    ac dec 20 0.1 1g",
              "    let tv = -v(vout) / v(vin)",
              "    set voltage_plot = $curplot",
              "    alter vm acmag = 0", "    alter im acmag = 1",
              "    ac dec 20 0.1 1g",
              "    let forward = -i(vm)",
              "    let ti = -forward / (forward + 1)",
              "    let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)",
              "    let tdb = db(t)",
              "    meas ac ugb when tdb=0 fall=1",
              "    alter vm acmag = 1", "    alter im acmag = 0",
              "    echo \"code $&code istack=$&istack irep=$&iirep iq=$&iq vmid=$&vmid vwp=$&vwp "
              "ugb=$&ugb\"",
              "    let here = abs(ln(iirep / irep_target))",
              "    if here < distance", "      let distance = here", "      let best = code", "    end",
              "  end",
              "  let code = code + 1", "end",
              "echo \"calibrated $&best\""]
    # irep from the copy's own drain current, because the source currents of a
    # transient operating point are off by a few percent
    stack_id = "@m.xdut.xm1n.msky130_fd_pr__nfet_01v8[id]"
    irep_ids = [f"@m.xdut.x{name.lower()}.msky130_fd_pr__nfet_01v8[id]" for name in irep_drains]
    read = [f"let istack = {stack_id}", f"let iirep = {' + '.join(irep_ids)}", "let vmid = v(vout)"]
    row = "istack=$&istack irep=$&iirep vmid=$&vmid"
    sane = ["let sens_ok = (abs(vmid - base_vmid) lt 0.02) * (istack gt 0.8 * base_istack)",
            "let sens_ok = sens_ok * (istack lt 1.25 * base_istack) * (iirep gt 0.8 * base_irep)",
            "let sens_ok = sens_ok * (iirep lt 1.25 * base_irep)"]
    lines += ["op"] + read + [
        "let base_istack = istack", "let base_irep = iirep", "let base_vmid = vmid",
        f"echo \"sens base + {row}\"",
        f"save all {stack_id} {' '.join(irep_ids)}",
        f"set sens_devices = ( {' '.join(name.lower() for name in devices)} )",
        "foreach dev $sens_devices",
        # Both steps in one dc sweep, the second point found from the first. A sweep that
        # fails or lands off the unstepped point leaves each step to the ways in below.
        "  destroy all", "  let sens_vmid = vector(2) * 0", "  let sens_stack = vector(2) * 0",
        "  let sens_irep = vector(2) * 0",
        f"  dc v.xdut.vmm_$dev {-step:.6g} {step:.6g} {2 * step:.6g}",
        "  let sens_vmid = v(vout)", f"  let sens_stack = {stack_id}",
        f"  let sens_irep = {' + '.join(irep_ids)}", "  let sens_done = 1"]
    for index in (0, 1):
        lines += [f"  let vmid = sens_vmid[{index}]", f"  let istack = sens_stack[{index}]",
                  f"  let iirep = sens_irep[{index}]"]
        lines += ["  " + line for line in sane] + ["  let sens_done = sens_done * sens_ok"]
    lines += ["  if sens_done > 0"]
    for index, step_value in ((1, step), (0, -step)):
        lines += [f"    let vmid = sens_vmid[{index}]", f"    let istack = sens_stack[{index}]",
                  f"    let iirep = sens_irep[{index}]",
                  f"    echo \"sens $dev {step_value:.6g} {row}\""]
    lines += ["  end"]
    lines += ["  if sens_done < 1", f"    foreach step {step:.6g} {-step:.6g}",
              "      alter v.xdut.vmm_$dev dc = $step"]
    lines += ways_in(ways, read, sane, "with $dev at $step", "      ")
    lines += [f"      echo \"sens $dev $step {row}\"", "    end",
              "    alter v.xdut.vmm_$dev dc = 0", "  end", "end"]
    lines += ways_in(ways, read, sane, "at the end", "")
    lines += [f"echo \"sens base - {row}\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Session:
    codes: list  # one dict of istack, irep, iq, vmid, vwp, ugb for each code
    calibrated: int
    plus: dict  # device: figures with its gate source stepped up
    minus: dict
    base: tuple  # figures before and after every step


def _pairs(text, names, where):
    """The line's figures, each a finite number; where names its code, device or point."""
    try:
        pairs = dict(item.split("=") for item in text.split())
    except ValueError:
        pairs = {}
    if set(pairs) != set(names):
        raise MismatchError(f"mismatch line of {where} not understood: {text!r}")
    try:
        return {key: sim.finite(value, key) for key, value in pairs.items()}
    except ValueError as error:
        raise MismatchError(f"mismatch line of {where} not understood: {error}") from None


def parse(text, devices):
    """The session's code table and stepped figures. A missing code, device or step, a
    repeated one, a line that cannot be read or a figure that is no finite number fails."""
    codes, plus, minus, base, calibrated = {}, {}, {}, {}, None
    lower = {name.lower(): name for name in devices}
    for raw in text.splitlines():
        line = raw.strip()
        if sim.FAILURE.match(line) and not RECOVERED.match(line):
            raise MismatchError(f"ngspice: {line}")
        if line.startswith("code "):
            match = CODE_LINE.match(line)
            if not match:
                raise MismatchError(f"mismatch line not understood: {line!r}")
            found = _pairs(match.group(2), FIGURES + ("iq", "vwp", "ugb"), f"code {match.group(1)}")
            if codes.get(int(match.group(1)), found) != found:
                raise MismatchError(f"mismatch: code {match.group(1)} printed twice, with other values")
            codes[int(match.group(1))] = found
        elif line.startswith("calibrated "):
            try:
                calibrated = int(line.split()[1])
            except (IndexError, ValueError):
                raise MismatchError(f"mismatch line not understood: {line!r}") from None
        elif line.startswith("sens "):
            match = SENS_LINE.match(line)
            if not match:
                raise MismatchError(f"mismatch line not understood: {line!r}")
            name, sign, rest = match.groups()
            if name == "base":
                table, key, where = base, sign, f"base {sign}"
            else:
                try:
                    up = sim.finite(sign, "step") > 0
                except ValueError:
                    raise MismatchError(f"mismatch line not understood: {line!r}") from None
                table, key = (plus if up else minus), lower.get(name, name)
                where = f"{key} {sign}"
            found = _pairs(rest, FIGURES, where)
            # ngspice's output can repeat its last lines; only a line repeated with other
            # values is refused
            if key in table and table[key] != found:
                raise MismatchError(f"mismatch: {name} {sign} printed twice, with other values")
            table[key] = found
    missing = [f"code {k}" for k in range(CODES) if k not in codes]
    missing += [f"{name} {sign}" for name in devices for sign, table in (("+", plus), ("-", minus))
                if name not in table]
    missing += [f"base {sign}" for sign in "+-" if sign not in base]
    if calibrated is None:
        missing.append("the calibrated code")
    if missing:
        raise MismatchError(f"the mismatch session printed nothing for {missing[0]}")
    unknown = sorted(set(plus) - set(devices))
    if unknown:
        raise MismatchError(f"the mismatch session stepped an unknown device {unknown[0]}")
    for figure in FIGURES:
        before, after = base["+"][figure], base["-"][figure]
        if abs(after - before) > RETURN * abs(before):
            raise MismatchError(f"the operating point did not come back after the steps: {figure} "
                                f"{before:g} before, {after:g} after")
    return Session([codes[k] for k in range(CODES)], calibrated, plus, minus,
                   (base["+"], base["-"]))


@dataclass
class Device:
    name: str
    sigma: float  # threshold sigma, V
    stack: float  # d ln(I_stack) / dV at the gate
    irep: float  # d ln(irep) / dV
    vmid: float  # V / V

    @property
    def ratio(self):
        return self.stack - self.irep


def sensitivities(session, step=STEP):
    """Each device's central differences, per volt at its gate."""
    rows = {}
    for name, up in session.plus.items():
        down = session.minus[name]
        for figure in ("istack", "irep"):
            if up[figure] <= 0 or down[figure] <= 0:
                raise MismatchError(f"{name}: {figure} is not positive with its gate stepped")
        rows[name] = {
            "stack": math.log(up["istack"] / down["istack"]) / (2 * step),
            "irep": math.log(up["irep"] / down["irep"]) / (2 * step),
            "vmid": (up["vmid"] - down["vmid"]) / (2 * step)}
    return rows


def devices(block, session, kit=None, step=STEP):
    kit = kit or coefficients()
    rows = sensitivities(session, step)
    found = []
    for d in block.devices:
        if d.kind != "mos":
            continue
        sigma = sigma_vt(d.model, d.w / d.nf if d.nf else None, d.l, d.nf, kit[d.model])
        found.append(Device(d.name, sigma, **rows[d.name]))
    return found


def quadrature(terms):
    """Root of the sum of squares of (sensitivity, sigma) products."""
    return math.sqrt(sum((s * sigma) ** 2 for s, sigma in terms))


def group(name, core_names):
    base = name.split("_")[0]
    if base.startswith("Mirep"):
        return "irep copy"
    if base.startswith("R"):
        return "replica"
    if base in core_names:
        return "main core"
    if base.startswith("Ms"):
        return "servo amplifier"
    return "trim and capacitors"


def iq_slope(table):
    """I_Q's growth per ampere of stack current over the codes, by least squares."""
    stacks = numpy.array([c["istack"] for c in table])
    iqs = numpy.array([c["iq"] for c in table])
    if len(table) < 2 or numpy.ptp(stacks) <= 0:
        raise MismatchError("the code table has too few distinct stack currents for I_Q's slope")
    return float(numpy.polyfit(stacks, iqs, 1)[0])


def pick(ireps, target):
    """Calibration's code in each draw, by the sweep's own rule. ireps holds one row of
    the codes' irep for each draw."""
    if not len(ireps):
        raise MismatchError("no irep to pick a code from")
    try:
        return numpy.array([sweep.pick(list(row), target) for row in ireps])
    except sweep.SweepError as error:
        raise MismatchError(str(error)) from None


def least_in_groups(values, size=GROUP):
    """The median over whole groups of size of each group's least value."""
    values = numpy.asarray(values, dtype=float)
    groups = len(values) // size
    if groups < 1:
        raise MismatchError(f"{len(values)} values do not fill one group of {size}")
    return float(numpy.median(values[:groups * size].reshape(groups, size).min(axis=1)))


def greatest_in_groups(values, size=GROUP):
    return -least_in_groups(-numpy.asarray(values, dtype=float), size)


@dataclass
class Prediction:
    sigma_ratio: float  # sigma of ln(I_stack / irep)
    sigma_stack: float  # sigma of ln(I_stack) at a fixed code
    sigma_vmid: float  # V
    code_mean: float
    code_sigma: float
    stack_mean: float  # A, at the calibrated code
    stack_sigma: float  # relative
    least_ugb: float  # Hz, median of the least in groups of 40
    greatest_iq: float  # A, median of the greatest in groups of 40
    shares: dict  # group: share of the variance of ln(I_stack / irep)


def predict(session, rows, target, core_names, draws=DRAWS, seed=SEED):
    """The model's statistics, the code table passed through linear draws of every device."""
    if not rows:
        raise MismatchError("no device to draw")
    sigma = numpy.array([d.sigma for d in rows])
    stack = numpy.array([d.stack for d in rows])
    irep = numpy.array([d.irep for d in rows])
    shifts = numpy.random.default_rng(seed).standard_normal((draws, len(rows))) * sigma
    table = session.codes
    ireps = numpy.array([c["irep"] for c in table]) * numpy.exp(shifts @ irep)[:, None]
    codes = pick(ireps, target)
    gain = numpy.exp(shifts @ stack)
    stacks = numpy.array([c["istack"] for c in table])[codes] * gain
    ugbs = numpy.array([c["ugb"] for c in table])[codes] * gain
    iqs = numpy.array([c["iq"] for c in table])[codes] + iq_slope(table) * (
        stacks - numpy.array([c["istack"] for c in table])[codes])
    ratio = [(d.ratio, d.sigma) for d in rows]
    total = quadrature(ratio) ** 2
    shares = {}
    for d in rows:
        key = group(d.name, core_names)
        shares[key] = shares.get(key, 0.0) + (d.ratio * d.sigma) ** 2 / total
    return Prediction(
        sigma_ratio=math.sqrt(total), sigma_stack=quadrature([(d.stack, d.sigma) for d in rows]),
        sigma_vmid=quadrature([(d.vmid, d.sigma) for d in rows]),
        code_mean=float(codes.mean()), code_sigma=float(codes.std(ddof=1)),
        stack_mean=float(stacks.mean()), stack_sigma=float(stacks.std(ddof=1) / stacks.mean()),
        least_ugb=least_in_groups(ugbs), greatest_iq=greatest_in_groups(iqs), shares=shares)


def held(model, simulated, bound=SIM_BOUND):
    """Whether the model's figure lies within bound of the simulated one, in ratio."""
    if not simulated > 0 or not model > 0:
        raise MismatchError(f"a sigma that is not positive: model {model}, simulated {simulated}")
    return abs(model / simulated - 1) <= bound


def held_code(model, simulated, bound=CODE_BOUND):
    """Whether the model's mean code lies within bound of the simulated mean code."""
    return abs(model - simulated) <= bound


def run(corner, folder, block=None, target=sweep.STACK_TARGET * sweep.IREP_SHARE):
    """The session at one corner: (block, session, device rows)."""
    block = block or bias.circuit()
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "gain_boosted_ota.spice"
    path.write_text(netlist(block))
    names = [d.name for d in block.devices if d.kind == "mos"]
    drains = [d.name for d in block.devices if d.kind == "mos" and d.net("d") == "irep"]
    if not drains:
        raise MismatchError("no device of the block drives the pin irep")
    (folder / "deck.sp").write_text(deck(corner, path, names, drains, target))
    with open(folder / "ngspice.out", "w") as out:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MismatchError(f"{corner}: ngspice exited with {done.returncode} in {folder}")
    session = parse((folder / "ngspice.out").read_text(), names)
    return block, session, devices(block, session)


def report(corner, session, rows, found, core_names, top=12):
    """The corner's lines: the prediction, each group's share, the largest devices' shares
    and the code table."""
    total = found.sigma_ratio ** 2
    lines = [f"\n{corner}, calibrated code {session.calibrated} at the nominal point\n",
             "| figure | model |", "|---|---|",
             f"| sigma of ln(I_stack / irep) | {found.sigma_ratio:.4f} |",
             f"| sigma of ln(I_stack) at one code | {found.sigma_stack:.4f} |",
             f"| sigma of V_mid (mV) | {found.sigma_vmid * 1e3:.2f} |",
             f"| calibrated code, mean and sigma | {found.code_mean:.2f}, {found.code_sigma:.2f} |",
             f"| calibrated stack (uA), mean and sigma over mean | {found.stack_mean * 1e6:.3f}, "
             f"{found.stack_sigma:.4f} |",
             f"| least UGB in {GROUP} samples (MHz) | {found.least_ugb / 1e6:.2f} |",
             f"| greatest I_Q in {GROUP} samples (uA) | {found.greatest_iq * 1e6:.2f} |",
             "\n| part | share of the variance of ln(I_stack / irep) |", "|---|---|"]
    lines += [f"| {name} | {share:.3f} |"
              for name, share in sorted(found.shares.items(), key=lambda item: -item[1])]
    lines += ["\n| device | sigma V_T (mV) | d ln(I_stack)/dV | d ln(irep)/dV | share |",
              "|---|---|---|---|---|"]
    for d in sorted(rows, key=lambda d: -(d.ratio * d.sigma) ** 2)[:top]:
        lines.append(f"| {d.name} ({group(d.name, core_names)}) | {d.sigma * 1e3:.2f} | {d.stack:.2f} "
                     f"| {d.irep:.2f} | {(d.ratio * d.sigma) ** 2 / total:.3f} |")
    lines += ["\n| code | stack (uA) | irep (nA) | stack over irep | vwp (V) | I_Q (uA) | UGB (MHz) |",
              "|---|---|---|---|---|---|---|"]
    for k, c in enumerate(session.codes):
        mark = " *" if k == session.calibrated else ""
        lines.append(f"| {k}{mark} | {c['istack'] * 1e6:.3f} | {c['irep'] * 1e9:.2f} "
                     f"| {c['istack'] / c['irep']:.2f} | {c['vwp']:.3f} | {c['iq'] * 1e6:.3f} "
                     f"| {c['ugb'] / 1e6:.3f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.analysis.mismatch")
    parser.add_argument("--corners", nargs="+", default=["tt", "fs"])
    candidate.size_options(parser)
    parser.add_argument("--out", default="build/runs/mismatch")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    unknown = [c for c in args.corners if c not in study.CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}")
    try:
        core_params, params = candidate.sizes(args)
        block = bias.circuit(core_params=core_params, params=params)
    except ValueError as error:
        parser.error(str(error))
    core_names = {d.name for d in bias.core.circuit(bias.core.BLOCK_CORE).devices}
    target = sweep.STACK_TARGET * sweep.IREP_SHARE
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {c: pool.submit(run, c, args.out, block, target) for c in args.corners}
    lines = [f"Written by python -m sunlay.analysis.mismatch {' '.join(argv or sys.argv[1:])}, at "
             f"{study._revision()}.",
             f"\nCore devices set {' '.join(args.set) or 'as the block has them'}; replica arrays "
             f"{list(params.replica_area) or 'none'}; irep copy side {params.irep_area}. Steps "
             f"of {STEP * 1e3:g} mV at each gate; {DRAWS} linear draws "
             f"with seed {SEED} through the code table, calibration aiming irep at "
             f"{target * 1e9:.2f} nA."]
    status = 0
    for corner in args.corners:
        try:
            _, session, rows = futures[corner].result()
            found = predict(session, rows, target, core_names)
        except MismatchError as error:
            lines.append(f"\n{corner}: {error}")
            status = 1
            continue
        lines += report(corner, session, rows, found, core_names)
    sim.publish(lines, args.report)
    return status


if __name__ == "__main__":
    sys.exit(main())
