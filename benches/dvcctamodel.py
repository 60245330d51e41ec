"""DVCCTA model parameters from block runs"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

import spicedeck

sys.path.insert(0, str(spicedeck.ROOT))
from mimbiq_meas import read_wrdata, read_wrdata_complex  # noqa: E402

OSDI = spicedeck.ROOT / "build" / "model" / "dvccta.osdi"
MODEL = "dvccta_va"
PORTS = "y1 y2 x xs ref z o vcm ibx ibo ibo0 ibo1 ibo2 ibo3 vdd vss"
ROLES = ("one", "two")
MID_CODE = 8
STAGE1_PORTS = "y1 bp x xs lp vr vcm ibx ibo ibo0 ibo1 ibo2 ibo3 vdd vss"
PORT_NETS = set(STAGE1_PORTS.split())
STAGE1_CORE = "Xcore bp y1 x xs vr bp lp vcm ibx ibo ibo0 ibo1 ibo2 ibo3 vdd vss dvccta_one"
FREQUENCY_HZ = 2.00e6

# The spans cover 200 mVpp at bp with margin, and the model runs on the tangent beyond
# them. Each small-signal term comes from a narrow fit about the operating point, so
# that the curvature cannot bias it.
VD_SPAN = 0.25
VI_SPAN = 0.25
VO_SPAN = 0.1
INJECT_SPAN = 20e-6
LOCAL_SPAN = 0.03

# DVCCTA1 carries R1 and OTA1 on ib1, DVCCTA2 carries R2 and OTA2 on ib2
BLOCKS = """* DVCCTA blocks on their own bias
Viref_block iref_block_src 0 10.7
Riref_block iref_block_src iref_block 1meg
Xbias_block iref_block trim3 trim2 trim1 trim0 ibo_one_src ibo0_one ibo1_one ibo2_one ibo3_one ibo_two_src ibo0_two ibo1_two ibo2_two ibo3_two ibx_one_src ibx_two_src ibv_block ibc_block iagc_block vdd 0 bias
Xvref_block ibv_block vcm_block vcm_block vcmf_block vr_block vr_block vr1_block vr1_block vdd 0 vref
Rbc_block ibc_block 0 50k
Rbagc_block iagc_block 0 50k

