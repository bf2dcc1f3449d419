# ==========================================================================
# model/blocks.py: block runs at the corner, and the Params they give
# ==========================================================================
import math
import os
import re
import subprocess

import numpy as np

from meas.noise import read_raw
from meas.wave import read_table

from .netlist import loop_caps
from .params import Params

VOS1_TRIMMED = 0.15e-3     # offset_trimmed row's bound (Specification, binding rows), V
CMP_VOS_MM   = 30e-3       # comparator's mismatch offset: the comparator_offset row's bound, V
NOISE_BAND   = (10.0, 7.8e3)
SLEW_FROM    = 0.2         # differential output crossings that time the slew, V
SLEW_TO      = 0.6
SLEW_STEP    = 0.2         # differential input step, V (overdrive far past the linear range)
CMP_SPAN     = 2e-3        # comparator ramp: -CMP_SPAN .. +CMP_SPAN and back, V
CMP_CYCLES   = 16          # cycles each way: 0.25 mV a cycle


class BlockError(RuntimeError):
    pass


# ---- shared sources: supply, bias (10 uA into IREF), clocks held in phase 1, trim code 0 ----
SOURCES = """\
vvdd  vdd   0  {vdd}
vss   vss   0  0
iref  vdd   iref 10u
xbias vdd vss iref pd vbp vbpc bias
vcm   vcm   0  0.85
vcmi  vcmi  0  0.45
vp1   p1    0  {vdd}
vp1b  p1b   0  0
vp2   p2    0  0
vp2b  p2b   0  {vdd}
vpre  pre   0  0
vpreb preb  0  {vdd}
vpd   pd    0  0
vt0   t0    0  0
vt1   t1    0  0
vt2   t2    0  0
vt3   t3    0  0
vt4   t4    0  0
vt5   t5    0  0
vt6   t6    0  0
vts   ts    0  0
"""

# ---- one OTA open loop as in its integrator (see benches/gain.sp for the DC paths) ----
# input: AC source vac (and vstp, the slew step), plus a servo with a 1e12 s time constant that
# nulls the output difference at DC only; CMC gets 1 GOhm to the level its charge balance sets
# (CMC = VPR + output CM - VCMREF), for the operating point only. Load: each output's capacitance
# in phi2, Ci in series with the summing node's Cs (cl, from the netlist's capacitors).
OTA = """\
e{k}p  i{k}p vcmi vol = '0.5*(v(vac{k}) + v(stp)) - 0.5*v(s{k})'
e{k}n  i{k}n vcmi vol = '-0.5*(v(vac{k}) + v(stp)) + 0.5*v(s{k})'
vac{k} vac{k} 0 dc 0 ac 1
e{k}s  s{k}i 0 o{k}p o{k}n 1
r{k}s  s{k}i s{k} 1e9 noisy=0
c{k}s  s{k} 0 1e3
e{k}c  c{k}dc 0 vol = 'v(x{k}.vpr) + 0.5*(v(o{k}p) + v(o{k}n)) - v(vcm)'
r{k}c  c{k}dc x{k}.cmc 1e9 noisy=0
cl{k}p o{k}p 0 {cl:.4e}
cl{k}n o{k}n 0 {cl:.4e}
x{k} vdd vss i{k}p i{k}n o{k}p o{k}n vcm vbp vbpc p1 p1b p2 p2b pre preb pd {extra}ota{k}
"""

