import concurrent.futures
import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

import sys  # noqa: E402
sys.path.insert(0, str(ROOT))
from model import circuit, figures, loop  # noqa: E402
from model.measure import crossings, sample  # noqa: E402

COMMON = """* {title}
.include "{header}"
.include "{netlist}"

* SUPPLIES, BIAS AND STATIC PHASES (integrating)
vvdda vdda 0 {{vdd}}
vvddd vddd 0 {{vddd}}
vpd pd 0 0
xls pd pd_a pdb_a vddd vdda 0 levelshift
xbias ib1 ib2 ib3 pd_a pdb_a vdda 0 bias
{dummy}
vcm vcm_source 0 0.9
rcm vcm_source vcm 50k
ccm vcm 0 4p
vph1 phi1 0 0
vph1b phi1b 0 {{vddd}}
vph2 phi2 0 {{vddd}}
vph2b phi2b 0 0
vrst rst 0 0
vrstb rstb 0 {{vddd}}
"""

# Bench-only holds for nodes that only the clocked circuit sets. In .op, .ac and .noise a hold is a
# 1e12 H inductor. In a transient it is a 1 S conductance that opens at 1 to 2 ns, because an
# inductor there turns the solver's current tolerance, times L, into volts (doc/failures.md).
HOLD_RELEASE = "vhold hold 0 pwl(0 1 1n 1 2n 0)"


def hold(name, a, b, transient):
    """One hold between nodes a and b."""
    return f"b{name} {a} {b} i=v({a},{b})*v(hold)" if transient else f"l{name} {a} {b} 1e12"


def integrator1_holds():
    """Integrator 1's integrating capacitors and OTA1's inputs, held in a transient as in the integrating phase."""
    return "\n".join([HOLD_RELEASE] + [hold(name, a, b, True) for name, a, b in
                                        (("gp", "outp", "xint.gp"), ("gn", "outn", "xint.gn"),
                                         ("xp", "xint.xp", "vcm"), ("xn", "xint.xn", "vcm"))])


# The SC CMFB of OTA1 sets its control node only when clocked; this bench-only loop gives it the settled level.
CMFB_AID = """
* CMFB OPERATING POINT
{hold_cm}
ecm cmref 0 vol='v(ib1) + 0.5*(v(outp)+v(outn)) - v(vcm)'
"""

# Kit devices of the size of each OTA's ib diode (OTA1's MB1, OTA2's M11) load the bias outputs
# of an OTA that a bench leaves out. They only keep the bias cell's mirrors in saturation.
OTA1_DIODE = "xdummy1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"
OTA2_DIODE = "xdummy2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74"

RON = """
* SWITCH ON-RESISTANCE AT MID-RAIL
xsw swa swb vddd 0 vdda 0 tg
vswa swa 0 0.9
vswb swb swa 1m
"""

# Integrator 1 with its switches at their integrating-phase levels. Nodes that only the clocked
# circuit sets are held at their levels (hold).
INTEGRATOR1 = """
* INTEGRATOR 1 IN THE INTEGRATING PHASE
xint vin vin outp outn vcm refp refn ib1 phi1 phi1b phi1 phi1b phi2 phi2b dp dpb dn dnb rst rstb pd_a pdb_a vdda 0 integrator1
vdp dp 0 {{vddd}}
vdpb dpb 0 0
vdn dn 0 0
vdnb dnb 0 {{vddd}}
{holds}
"""

# One transmission gate at mid-rail, for the noise bench's Ron
SWITCH = COMMON + RON + """
.control
op
let ron = 1m / abs(i(vswb))
echo "ron = $&ron"
.endc
.end
"""