* Hold vcm and vr at the levels that the reference block settles to, so that the sweeps
* probe the DVCCTA alone and not the vr buffer's output impedance.
Vcm_hold vcm_hold 0 dc 0
Vr_hold vr_hold 0 dc 0
{blocks}
"""

BLOCK = """Vibx_{role} ibx_{role}_src ibx_{role} 0
Vibo_{role} ibo_{role}_src ibo_{role} 0
Vy1_{role} y1_{role} vcm_hold dc 0 ac 0
Vy2_{role} y2_{role} vcm_hold dc 0 ac 0
Vz_{role} z_{role} vcm_hold dc 0 ac 0
Vo_{role} o_{role} vcm_hold dc 0 ac 0
Iinject_{role} 0 x_{role} dc 0
Vix_{role} x_{role} xr_{role}_0 0
{load}
Xd_{role} y1_{role} y2_{role} x_{role} x_{role} vr_hold z_{role} o_{role} vcm_hold ibx_{role} ibo_{role} ibo0_{role} ibo1_{role} ibo2_{role} ibo3_{role} vdd 0 dvccta
"""

# X loads as in the stages: R1 is six 1 kOhm units, R2 three
UNITS = {"one": 6, "two": 3}
RESISTOR_UNIT = "sky130_fd_pr__res_high_po_2p85 l=7.512"

SWEEPS = """op
print v(ibx_{role}) i(vibx_{role}) v(ibo_{role}) i(vibo_{role})
dc vy1_{role} -{vd} {vd} 0.01
wrdata {folder}y1_{role}.txt v(x_{role}) v(vr_hold) i(vix_{role}) i(vz_{role})
dc vy2_{role} -{vd} {vd} 0.01
wrdata {folder}y2_{role}.txt v(x_{role}) v(vr_hold) i(vix_{role}) i(vz_{role})
dc vz_{role} -{vi} {vi} 0.01
wrdata {folder}z_{role}.txt i(vo_{role}) i(vz_{role})
dc vo_{role} -{vo} {vo} 0.005
wrdata {folder}o_{role}.txt i(vo_{role})
dc iinject_{role} -{inject} {inject} 1u
wrdata {folder}x_{role}.txt v(x_{role}) i(vix_{role})
"""

ADMITTANCE = """alter @{source}[acmag] = 1
ac lin 1 {frequency} {frequency}
wrdata {folder}{name}_{role}.txt i({source}) {more}
alter @{source}[acmag] = 0
"""

# band-pass centre at 0.04 % steps, as the ac bench reads it
CENTRE = """ac lin 4001 1meg 4meg
let hbp = abs(v(bp)/v(vin))
meas ac peak max hbp
let slope = deriv(hbp)
meas ac f0 when slope=0 fall=1
let pbp = 180/pi*cph(v(bp)/v(vin))
meas ac phase find pbp at=f0
echo "{prefix}centre_hz = $&f0"
echo "{prefix}peak = $&peak"
echo "{prefix}phase_deg = $&phase"
"""

OPERATING = re.compile(r"^(v\(ib[xo]_(one|two)\)|i\(vib[xo]_(one|two)\))\s*=\s*(\S+)$", re.I)


def block_netlist():
    blocks = []
    for role in ROLES:
        load = []
        for unit in range(UNITS[role]):
            far = "vr_hold" if unit == UNITS[role] - 1 else f"xr_{role}_{unit + 1}"
            load.append(f"Xr_{role}_{unit} xr_{role}_{unit} {far} 0 {RESISTOR_UNIT}")
        blocks.append(BLOCK.format(role=role, load="\n".join(load)))
    return BLOCKS.format(blocks="\n".join(blocks))


def block_control(codes):
    """Control lines that run every block analysis at each code, into per-code folders."""
    lines = []
    for code in codes:
        folder = f"code{code}/"
        lines += [
            f"alterparam code = {code}",
            "reset",
            f"shell mkdir -p {folder}",
            f"echo \"block code {code}\"",
            "op",
            "let held_vcm = v(vcmf_block)",
            "let held_vr = v(vr_block)",
            "alter @vcm_hold[dc] = $&held_vcm",
            "alter @vr_hold[dc] = $&held_vr",
            "print held_vcm held_vr",
        ]
        for role in ROLES:
            lines.append(
                SWEEPS.format(role=role, folder=folder, vd=VD_SPAN, vi=VI_SPAN, vo=VO_SPAN, inject=INJECT_SPAN)
            )
            runs = (
                ("cz", f"vz_{role}", f"i(vo_{role})"),
                ("co", f"vo_{role}", ""),
                ("cy", f"vy1_{role}", f"v(x_{role}) i(vix_{role}) i(vz_{role})"),
            )
            for name, source, more in runs:
                lines.append(
                    ADMITTANCE.format(source=source, frequency=FREQUENCY_HZ, folder=folder, name=name, role=role, more=more)
                )
    return "\n".join(lines)


def _local_slope(x, y):
    """Slope at x = 0 from a cubic through the points within LOCAL_SPAN."""
    near = numpy.abs(x) <= LOCAL_SPAN + 1e-12
    if numpy.count_nonzero(near) < 5:
        raise spicedeck.BenchError("too few sweep points near the operating point")
    return float(numpy.polyfit(x[near], y[near], 3)[-2])


def _curvature(x, y, offset, slope):
    """Second- to fifth-order terms over the whole sweep, with the offset and slope held."""
    rest = y - offset - slope * x
    scale = float(numpy.max(numpy.abs(x)))
    unit = x / scale
    matrix = numpy.column_stack([unit**2, unit**3, unit**4, unit**5])
    terms, *_ = numpy.linalg.lstsq(matrix, rest, rcond=None)
    return [float(term) / scale**order for order, term in zip(range(2, 6), terms)]


def _value_at_zero(x, y):
    return float(numpy.interp(0.0, x, y))


def _phasors(path, names):
    wave = read_wrdata_complex(path, names)
    return [complex(wave[name][0]) for name in names]


def _lag(phasor, omega):
    """Time constant of a first-order lag with the phasor's angle."""
    return max(0.0, -numpy.angle(phasor) / omega)


