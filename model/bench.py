"""Bench 'model' (a signoff command bench): the error model from block simulations at one corner.

Run by signoff as `python3 -m model.bench` in the project's root, once for each corner (and each
temperature that a row asks for), with SIGNOFF_DIR, SIGNOFF_HEADER (models, corner, .temp, vdd,
vref, vthr) and SIGNOFF_NETLIST (bt_bias, bt_integrator, bt_comparator; the drawn ones extracted).
The decks in benches/model/ run there with ngspice -b, one thread each, two at a time, and write
binary raw files, read by model.raw.read_raw:
  cmp.sp    comparator (with bt_bias): delay against slope 0.008-1.25 V/us, offset, input noise
  integ_a.sp, integ_b.sp  integrator in place (bt_core, as benches/ramp.sp drives it) at 1 uA
            and at 100 nA:
            Cf_eff (100 nA slope), the effective start level and the start lag t0
  leak.sp   integrator-node leakage with the reset switch open, vint 0.4-1.0 V
  noise.sp  integrator output noise in reset (the level the opening switch freezes)
  core.sp   one transistor reading of bt_core at 300 nA (the agreement reference; not fitted)
From these, model.predict gives t(I) on a log grid over 10 nA - 1 uA (100 points a decade) and
the bench prints, as "name = value":
  err_pct          worst crossing-time error after the endpoint correction (line t = a/I + b through
                   10 nA and 1 uA), quantization excluded
  code_err_counts  worst |code - f_clk*t| over the grid, code = floor(f_clk*t) (model.fit.code_law)
  inl_lsb, dnl_lsb worst INL and DNL by the endpoint method, code against 1/I (model.fit.inl_dnl)
  agree_pct        |t_model - t_transistor| / t_transistor at 300 nA, in percent
It writes the sweep, one row per grid current, to model_sweep.csv in the run's folder
(model/table.py: `make sweep-model` gathers the corners' tables for the datasheet),
and prints the parameters (cf_eff_pf, vreset_v, vreset_rst_v, dv_start_mv, t0_ns, vos_mv, swing_v,
ileak_pa, d_*_ns) and
the jitter estimate (jitter_10n_ns, jitter_1u_ns: noise at the comparator's input over the slope;
an estimate, not a transient noise run). Exits non-zero when a simulation or a measurement fails.
"""
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from model import fit, predict, table
from model.crossing import crossing_time
from model.raw import read_raw

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
F_CLK = 100e6
I_LO, I_HI, I_AGREE = 10e-9, 1e-6, 300e-9
I_INTEG = {"a": 1e-6, "b": 100e-9}              # integ_a.sp, integ_b.sp: one instance each
SLOPES = [("0p008", 0.008e6), ("0p01", 0.01e6), ("0p02", 0.02e6), ("0p05", 0.05e6),
          ("0p1", 0.1e6), ("0p2", 0.2e6), ("0p5", 0.5e6), ("1", 1e6), ("1p25", 1.25e6)]
T_RAMP0 = 3e-6                                   # cmp.sp: INN leaves vref here
NOISE_F_LO = 1e3                                 # Hz: noise below one reading rate counts as drift
NGSPICE_TIMEOUT = 900                            # s, for each deck (polls of 1 s)


class BenchError(Exception):
    pass


def prepare(run):
    """bt_core's wiring and bt_drive in the run folder, with their includes made absolute."""
    for var, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        src = Path(os.environ[var])
        if src.resolve() != (run / name).resolve():
            shutil.copy(src, run / name)
    core = (ROOT / "ip" / "bt_core.spice").read_text().splitlines()
    # the blocks come from signoff's netlist (extracted where drawn), never from ip/ here
    (run / "core.spice").write_text("\n".join(l for l in core if not l.lower().startswith(".include")) + "\n")
    drive = (ROOT / "benches" / "bt_drive.spice").read_text()
    drive = drive.replace(".include stdcells.spice", f".include {ROOT / 'benches' / 'stdcells.spice'}")
    (run / "drive.spice").write_text(drive)
    for deck in DECKS.glob("*.sp"):
        shutil.copy(deck, run / f"model_{deck.name}")