OPEN_LOOP = COMMON + """{cmfb_aid}
* {ota} OPEN LOOP FOR ITS INPUT NOISE
{instance}
lfp outp gn 1e12
lfn outn gp 1e12
cip gp drive 1
cin gn 0 1
vin drive 0 dc 0 ac 1
xlp outp 0 sky130_fd_pr__cap_mim_m3_1 W={load} L={load}
xln outn 0 sky130_fd_pr__cap_mim_m3_1 W={load} L={load}

.control
noise v(outp,outn) vin dec 20 1k 100Meg
setplot noise1
wrdata {folder}/{spectrum} inoise_spectrum
ac dec 20 1k 10G
let gain = db(v(outp) - v(outn))
meas ac unity when gain=0 fall=1
let omega_t = 2 * pi * unity
echo "omega_t = $&omega_t"
ac lin 1 100k 100k
let cin = abs(imag(i(vin))) / (2 * pi * 100k)
echo "cin = $&cin"
.endc
.end
"""

OTA_INSTANCE = {
    "ota1": "xota gp gn outp outn vcm ib1 phi1 phi1b phi2 phi2b pd_a pdb_a vdda 0 ota1",
    "ota2": "xota gp gn outp outn vcm ib2 pd_a pdb_a vdda 0 ota2",
}

# Integrator 1 takes a swap of refp and refn in its integrating phase, a 0.5 FS output step.
# Integrator 2 leaves reset, samples 0.5 FS in phi1 and integrates it in phi2, a 0.125 FS step.
# Its phi1 lasts nearly half a clock period, as after the sequencer's reset, because with a
# mismatch sample OTA2 took over 100 ns to settle from the reset release. Phi1 ends 40 ns before
# phi2, so that its switches' kick has settled before the 20 ns in which the level must be steady.
TRANSFER = COMMON + CMFB_AID + """{integrator1}
* The level shifter's latch is set by pd low; without this guide the operating point of some
* mismatch samples left it where the transient could not start.
.nodeset v(xls.latch)=0 v(xls.latch_b)={{vdd}} v(xls.pdb_d)={{vddd}} v(pd_a)=0 v(pdb_a)={{vdd}}
.include "{root}/spice/integrator2.spice"
vrefp refp_source 0 pwl(0 {ref_high} {step1} {ref_high} {step1_end} {ref_low})
rrefp refp_source refp 10
vrefn refn_source 0 pwl(0 {ref_low} {step1} {ref_low} {step1_end} {ref_high})
rrefn refn_source refn 10
vin vin 0 0.9
""" + INTEGRATOR1 + RON + """
* INTEGRATOR 2, ITS OWN PHASES THROUGH 100 OHM
vv1p v1p_source 0 {v1_high}
rv1p v1p_source v1p 100
vv1n v1n_source 0 {v1_low}
rv1n v1n_source v1n 100
vr2 r2_source 0 pwl(0 {{vddd}} 40n {{vddd}} 41n 0)
vr2b r2b_source 0 pwl(0 0 40n 0 41n {{vddd}})
vp1e p1e_source 0 pwl(0 {{vddd}} {p1e_end} {{vddd}} {p1e_fall} 0)
vp1eb p1eb_source 0 pwl(0 0 {p1e_end} 0 {p1e_fall} {{vddd}})
vp1 p1_source 0 pwl(0 {{vddd}} {p1_end} {{vddd}} {p1_fall} 0)
vp1b p1b_source 0 pwl(0 0 {p1_end} 0 {p1_fall} {{vddd}})
vp2 p2_source 0 pwl(0 0 {step2} 0 {step2_end} {{vddd}})
vp2b p2b_source 0 pwl(0 {{vddd}} {step2} {{vddd}} {step2_end} 0)
rr2 r2_source r2 100
rr2b r2b_source r2b 100
rp1e p1e_source p1e 100
rp1eb p1eb_source p1eb 100
rp1 p1_source p1 100
rp1b p1b_source p1b 100
rp2 p2_source p2 100
rp2b p2b_source p2b 100
xint2 v1p v1n out2p out2n vcm ib2 p1 p1b p1e p1eb p2 p2b r2 r2b pd_a pdb_a vdda 0 integrator2

.control
save v(outp) v(outn) v(out2p) v(out2n) i(vswb)
op
let ron = 1m / abs(i(vswb))
echo "ron = $&ron"
tran 1p {stop} 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {folder}/transfer.txt v(outp) v(outn) v(out2p) v(out2n)
.endc
.end
"""
STEP1, STEP2 = 50e-9, 490e-9   # the input steps; integrator 2 leaves reset at 40 ns
REF_HIGH, REF_LOW = 1.35, 0.45     # refp and refn before the swap
V1_HIGH, V1_LOW = 1.125, 0.675     # integrator 2's input, 0.5 FS
# The swap moves the reference across Cs by twice its difference.
INPUT1_FS = 2 * (REF_HIGH - REF_LOW) / loop.FULL_SCALE_V
INPUT2_FS = (V1_HIGH - V1_LOW) / loop.FULL_SCALE_V