def fit_role(folder, role, operating):
    """Model parameters of one DVCCTA from its block sweeps."""
    folder = Path(folder)
    params = {}

    # X output resistance from the current injected at x
    wave = read_wrdata(folder / f"x_{role}.txt", ["vx", "ix"])
    inject = wave["x"]
    pin_current = wave["ix"] - inject
    rx = -float(numpy.polyfit(pin_current, wave["vx"], 1)[0])
    if not 0 < rx < 1e4:
        raise spicedeck.BenchError(f"X output resistance of DVCCTA {role} reads {rx:.3g} Ohm")
    params["rx"] = rx

    # X tracking and the Z copy from the Y1 sweep
    wave = read_wrdata(folder / f"y1_{role}.txt", ["vx", "vr", "ix", "iz"])
    vd = wave["x"]
    follow = wave["vx"] - wave["vr"] + wave["ix"] * rx
    offset = _value_at_zero(vd, follow)
    beta1 = _local_slope(vd, follow)
    terms = _curvature(beta1 * vd, follow, offset, 1.0)
    params.update(vx0=offset, beta1=beta1, vd_span=VD_SPAN * beta1)
    params.update(zip(("b2", "b3", "b4", "b5"), terms))
    ix = wave["ix"]
    sink = -wave["iz"]
    alpha = _local_slope(vd, sink) / _local_slope(vd, ix)
    iz0 = _value_at_zero(vd, sink) - alpha * _value_at_zero(vd, ix)
    terms = _curvature(ix, sink, iz0, alpha)
    params.update(iz0=iz0, alpha=alpha, ix_span=float(numpy.max(numpy.abs(ix))))
    params.update(zip(("a2", "a3", "a4", "a5"), terms))

    # Y2 gain, read about the same operating point
    wave = read_wrdata(folder / f"y2_{role}.txt", ["vx", "vr", "ix", "iz"])
    params["beta2"] = -_local_slope(wave["x"], wave["vx"] - wave["vr"] + wave["ix"] * rx)

    # OTA transconductance and the Z node's conductance from the Z sweep
    wave = read_wrdata(folder / f"z_{role}.txt", ["io", "iz"])
    vi = wave["x"]
    io0 = _value_at_zero(vi, wave["io"])
    gm = _local_slope(vi, wave["io"])
    terms = _curvature(vi, wave["io"], io0, gm)
    params.update(io0=io0, gm=gm, vi_span=VI_SPAN)
    params.update(zip(("g2", "g3", "g4", "g5"), terms))
    z_conductance = _local_slope(vi, -wave["iz"])
    params["rz"] = 1.0 / z_conductance if z_conductance > 1e-9 else 1e9

    # O node conductance
    wave = read_wrdata(folder / f"o_{role}.txt", ["io"])
    o_conductance = -_local_slope(wave["x"], wave["io"])
    params["ro"] = 1.0 / o_conductance if o_conductance > 1e-9 else 1e9

    # node capacitances at the pilot frequency
    omega = 2 * numpy.pi * FREQUENCY_HZ
    z_current, o_current = _phasors(folder / f"cz_{role}.txt", ["iz", "io"])
    params["cz"] = max(0.0, (-z_current).imag / omega)
    params["tau_o"] = _lag(o_current, omega)
    (o_self,) = _phasors(folder / f"co_{role}.txt", ["io"])
    params["co"] = max(0.0, o_self.imag / -omega)
    y_current, vx, ix, iz = _phasors(folder / f"cy_{role}.txt", ["iy", "vx", "ix", "iz"])
    params["cy"] = max(0.0, (-y_current).imag / omega)
    params["tau_x"] = _lag(vx, omega)
    params["tau_z"] = _lag(-iz / ix, omega)

    # bias pins as the DC load that the bias outputs see
    params["rbx"] = operating[f"v(ibx_{role})"] / operating[f"i(vibx_{role})"]
    params["rbo"] = operating[f"v(ibo_{role})"] / operating[f"i(vibo_{role})"]
    for name, value in params.items():
        if not numpy.isfinite(value):
            raise spicedeck.BenchError(f"model parameter {name} of DVCCTA {role} is not finite")
    for name in ("beta1", "beta2", "alpha", "gm", "rbx", "rbo"):
        if params[name] <= 0:
            raise spicedeck.BenchError(f"model parameter {name} of DVCCTA {role} reads {params[name]:.4g}")
    return params


def operating_values(log_text):
    """Bias pin voltages and currents that the block runs printed, in order of codes."""
    runs = []
    for line in log_text.splitlines():
        if line.startswith("block code"):
            runs.append({})
            continue
        match = OPERATING.match(line.strip())
        if match and runs:
            runs[-1][match.group(1).lower()] = float(match.group(4))
    return runs