OTA_DECK = """\
* model block run: ota1 and ota2 open loop: DC gain and GBW (.ac), slew (.tran), noise (.noise)
* Each OTA as in its integrator: inputs at VCMI, CMFB reference VCM, bias cell from 10 uA, ota1's
* trim code 0, clocks held in phase 1, each output loaded by its phi2 load (Ci in series with Cs).
* DC paths for the operating point only, through noiseless 1 GOhm resistors: the CMFB control node
* CMC to the level its charge balance sets (VPR + output CM - VCM); the input to a servo with a
* 1e12 s time constant that nulls the output difference at DC and holds still in .ac, .tran, .noise.
.include {header}
.include {netlist}
* .noise does not run on KLU, which the header selects: the default sparse solver for this deck
.option sparse
{sources}
vstp stp 0 pwl(0 0 20n 0 21n {step} 300n {step} 301n -{step})
{ota1}
{ota2}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let c1 = (v(o1p) + v(o1n))/2
let c2 = (v(o2p) + v(o2n))/2
let d1 = v(o1p) - v(o1n)
let d2 = v(o2p) - v(o2n)
echo "op: ota1 CM $&c1 V diff $&d1 V; ota2 CM $&c2 V diff $&d2 V"
if abs(c1 - 0.85) > 0.05 or abs(c2 - 0.85) > 0.05 or abs(d1) > 0.05 or abs(d2) > 0.05
  echo "op: no operating point of the loops"
  quit 1
end
ac dec 20 1 1g
let m1 = mag(v(o1p,o1n)/v(vac1))
let m2 = mag(v(o2p,o2n)/v(vac2))
let p1 = 180/pi*cph(v(o1p,o1n)/v(vac1))
let p2 = 180/pi*cph(v(o2p,o2n)/v(vac2))
let f = real(frequency)
wrdata ac.dat f m1 p1 m2 p2
tran 0.2n 1.2u
let d1 = v(o1p) - v(o1n)
let d2 = v(o2p) - v(o2n)
wrdata tran.dat d1 d2
noise v(o1p,o1n) vac1 dec 20 {f0} {f1} 1
set filetype=ascii
setplot noise1
write noise1.raw
noise v(o2p,o2n) vac2 dec 20 {f0} {f1} 1
setplot noise3
write noise2.raw
quit 0
.endc
.end
"""

# ---- comparator: a slow differential ramp up and down at 2 MHz, D read each cycle ----
CMP_DECK = """\
* model block run: comparator offset and hysteresis from a ramp up and down, one strobe a cycle
.include {header}
.include {netlist}
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
vdd  vdd  0 {{vdd}}
vss  vss  0 0
vck  cks  0 pulse(0 {{vdd}} 300n 0.5n 0.5n 249n 500n)
rck  cks  ck 1k
vrst rsts 0 pwl(0 {{vdd}} 100n {{vdd}} 101n 0)
rrst rsts rst 1k
vdif dif  0 pwl({ramp})
einp inps 0 vol = '0.85 + 0.5*v(dif)'
einn inns 0 vol = '0.85 - 0.5*v(dif)'
rinp inps inp 1k
rinn inns inn 1k
cinp inp  0 0.5p
cinn inn  0 0.5p
xc   vdd vss inp inn ck rst d db comparator
cd   d    0 10f
cdb  db   0 10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n {tstop}
wrdata cmp.dat v(dif) v(d) v(vdd)
quit 0
.endc
.end
"""


# ---- running ngspice ----
def run_deck(workdir, name, text, log, outputs=()):
    for o in outputs:
        if os.path.exists(os.path.join(workdir, o)):
            os.remove(os.path.join(workdir, o))
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    bad = [ln for ln in (r.stdout + r.stderr).splitlines()
           if re.search(r"\berror\b|singular|timestep too small|no convergence", ln, re.I)
           and "simulation(s) aborted" not in ln]
    if r.returncode != 0 or bad:
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
        raise BlockError(f"{name}: ngspice exited {r.returncode}; {bad[:3]}\n{tail}")
    for ln in r.stdout.splitlines():
        if ln.startswith("op:"):
            log(f"{name}: {ln}")


# ---- figures from the records ----
def gain_gbw(f, mag, ph):
    """DC gain (V/V, signed by the phase at the lowest frequency) and unity-gain frequency (Hz,
    log-interpolated at the first fall through 1)."""
    if len(f) < 3 or np.any(np.diff(f) <= 0):
        raise BlockError("ac record: frequency does not increase")
    q = abs(((ph[0] + 180.0) % 360.0) - 180.0)
    if q > 5.0 and q < 175.0:
        raise BlockError(f"ac record: phase {ph[0]:.1f} deg at {f[0]:g} Hz is not DC")
    a0 = mag[0] if q <= 5.0 else -mag[0]
    below = np.nonzero(mag < 1.0)[0]
    if mag[0] <= 1.0 or below.size == 0:
        raise BlockError("ac record: the gain never crosses 1")
    k = below[0]
    lf = np.log(f[k - 1]) + (np.log(f[k]) - np.log(f[k - 1])) * (
        np.log(mag[k - 1]) / (np.log(mag[k - 1]) - np.log(mag[k])))
    return float(a0), float(np.exp(lf))


def crossing(t, y, level, t_from, rising):
    sel = t >= t_from
    tt, yy = t[sel], y[sel]
    hit = np.nonzero((yy[:-1] < level) & (yy[1:] >= level) if rising
                     else (yy[:-1] > level) & (yy[1:] <= level))[0]
    if hit.size == 0:
        raise BlockError(f"tran record: no {'rise' if rising else 'fall'} through {level} V after {t_from:g} s")
    i = hit[0]
    return float(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))