# Integrators 1 and 2 clocked as in the loop, for b1 and b2. The clock generator and the DAC
# drive are the circuit's own, the decisions come from a source, and the states are read in
# phi1, 10 ns before each clk fall, where the whole-circuit run reads them.
CLOCKED = """* {title}
.include "{header}"
.include "{netlist}"
{integrator1}
.include "{root}/spice/integrator2.spice"
.include "{root}/spice/summer.spice"
.option klu

* SUPPLIES, BIAS AND REFERENCES
vvdda vdda 0 {{vdd}}
vvddd vddd 0 {{vddd}}
vpd pd 0 0
xls pd pd_a pdb_a vddd vdda 0 levelshift
.nodeset v(xls.latch)=0 v(xls.latch_b)={{vdd}} v(xls.pdb_d)={{vddd}} v(pd_a)=0 v(pdb_a)={{vdd}}
xbias ib1 ib2 ib3 pd_a pdb_a vdda 0 bias
vrefp refp_source 0 {ref_high}
rrefp refp_source refp 10
vrefn refn_source 0 {ref_low}
rrefn refn_source refn 10
xvcm refp refn vcm pd_a pdb_a vdda 0 vcm

* INPUT, CLOCK, DECISIONS AND RESET THROUGH 100 OHM
vinp inp_source 0 {vin_high}
rinp inp_source vinp 100
vinn inn_source 0 {vin_low}
rinn inn_source vinn 100
vclk clk_source 0 pulse(0 {{vddd}} {half:.6e} 1n 1n {high:.6e} {period:.6e})
rclk clk_source clk 100
vq q_source 0 {q}
rq q_source q 100
vqb qb_source 0 {qb}
rqb qb_source qb 100
vrst rst_source 0 pwl(0 {{vddd}} {release:.6e} {{vddd}} {release_end:.6e} 0)
rrst rst_source rst 100
vrstb rstb_source 0 pwl(0 0 {release:.6e} 0 {release_end:.6e} {{vddd}})
rrstb rstb_source rstb 100

* THE LOOP WITHOUT ITS COMPARATOR DECISION
xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b strobe vddd 0 clockgen
xdac phi2 q qb dp dpb dn dnb vdda 0 dacdrive
xint vinp vinn outp outn vcm refp refn ib1 phi1 phi1b phi1e phi1eb phi2 phi2b dp dpb dn dnb rst rstb pd_a pdb_a vdda 0 integrator1
xint2 outp outn out2p out2n vcm ib2 phi1 phi1b phi1e phi1eb phi2 phi2b rst rstb pd_a pdb_a vdda 0 integrator2
xsum vinp vinn outp outn out2p out2n vcm vcm sp sn vcm phi1 phi1b phi2 phi2b 0 vdda vdda 0 summer
xcmp sp sn strobe qc qcb vdda 0 comparator
""" + CMFB_AID + """{holds}

.control
save v(clk) v(outp) v(outn) v(out2p) v(out2n)
tran 1n {stop:.6e} 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {folder}/clocked.txt v(clk) v(outp) v(outn) v(out2p) v(out2n)
.endc
.end
"""
CLOCKED_INPUT_FS = 0.3
RESET_CYCLES, CLOCKED_CYCLES = 4, 16
STATE_LEAD = 10e-9