def block_parameters(codes, workers=1):
    """Run the DVCCTA blocks at each code and return {code: {role: parameters}}.

    The codes are shared among workers, each running its own deck in its own folder.
    """
    groups = [codes[start::workers] for start in range(min(workers, len(codes)))]
    decks = []
    for number, group in enumerate(groups):
        folder = Path(os.environ["SIGNOFF_DIR"]) / f"blocks{number}"
        decks.append(spicedeck.write_deck(
            "model_blocks", {"code": group[0], "test_at": 1, "vdd_start": 1},
            block_netlist(), "set num_threads=1\n" + block_control(group),
            bench_fixture=spicedeck.pins(), folder=folder,
        ))
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        list(pool.map(lambda deck: spicedeck.run(deck, []), decks))
    fitted = {}
    for deck, group in zip(decks, groups):
        fitted.update(fit_codes(deck.parent, deck.with_suffix(".log").read_text(), group))
    return fitted


def fit_codes(folder, log_text, codes):
    """{code: {role: parameters}} from a block run."""
    runs = operating_values(log_text)
    if len(runs) != len(codes):
        raise spicedeck.BenchError(f"{len(runs)} block operating points for {len(codes)} codes")
    fitted = {}
    for code, operating in zip(codes, runs):
        if len(operating) != 8:
            raise spicedeck.BenchError(f"bias pins of code {code} printed {len(operating)} of 8 values")
        fitted[code] = {role: fit_role(Path(folder) / f"code{code}", role, operating) for role in ROLES}
    return fitted


def model_cards(params):
    """.model lines and the two wrapper subcircuits that stand in for the DVCCTA core."""
    lines = []
    for role in ROLES:
        values = " ".join(f"{name}={value:.8g}" for name, value in params[role].items())
        lines += [
            f".model dvccta_{role}_card {MODEL} {values}",
            f".subckt dvccta_{role} {PORTS}",
            f"Ncore {PORTS} dvccta_{role}_card",
            ".ends",
        ]
    return "\n".join(lines)


def _strip_core(body):
    """Stage1's own devices and wiring, with the extracted DVCCTA devices and their nets removed."""
    devices = []
    for statement in body:
        words = statement.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "xX":
            model, nodes = nodes[-1], nodes[:-1]
        else:
            model, nodes = words[0][0].lower(), nodes[:2]
        devices.append((statement, model.lower(), [node.lower() for node in nodes]))
    kept = [
        device for device in devices
        if not spicedeck.KIT_MOS.match(device[1])
        and not any(node.startswith("xcore_") for node in device[2])
        and len(set(device[2][:2])) > 1
    ]

    # drop what is left floating, until every inner net reaches a resistor at both ends
    while True:
        users = {}
        for _, model, nodes in kept:
            for node in set(nodes[:2]):
                users.setdefault(node, []).append(model)
        floating = {
            node for node, models in users.items()
            if not any(spicedeck.KIT_RESISTOR.match(model) for model in models) or len(models) < 2
        }
        remaining = [device for device in kept if not floating.intersection(device[2][:2]) - PORT_NETS]
        if len(remaining) == len(kept):
            return [statement for statement, _, _ in remaining]
        kept = remaining


def model_netlist():
    """The filter's netlist with both DVCCTA cores as the model, stage1's passives as signoff supplies them."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    output, body, inside = [], [], None
    for statement in spicedeck._statements(text):
        words = statement.lower().split()
        if words[0] == ".subckt":
            inside = words[1]
            body = []
            if inside not in ("dvccta", "stage1"):
                output.append(statement)
            continue
        if words[0] == ".ends" and inside is not None:
            if inside == "stage1":
                cores = [line for line in body if re.search(r"\bdvccta\s*$", line, re.I)]
                if cores:
                    devices = [line for line in body if line not in cores] + [STAGE1_CORE]
                else:
                    devices = _strip_core(body) + [STAGE1_CORE]
                output += [f".subckt stage1 {STAGE1_PORTS}"] + devices + [".ends"]
            elif inside != "dvccta":
                output.append(statement)
            inside = None
            continue
        if inside in ("dvccta", "stage1"):
            body.append(statement)
        else:
            output.append(statement)
    upper = re.sub(r"^(Xcore\b.*\b)dvccta\s*$", r"\1dvccta_two", spicedeck.upper_levels(), flags=re.I | re.M)
    return "\n".join(output) + "\n" + upper


def write_model_deck(name, params, deck_params, body, control, folder=None):
    """A deck of the filter built on the model, in the run folder or a worker's folder."""
    if not OSDI.exists():
        raise spicedeck.BenchError(f"{OSDI} is missing, run make model")
    netlist = model_cards(params) + "\n" + model_netlist()
    return spicedeck.write_deck(
        name, deck_params, body, f"pre_osdi {OSDI}\n{control}", folder=folder, netlist=netlist
    )