def run_decks(run, names, slots=1):
    """ngspice -b on model_NAME.sp for each name, in order, `slots` at once, one thread each.

    main() runs two at a time: signoff runs a command's corners (and a row's 70 C) side by side as
    well, so a corner takes two cores; the two integrator decks, the longest, go first.
    Polled every second, at most NGSPICE_TIMEOUT polls per deck in all (a bounded loop)."""
    pending, running = list(names), []
    for _ in range(NGSPICE_TIMEOUT * len(names)):
        while pending and len(running) < slots:
            name = pending.pop(0)
            log = open(run / f"model_{name}.log", "w")
            p = subprocess.Popen(["ngspice", "-b", f"model_{name}.sp"], cwd=run, stdout=log,
                                 stderr=subprocess.STDOUT)
            running.append((name, log, p))
        for name, log, p in [r for r in running if r[2].poll() is not None]:
            running.remove((name, log, p))
            log.close()
            text = (run / f"model_{name}.log").read_text(errors="replace")
            bad = [l for l in text.splitlines()
                   if l.lower().startswith("error") or "simulation interrupted" in l.lower()]
            if p.returncode != 0 or bad:
                for _, _, q in running:
                    q.kill()
                raise BenchError(f"{name}.sp: ngspice exit {p.returncode}; {bad[:3]} (model_{name}.log)")
        if not pending and not running:
            return
        time.sleep(1)
    for _, _, q in running:
        q.kill()
    raise BenchError(f"ngspice ran past {NGSPICE_TIMEOUT * len(names)} s for {names}")


def at(t, v, tx):
    """v at time tx, linear between samples."""
    for k in range(len(t) - 1):
        if t[k] <= tx <= t[k + 1]:
            return v[k] + (v[k + 1] - v[k]) * (tx - t[k]) / (t[k + 1] - t[k])
    raise BenchError(f"time {tx:g} outside the run")


def integrate(f, y2, f_lo, f_hi):
    """Trapezoid integral of y2 over f_lo..f_hi (grid points inside the band)."""
    return sum((f[k + 1] - f[k]) * (y2[k] + y2[k + 1]) / 2 for k in range(len(f) - 1)
               if f[k] >= f_lo and f[k + 1] <= f_hi)


def comparator(run):
    """(vos, slopes, delays, vn_cmp, f_bw) from cmp.sp's raw files."""
    r = read_raw(run / "model_cmp_ofs.raw")
    t, vh = r["time"], r["v(vdd)"][0] / 2
    t_out = crossing_time(t, r["v(out)"], vh, rising=True, after=T_RAMP0)
    vos = at(t, r["v(inn)"], t_out) - at(t, r["v(inp)"], t_out)
    slopes, delays = [], []
    for name, s in SLOPES:
        r = read_raw(run / f"model_cmp_{name}.raw")
        t = r["time"]
        trip = at(t, r["v(inp)"], T_RAMP0) + vos
        t_trip = crossing_time(t, r["v(inn)"], trip, rising=False, after=T_RAMP0)
        t_out = crossing_time(t, r["v(out)"], r["v(vdd)"][0] / 2, rising=True, after=T_RAMP0)
        slopes.append(s)
        delays.append(t_out - t_trip)
    r = read_raw(run / "model_cmp_noise.raw")
    f, on, inn = r["frequency"], r["onoise_spectrum"], r["inoise_spectrum"]
    gain = [o / i for o, i in zip(on, inn)]
    if gain[0] < 1:
        raise BenchError(f"cmp.sp noise: gain {gain[0]:.3g} at {f[0]:g} Hz: not at the trip point")
    f_bw = next((fk for fk, g in zip(f, gain) if g < gain[0] / math.sqrt(2)), f[-1])
    vn_cmp = math.sqrt(integrate(f, [x * x for x in inn], NOISE_F_LO, f_bw))
    return vos, slopes, delays, vn_cmp, f_bw


def integrator(run, vref, vthr, vtrip, i_leak):
    """(vreset_eff, cf_eff, t0, vreset) from integ_a.sp (XA, 1 uA) and integ_b.sp (XB, 100 nA).

    Cf_eff: the 100 nA ramp's slope between 80% and 20% of the swing, where the OTA has long
    settled from the switch's opening (at 1 uA the first 100-400 ns still carry that lag).
    t0 and the effective start level: each ramp reaches the trip level vtrip = vthr + vos at t_k
    after the rst edge; with S_k = (I_k - i_leak)/Cf_eff both obey vreset_eff - S_k*(t_k - t0) =
    vtrip, two currents for the two unknowns. The level vint has at the rst edge (vreset) is kept
    to show the switch's step, vreset - vreset_eff (less S*t0).
    """
    hi, lo = vthr + 0.8 * (vref - vthr), vthr + 0.2 * (vref - vthr)
    cross, vreset = {}, {}
    for k in I_INTEG:
        r = read_raw(run / f"model_integ_{k}.raw")
        t, vh = r["time"], r["v(vdd)"][0] / 2
        vint = r[f"v(x{k}.vint)"]
        trst = crossing_time(t, r[f"v(rst{k})"], vh, rising=False)
        vreset[k] = at(t, vint, trst)
        cross[k] = crossing_time(t, vint, vtrip, rising=False, after=trst) - trst
        if k == "b":
            t_hi = crossing_time(t, vint, hi, rising=False, after=trst)
            t_lo = crossing_time(t, vint, lo, rising=False, after=t_hi)
            cf_eff = (I_INTEG[k] - i_leak) * (t_lo - t_hi) / (hi - lo)
    s = {k: (i - i_leak) / cf_eff for k, i in I_INTEG.items()}
    t0 = (s["a"] * cross["a"] - s["b"] * cross["b"]) / (s["a"] - s["b"])
    vreset_eff = vtrip + s["a"] * (cross["a"] - t0)
    return vreset_eff, cf_eff, t0, (vreset["a"] + vreset["b"]) / 2