def decisions(levels, vdd, falls, delay=2e-9):
    """PWL of a decision that takes levels[k] (+-1) just after clk fall k and holds it through the phi2 after."""
    if len(levels) == 0 or len(levels) != len(falls) or any(level not in (-1.0, 1.0) for level in levels):
        raise ValueError("the decisions must be +-1, one for each clk fall")
    points = [(0.0, levels[0])]
    for fall, (before, after) in zip(falls[1:], zip(levels[:-1], levels[1:])):
        if after != before:
            points += [(fall + delay, before), (fall + delay + 1e-9, after)]
    return "pwl(" + " ".join(f"{time:.6e} {vdd if level > 0 else 0}" for time, level in points) + ")"


def clocked(folder, fields):
    """(x, bits, v1, v2): the input and decisions of CLOCKED_CYCLES cycles of integrators 1 and 2
    after a reset, with the states each decision saw (FS)."""
    period = 1 / loop.FS_HZ
    include, cmfb = integrator1_source(fields["netlist"])
    bits = loop.run(np.full(CLOCKED_CYCLES, CLOCKED_INPUT_FS))[0]
    # The clk source falls at whole periods; rst falls on the rising edge before the first decision.
    falls = [(RESET_CYCLES + 1 + k) * period for k in range(CLOCKED_CYCLES)]
    release = RESET_CYCLES * period + period / 2
    differential = CLOCKED_INPUT_FS * loop.FULL_SCALE_V
    values = dict(title="Integrators 1 and 2 clocked with set decisions", integrator1=include,
                  hold_cm=hold("cm", cmfb, "cmref", True), holds=integrator1_holds(),
                  ref_high=REF_HIGH, ref_low=REF_LOW, vin_high=f"{0.9 + differential / 2:.6f}", vin_low=f"{0.9 - differential / 2:.6f}",
                  half=period / 2, high=period / 2 - 1e-9, period=period,
                  q=decisions(bits, "{vdd}", falls), qb=decisions(-bits, "{vdd}", falls),
                  release=release, release_end=release + 1e-9, stop=falls[-1] + 20e-9, **fields)
    simulate(folder, "clocked", CLOCKED.format(**values))
    time, clk, outp, outn, out2p, out2n = figures.table(folder / "clocked.txt", 6).T
    vddd = float(os.environ["SIGNOFF_VDDD"])
    seen = crossings(time, clk, vddd / 2, rising=False)
    if len(seen) != RESET_CYCLES + CLOCKED_CYCLES or np.max(np.abs(seen[RESET_CYCLES:] - falls)) > 5e-9:
        raise SystemExit(f"the clocked integrators saw {len(seen)} clk falls, not the {RESET_CYCLES + CLOCKED_CYCLES} set")
    held = seen[RESET_CYCLES:] - STATE_LEAD
    v1 = (sample(time, outp, held) - sample(time, outn, held)) / loop.FULL_SCALE_V
    v2 = (sample(time, out2p, held) - sample(time, out2n, held)) / loop.FULL_SCALE_V
    return CLOCKED_INPUT_FS, bits, v1, v2


# One unit of each capacitor array at the corner, whose MIM density reaches the bench only through
# the kit's parameters in the header
MIM_UNITS = """* MIM unit capacitors at the corner
.include "{header}"
vlarge large 0 dc 0 ac 1
xlarge large 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
vsmall small 0 dc 0 ac 1
xsmall small 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11

.control
ac lin 1 100k 100k
let large = abs(imag(i(vlarge))) / (2 * pi * 100k)
let small = abs(imag(i(vsmall))) / (2 * pi * 100k)
echo "unit_large = $&large"
echo "unit_small = $&small"
.endc
.end
"""
# Units of each array, one side: integrator 1 of 15.6 um units, integrator 2 of 11 um units
UNITS = {"cs1": ("large", 3), "ccds": ("large", 3), "cf1": ("large", 12), "cs2": ("small", 1), "cf2": ("small", 4)}


def capacitors(units):
    """Each array's capacitance (F, one side) from the capacitance of its unit (F) by size."""
    if set(units) != {"large", "small"} or not all(0 < value < 1e-12 and np.isfinite(value) for value in units.values()):
        raise ValueError(f"the MIM units must be two capacitances under 1 pF, large and small: {units}")
    return {name: count * units[size] for name, (size, count) in UNITS.items()}


