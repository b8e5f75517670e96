#!/usr/bin/env python3
"""Draws the datasheet's curves from the logs of a sign-off run.

Usage (after `make test`, or `signoff run signoff/baobab_tick.toml`):
    build/venv/bin/pip install matplotlib      # once; only this script uses it
    build/venv/bin/python doc/plots.py [RUN_DIR]

RUN_DIR defaults to build/signoff/baobab_tick (the run's folder). It reads
spec/cmp_slope/CORNER/run.log (d_<slope>_ns lines) and spec/sweep/tt/run.log ("sweep:" lines) and
writes doc/delay_vs_slope.png and doc/code_vs_current.png; from doc/model_sweep.csv (make
sweep-model) it draws doc/inl_dnl.png (generated: commit them with this script).
A missing log or line stops the script with an error; nothing is drawn from a partial run.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
HERE = os.path.dirname(os.path.abspath(__file__))


def read(path):
    if not os.path.isfile(path):
        sys.exit("plots.py: %s is missing" % path)
    with open(path) as f:
        return f.read()


def delay_vs_slope(run):
    """Comparator delay d(S) at each corner, from cmp_slope's d_<S>_ns lines (S in V/us)."""
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for c in CORNERS:
        text = read(os.path.join(run, "spec", "cmp_slope", c, "run.log"))
        pts = sorted((float(s.replace("p", ".")), float(d))
                     for s, d in re.findall(r"^d_([0-9p]+)_ns = ([-0-9.e+]+)", text, re.M))
        if len(pts) < 3:
            sys.exit("plots.py: cmp_slope at %s printed %d delays" % (c, len(pts)))
        ax.semilogx([p[0] for p in pts], [p[1] for p in pts], "o-", label=c)
    ax.set_xlabel("ramp slope at INN (V/us)")
    ax.set_ylabel("comparator delay (ns)")
    ax.set_title("bt_comparator, drawn and extracted")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "delay_vs_slope.png"))


def code_vs_current(run):
    """Code and code - f_clk*t against the input current, from the sweep at tt."""
    text = read(os.path.join(run, "spec", "sweep", "tt", "run.log"))
    rows = [tuple(float(x) for x in m) for m in
            re.findall(r"^sweep: ([0-9.e+]+) ([0-9]+) ([0-9]+) ([0-9.e+]+) ([-0-9.e+]+)$", text, re.M)]
    if len(rows) != 7:
        sys.exit("plots.py: the sweep printed %d readings, not 7" % len(rows))
    i_na = [r[0] for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4.5), dpi=100, sharex=True)
    a1.loglog(i_na, [r[1] for r in rows], "o-", label="code")
    a1.loglog(i_na, [r[2] for r in rows], "--", label="floor(f_clk Cf 0.5 V / I)")
    a1.set_ylabel("code")
    a1.legend()
    a1.grid(True, which="both", alpha=0.3)
    a2.semilogx(i_na, [r[4] for r in rows], "o-")
    a2.set_ylabel("code - f_clk t (counts)")
    a2.set_xlabel("input current (nA)")
    a2.grid(True, which="both", alpha=0.3)
    a1.set_title("whole circuit, tt (make sweep)")
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "code_vs_current.png"))


def inl_dnl():
    """The model's error, INL and DNL against I at each corner, from doc/model_sweep.csv."""
    runs = {}
    lines = [l for l in read(os.path.join(HERE, "model_sweep.csv")).splitlines() if not l.startswith("#")]
    cols = lines[0].split(",")
    for line in lines[1:]:
        cells = dict(zip(cols, line.split(",")))
        runs.setdefault(cells["run"], []).append(cells)
    if not runs or any(len(r) < 100 for r in runs.values()):
        sys.exit("plots.py: doc/model_sweep.csv holds %d runs, some short" % len(runs))
    fig, axes = plt.subplots(3, 1, figsize=(5, 6), dpi=100, sharex=True)
    for label, rows in runs.items():
        i_na = [float(r["i_na"]) for r in rows]
        axes[0].semilogx(i_na, [float(r["err_pct"]) for r in rows], label=label)
        axes[1].semilogx(i_na, [float(r["inl_lsb"]) for r in rows], lw=0.8, label=label)
        axes[2].semilogx(i_na[1:], [float(r["dnl_lsb"]) for r in rows[1:]], lw=0.8, label=label)
    axes[0].set_ylabel("t error after\nendpoint corr. (%)")
    axes[1].set_ylabel("INL (LSB)")
    axes[2].set_ylabel("DNL (LSB)")
    axes[2].set_xlabel("input current (nA)")
    axes[0].set_title("error model, blocks extracted (make sweep-model)", fontsize=10)
    for ax in axes:
        ax.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "inl_dnl.png"))


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "baobab_tick")
    delay_vs_slope(run)
    code_vs_current(run)
    inl_dnl()


if __name__ == "__main__":
    main()