def slew(t, d):
    """Differential slew (V/s), the slower of the rise after 20 ns and the fall after 300 ns."""
    up = (SLEW_TO - SLEW_FROM) / (crossing(t, d, SLEW_TO, 20e-9, True) - crossing(t, d, SLEW_FROM, 20e-9, True))
    dn = (SLEW_TO - SLEW_FROM) / (crossing(t, d, -SLEW_TO, 300e-9, False) - crossing(t, d, -SLEW_FROM, 300e-9, False))
    if up <= 0 or dn <= 0:
        raise BlockError("tran record: slew of the wrong sign")
    return float(min(up, dn))


def read_noise(path):
    with open(path) as f:
        head = f.read(4000)
    if "Plotname: Noise Spectral Density Curves" not in head:
        raise BlockError(f"{path}: not a noise spectrum")
    return read_raw(path)


def swing(d):
    """Differential output limit (V): the smaller of the two saturated levels of the step record."""
    hi, lo = float(np.max(d)), float(-np.min(d))
    if hi <= SLEW_TO or lo <= SLEW_TO:
        raise BlockError(f"tran record: the output reached only +{hi:.3f} / -{lo:.3f} V")
    return min(hi, lo)


def noise_fit(raw, band=NOISE_BAND):
    """Input-referred white density (V/sqrt(Hz)) and 1/f coefficient (V^2: density^2 = kf/f), from
    the thermal and the 1/f generators, each divided by the gain and fitted over the band."""
    for need in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if need not in raw:
            raise BlockError(f"noise record: no vector {need}")
    f = raw["frequency"]
    sel = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if sel.sum() < 5:
        raise BlockError("noise record: fewer than 5 points in band")
    f = f[sel]
    g2 = (raw["onoise_spectrum"][sel] / raw["inoise_spectrum"][sel]) ** 2
    names = [n for n in raw if n.startswith("onoise.")]
    leaves = [n for n in names if not any(m.startswith(n + ".") for m in names)]
    fl = sum((raw[n][sel] ** 2 for n in leaves if n.endswith(".1overf")), np.zeros(f.size))
    th = sum((raw[n][sel] ** 2 for n in leaves if not n.endswith(".1overf")), np.zeros(f.size))
    if not np.any(fl > 0) or not np.any(th > 0):
        raise BlockError("noise record: no 1/f or no thermal generator")
    s_th = th / g2
    kf = fl / g2 * f
    # the white part: median over the band; 1/f: kf from the least squares of log density
    return float(math.sqrt(np.median(s_th))), float(np.exp(np.mean(np.log(kf))))