def mim_capacitors(folder, header):
    """capacitors() at this corner, from one simulated unit of each size."""
    printout = simulate(folder, "mim_units", MIM_UNITS.format(header=header))
    return capacitors({size: figures.printed(printout, f"unit_{size}") for size in ("large", "small")})


# Set by scripts/replay.py: each simulation's output is read from its log in the run folder, which
# an earlier run left there, in place of running ngspice again.
REPLAY = False


def simulate(folder, name, text):
    if REPLAY:
        log = folder / f"{name}.log"
        if not log.is_file():
            raise SystemExit(f"the run folder {folder} holds no {log.name} to replay")
        return log.read_text()
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*[Tt]imestep too small)", output):
        raise SystemExit(f"ngspice failed in {name}, see {folder / (name + '.log')}")
    return done.stdout


def deck(folder, path, header, netlist, includes=()):
    """A deck bench run as signoff runs it: the header and netlist included under its title line."""
    title, _, body = Path(path).read_text().partition("\n")
    lines = [title, *(f'.include "{file}"' for file in (header, netlist, *includes)), body]
    return simulate(folder, Path(path).stem, "\n".join(lines))


def integrator1_source(netlist):
    """(include line, CMFB node) for integrator 1: its extraction is flat, so OTA1's nodes are
    prefixed xota_, while the schematic keeps OTA1 as the instance xota. The schematic is in the
    netlist when the bench runs on schematics, and is included otherwise."""
    text = Path(netlist).read_text()
    if re.search(r"(?mi)^\.subckt\s+integrator1\s", text):
        if "xota_cmc" in text:
            return "", "xint.xota_cmc"
        if not re.search(r"(?mi)^xota\s", text):
            raise SystemExit("the netlist's integrator1 has neither the net xota_cmc nor the instance xota")
        return "", "xint.xota.cmc"
    return f'.include "{ROOT}/spice/integrator1.spice"', "xint.xota.cmc"


def input_noise(folder, fields, ota):
    """(Nop, 1/f corner, omega_t, Cin) of one OTA in open loop."""
    spectrum = f"{ota}_noise.txt"
    cmfb_aid = CMFB_AID.format(hold_cm=hold("cm", "xota.cmc", "cmref", False)) if ota == "ota1" else ""
    text = OPEN_LOOP.format(title=f"{ota.upper()} input noise", ota=ota.upper(), instance=OTA_INSTANCE[ota],
                            dummy=OTA2_DIODE if ota == "ota1" else OTA1_DIODE, cmfb_aid=cmfb_aid,
                            load=30 if ota == "ota1" else 20, spectrum=spectrum, **fields)
    printout = simulate(folder, f"{ota}_open_loop", text)
    frequency, density = figures.table(folder / spectrum, 2).T
    nop, corner = figures.input_noise(frequency, density)
    return nop, corner, figures.printed(printout, "omega_t"), figures.printed(printout, "cin")


def transfer(folder, fields):
    """(Ron, step and 20-to-80% slope of integrator 1, the same of integrator 2) from one transient."""
    include, cmfb = integrator1_source(fields["netlist"])
    values = dict(title="Integrators 1 and 2, one transfer each", dummy="", integrator1=include,
                  hold_cm=hold("cm", cmfb, "cmref", True), holds=integrator1_holds(),
                  step1=STEP1, step1_end=STEP1 + 1e-9, step2=STEP2, step2_end=STEP2 + 1e-9,
                  p1e_end=STEP2 - 40e-9, p1e_fall=STEP2 - 39e-9, p1_end=STEP2 - 35e-9, p1_fall=STEP2 - 34e-9,
                  ref_high=REF_HIGH, ref_low=REF_LOW, v1_high=V1_HIGH, v1_low=V1_LOW,
                  stop=STEP2 + circuit.SETTLE_S + 20e-9, **fields)
    printout = simulate(folder, "transfer", TRANSFER.format(**values))
    ron = figures.printed(printout, "ron")
    time, outp, outn, out2p, out2n = figures.table(folder / "transfer.txt", 5).T
    step1, slope1 = figures.step_response(time, outp - outn, STEP1 + 0.5e-9)
    step2, slope2 = figures.step_response(time, out2p - out2n, STEP2 + 0.5e-9)
    return ron, step1, slope1, step2, slope2