def run_label():
    """'CORNER T C': the corner and temperature that signoff gives the run (SIGNOFF_CORNER, _TEMP)."""
    corner, temp = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    if not corner or not temp:
        raise BenchError("SIGNOFF_CORNER or SIGNOFF_TEMP is not set: not a signoff run")
    return f"{corner} {temp} C"


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vref = float(os.environ.get("SIGNOFF_VREF", 1.0))
    vthr = float(os.environ.get("SIGNOFF_VTHR", 0.5))
    prepare(run)
    run_decks(run, ["integ_b", "integ_a", "core", "cmp", "leak", "noise"], slots=2)

    # leakage: i(viin) > 0 is delivered into iin; the model's i_leak is drawn out, mean over the ramp
    r = read_raw(run / "model_leak.raw")
    inside = [i for v, i in zip(r["v(vint)"], r["i(viin)"]) if vthr <= v <= vref]
    i_leak = -sum(inside) / len(inside)

    vos, slopes, delays, vn_cmp, f_bw = comparator(run)
    vreset, cf_eff, t0, vreset_rst = integrator(run, vref, vthr, vthr + vos, i_leak)

    r = read_raw(run / "model_noise_op.raw")
    if abs(r["v(xcore.vint)"][0] - vref) > 0.05:
        raise BenchError(f"noise.sp: vint {r['v(xcore.vint)'][0]:.3f} V in reset: the operating point is not the reset")
    r = read_raw(run / "model_noise.raw")
    vn_int = math.sqrt(integrate(r["frequency"], [x * x for x in r["onoise_spectrum"]], NOISE_F_LO, 1e9))

    p = predict.Params(cf_eff=cf_eff, vreset=vreset, vthr=vthr, vos_cmp=vos, i_leak=i_leak, t0=t0,
                       slopes=slopes, delays=delays, vn_rms=math.hypot(vn_int, vn_cmp))

    # the model over the range, the endpoint correction, codes
    currents = predict.log_grid(I_LO, I_HI, 100)
    times = [predict.crossing_time(p, i) for i in currents]
    a, b = fit.endpoint_line(currents[0], times[0], currents[-1], times[-1])
    err = fit.err_pct(currents, times, a, b)
    codes = [fit.code_law(tk, F_CLK) for tk in times]
    inls, dnls, inl, dnl = fit.inl_dnl(currents, codes)
    table.write_sweep(run / "model_sweep.csv", run_label(),
                      table.sweep_rows(currents, times, a, b, codes, inls, dnls, F_CLK))

    # the transistors at 300 nA
    r = read_raw(run / "model_core.raw")
    t, vh = r["time"], r["v(vdd)"][0] / 2
    trst = crossing_time(t, r["v(rst)"], vh, rising=False)
    t_tr = crossing_time(t, r["v(cmp)"], vh, rising=True, after=trst) - trst
    t_md = predict.crossing_time(p, I_AGREE)

    figures = [
        ("cf_eff_pf", cf_eff * 1e12), ("vreset_v", vreset), ("vreset_rst_v", vreset_rst),
        ("dv_start_mv", (vreset_rst - vreset) * 1e3), ("t0_ns", t0 * 1e9),
        ("vos_mv", vos * 1e3), ("swing_v", predict.swing(p)), ("ileak_pa", i_leak * 1e12),
    ]
    figures += [(f"d_{name}_ns", d * 1e9) for (name, _), d in zip(SLOPES, delays)]
    figures += [
        ("vn_int_uv", vn_int * 1e6), ("vn_cmp_uv", vn_cmp * 1e6), ("f_bw_mhz", f_bw / 1e6),
        ("jitter_10n_ns", predict.jitter(p, I_LO) * 1e9), ("jitter_1u_ns", predict.jitter(p, I_HI) * 1e9),
        ("a_pc", a * 1e12), ("b_ns", b * 1e9),
        ("t10n_us", times[0] * 1e6), ("t1u_ns", times[-1] * 1e9),
        ("err_pct", max(abs(e) for e in err)),
        ("code_err_counts", fit.code_err_counts(codes, times, F_CLK)),
        ("inl_lsb", abs(inl)), ("dnl_lsb", abs(dnl)),
        ("t_model_300n_ns", t_md * 1e9), ("t_tr_300n_ns", t_tr * 1e9),
        ("agree_pct", 100 * abs(t_md - t_tr) / t_tr),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:          # a failed run or measurement: say what, exit non-zero
        print(f"model bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
