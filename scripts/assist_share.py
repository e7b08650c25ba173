#!/usr/bin/env python3
# ===========================================================================
# assist_share.py    linear model of one assisted integrator in p2
# ===========================================================================
"""Share of an integrator's net charge that the assisting capacitor delivers
in p2a, and the output error left at the end of p2, against the size of the
assisting capacitor and the length of p2a.

One side of the differential integrator, in pF, ns, mS and V. The branch
capacitor Cs steps its input plate from Vs to 0 through a switch; the OTA is
a transconductance with a current limit; the assisting capacitor Ca holds
-Vs on its input plate and the old output on its output plate, and both
plates are switched (to the output and to 0) during p2a."""

import argparse

import numpy as np


def transfer(cs, cint, ca, co, cp, gm, limit, ron_branch, ron_assist, assist_ns,
             signal=0.1, stop_ns=22.0, step_ns=0.002):
    vx = vy = va = 0.0
    vp, vb = signal, -signal
    cpa = 0.02 * ca + 1e-3
    start = ca * (va - vb)
    delivered = None
    for index in range(int(stop_ns / step_ns)):
        on = index * step_ns < assist_ns
        if not on and delivered is None:
            delivered = start - ca * (va - vb)
        branch = -vp / ron_branch
        assist_out = (vy - va) / ron_assist if on else 0.0
        assist_in = -vb / ron_assist if on else 0.0
        amplifier = np.clip(-gm * vx, -limit, limit)
        # charge balance at the branch plate, Ca's plates, the summing node and the output
        matrix = np.array([
            [-cs, 0, cs, 0, 0],
            [0, 0, 0, -ca, ca + cpa],
            [0, 0, 0, ca + cpa, -ca],
            [cs + cp + cint, -cint, -cs, 0, 0],
            [-cint, co + cint, 0, 0, 0],
        ])
        rates = np.linalg.solve(matrix, [branch, assist_in, assist_out, 0, amplifier - assist_out])
        vx, vy, vp, va, vb = np.array([vx, vy, vp, va, vb]) + rates * step_ns
    final = cs * signal / cint
    return (delivered or 0.0) / (cs * signal), (vy - final) / final


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cint", type=float, default=1.6)
    parser.add_argument("--branch", type=float, default=0.88, help="branch sum over Cint")
    args = parser.parse_args()
    cint = args.cint
    print("gm   Ca/Cint  p2a   share  error at 22 ns")
    for gm in (1.5, 3.0):
        for ratio in (1.0, 1.5, 2.0, 3.0):
            for assist in (1.0, 2.0, 4.0, 7.0):
                share, error = transfer(args.branch * cint, cint, ratio * cint, 0.4, 0.15, gm, 0.3, 0.3, 0.3, assist)
                print(f"{gm:<4} {ratio:<8} {assist:<5} {100 * share:5.1f}  {100 * error:+.4f} %")


if __name__ == "__main__":
    main()