@dataclasses.dataclass
class Blocks:
    first: circuit.Integrator
    second: circuit.Integrator
    offset: float                 # comparator trip point on u (FS), second-order mode
    parts: dict                   # sampled-noise parts of one side of each integrator (V^2)
    printout: dict                # block figures as the benches print them
    third: circuit.Integrator = None   # integrator 3, a second instance of integrator 2's cell
    offset3: float = 0.0               # comparator trip point on u (FS), third-order mode


def measure(folder, jobs=1):
    """Every block figure that the model takes, simulated at this corner in this run folder. The
    block simulations are independent ngspice processes, jobs of them at a time, longest first."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    fields = dict(header=header, netlist=netlist, root=ROOT, folder=folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {
            "ota2": pool.submit(deck, folder, ROOT / "benches/ota2.sp", header, netlist),
            "clocked": pool.submit(clocked, folder, fields),
            "offset": pool.submit(deck, folder, ROOT / "benches/comparator_offset.sp", header, netlist, [STD_CELLS]),
            "transfer": pool.submit(transfer, folder, fields),
            "ota1": pool.submit(deck, folder, ROOT / "benches/ota1.sp", header, netlist),
            "noise1": pool.submit(input_noise, folder, fields, "ota1"),
            "noise2": pool.submit(input_noise, folder, fields, "ota2"),
            "caps": pool.submit(mim_capacitors, folder, header),
        }
        done = {name: run.result() for name, run in runs.items()}
    ota1 = figures.read(done["ota1"], figures.OTA1)
    ota2 = figures.read(done["ota2"], figures.OTA2)
    offset_mv = figures.printed(done["offset"], "offset_mv")
    nop1, corner1, _, _ = done["noise1"]
    nop2, corner2, _, _ = done["noise2"]
    ron, step1, slope1, step2, slope2 = done["transfer"]
    x, bits, v1, v2 = done["clocked"]
    caps = done["caps"]

    first, parts1 = figures.first_integrator(ota1, step1, INPUT1_FS, slope1, nop1, ron, temp, cs=caps["cs1"])
    second, parts2 = figures.second_integrator(ota2, step2, INPUT2_FS, slope2, nop2, ron, temp, cs=caps["cs2"])
    static = first.b, second.b
    first, second = figures.fitted(first, second, x, bits, v1, v2)
    printout = {
        "ota1_gain_db": ota1["gain_hold_db"], "ota1_unity_mhz": first.unity / 2e6 / np.pi, "ota1_pm_deg": ota1["pm_int_deg"],
        "ota1_beta": ota1["beta_int"], "ota1_nop_nv": np.sqrt(nop1) * 1e9, "ota1_flicker_corner_khz": corner1 / 1e3,
        "ota1_slope_v_per_us": slope1 * 1e-6,
        "ota2_gain_db": ota2["gain_db"], "ota2_gain_edge_db": min(ota2["gain_swing_pos_db"], ota2["gain_swing_neg_db"]),
        "ota2_edge_fs": second.edge, "ota2_unity_mhz": second.unity / 2e6 / np.pi, "ota2_pm_deg": ota2["pm_integrate_deg"],
        "ota2_beta": ota2["beta_integrate"], "ota2_nop_nv": np.sqrt(nop2) * 1e9,
        "ota2_slope_v_per_us": slope2 * 1e-6,
        "ron_kohm": ron / 1e3, "comparator_offset_mv": offset_mv,
        "b1": first.b, "b2": second.b, "b1_static": static[0], "b2_static": static[1],
        "cs1_pf": caps["cs1"] * 1e12, "cs2_pf": caps["cs2"] * 1e12,
    }
    # Integrator 3 is a second instance of integrator 2's cell, so it takes integrator 2's figures.
    return Blocks(first, second, figures.comparator_offset(offset_mv * 1e-3), {1: parts1, 2: parts2}, printout,
                  third=second, offset3=figures.comparator_offset(offset_mv * 1e-3, x_units=2))