def comparator_fig(t, dif, d, vdd, t_first=300e-9, period=500e-9):
    """Offset and hysteresis (V) from D read 240 ns after each strobe: the input at the first 1 on
    the way up and the first 0 on the way down."""
    n = int((t[-1] - t_first) // period)
    if n < 8:
        raise BlockError("comparator record too short")
    ts = t_first + np.arange(n) * period
    tr = ts + 240e-9
    dd = np.interp(tr, t, d) > 0.5 * vdd[0]
    uu = np.interp(ts, t, dif)
    top = int(np.argmax(uu))
    up_hits = np.nonzero(dd[:top + 1])[0]
    dn_hits = np.nonzero(~dd[top:])[0]
    if up_hits.size == 0 or dn_hits.size == 0 or dd[0] or not dd[top]:
        raise BlockError("comparator: no decision change on the ramp (stuck or offset beyond the span)")
    v_up = uu[up_hits[0]]
    v_dn = uu[top + dn_hits[0]]
    return float(0.5 * (v_up + v_dn)), float(v_up - v_dn)


# ---- the corner's Params ----
def corner_env():
    env = {}
    for k in ("HEADER", "NETLIST", "TEMP", "CAP", "CORNER"):
        v = os.environ.get("SIGNOFF_" + k)
        if not v:
            raise BlockError(f"SIGNOFF_{k} is not set")
        env[k.lower()] = v
    for k in ("header", "netlist"):
        if not os.path.isfile(env[k]):
            raise BlockError(f"{env[k]}: no such file")
    return env


def corner_params(workdir=None, log=print):
    """Run the block decks at the corner of the SIGNOFF_* variables in workdir (default
    $SIGNOFF_DIR) and return that corner's Params; every figure read goes to log."""
    env = corner_env()
    workdir = workdir or os.environ.get("SIGNOFF_DIR")
    if not workdir or not os.path.isdir(workdir):
        raise BlockError("no work folder ($SIGNOFF_DIR)")
    text = open(env["netlist"]).read()
    caps = loop_caps(text, env["cap"])
    cs1, ci1, cs2, cd2, ci2 = (caps[k][0] for k in ("cs1", "ci1", "cs2", "cd2", "ci2"))
    cl1 = ci1 * cs1 / (ci1 + cs1)
    cl2 = ci2 * (cs2 + cd2) / (ci2 + cs2 + cd2)

    ota = OTA_DECK.format(
        header=env["header"], netlist=env["netlist"], sources=SOURCES, step=SLEW_STEP,
        f0=NOISE_BAND[0], f1=NOISE_BAND[1],
        ota1=OTA.format(k=1, cl=cl1, extra="t0 t1 t2 t3 t4 t5 t6 ts iref "),
        ota2=OTA.format(k=2, cl=cl2, extra=""))
    run_deck(workdir, "model_ota", ota, log, ("ac.dat", "tran.dat", "noise1.raw", "noise2.raw"))
    ac = read_table(os.path.join(workdir, "ac.dat"), need=("f", "m1", "p1", "m2", "p2"))
    tr = read_table(os.path.join(workdir, "tran.dat"), need=("time", "d1", "d2"))
    a0_1, gbw_1 = gain_gbw(ac["f"], ac["m1"], ac["p1"])
    a0_2, gbw_2 = gain_gbw(ac["f"], ac["m2"], ac["p2"])
    sr_1, sr_2 = slew(tr["time"], tr["d1"]), slew(tr["time"], tr["d2"])
    sw_1, sw_2 = swing(tr["d1"]), swing(tr["d2"])
    th_1, kf_1 = noise_fit(read_noise(os.path.join(workdir, "noise1.raw")))
    th_2, kf_2 = noise_fit(read_noise(os.path.join(workdir, "noise2.raw")))
    if a0_1 <= 1 or a0_2 <= 1:
        raise BlockError(f"an OTA's DC gain is not positive above 1: {a0_1:g}, {a0_2:g}")

    # levels at half steps: none at 0, where the decision is the simulator's
    step = 2.0 * CMP_SPAN / CMP_CYCLES
    up = (np.arange(CMP_CYCLES + 1) - CMP_CYCLES / 2.0 + 0.5) * step
    vals = np.concatenate((up, up[-2::-1]))
    pts = []
    for i, v in enumerate(vals):
        t0 = 300e-9 + i * 500e-9 - 200e-9
        pts.append(f"{max(t0, 0):.4e} {v:.6e} {t0 + 350e-9:.4e} {v:.6e}")
    tstop = 300e-9 + len(vals) * 500e-9
    cmp_deck = CMP_DECK.format(header=env["header"], netlist=env["netlist"], ramp=" ".join(pts),
                               tstop=f"{tstop:.4e}")
    run_deck(workdir, "model_cmp", cmp_deck, log, ("cmp.dat",))
    cm = read_table(os.path.join(workdir, "cmp.dat"), need=("time", "v(dif)", "v(d)", "v(vdd)"))
    cmp_vos, cmp_hyst = comparator_fig(cm["time"], cm["v(dif)"], cm["v(d)"], cm["v(vdd)"])

    p = Params(
        a1=cs1 / ci1, b1=cs1 / ci1, a2=cs2 / ci2, b2=cd2 / ci2,
        cs1=cs1, ci1=ci1, cs2=cs2, cd2=cd2, ci2=ci2,
        sig_cs1=caps["cs1"][1], sig_ci1=caps["ci1"][1], sig_cs2=caps["cs2"][1],
        sig_cd2=caps["cd2"][1], sig_ci2=caps["ci2"][1],
        a0_1=a0_1, gbw_1=gbw_1, sr_1=sr_1, a0_2=a0_2, gbw_2=gbw_2, sr_2=sr_2,
        swing_1=sw_1, swing_2=sw_2,
        temp_c=float(env["temp"]), ktc=True,
        vn_th_1=th_1, vn_kf_1=kf_1, vn_th_2=th_2, vn_kf_2=kf_2,
        vos1=VOS1_TRIMMED, cmp_vos=cmp_vos + CMP_VOS_MM, cmp_hyst=cmp_hyst)
    return p
