#!/usr/bin/env python3
"""Landing points of ngspice's time grid against deck times on a lattice.

After a breakpoint in a quiet circuit ngspice takes steps of 0.1, 0.2, 0.4 and 0.8 times the
largest step and then the largest step, and adds each to its time in floating point. For every
breakpoint on a lattice, this counts the time points that fall short of the next lattice time by
more than ngspice's tolerance (100 ulps at the stop, 1e-10 of the largest step at a breakpoint)
and by less than 5e-21 s, the shortest last step that was seen to converge.
"""
import numpy as np

WINDOW = 5e-21
END = 6e-9


def lattice_times(k, lattice):
    # nearest doubles of k * lattice, as ngspice reads them from decimal text
    return k / np.float64(round(1 / lattice))


def count(step, lattice, last_breakpoint):
    t = lattice_times(np.arange(1, round(last_breakpoint / lattice) + 1, dtype=np.float64), lattice)
    breakpoints = len(t)
    delta = 0.1 * step
    for _ in range(4):
        t = t + delta
        delta = min(2 * delta, step)
    at_stop = at_breakpoint = 0
    for _ in range(int(END / step)):
        target = lattice_times(np.ceil(t / lattice - 1e-6), lattice)
        short = target - t
        near = short < WINDOW
        at_stop += int((near & (short > 100 * np.spacing(target))).sum())
        at_breakpoint += int((near & (short > 1e-10 * step)).sum())
        t = t + step
    return breakpoints, at_stop, at_breakpoint


def main():
    print("step_ps share largest_step_s lattice_ps breakpoints stops_in_danger breakpoints_in_danger")
    for step_ps in [1, 2, 3, 4, 5, 10, 20]:
        for share in [1.0, 0.9999]:
            # $& prints a vector with six significant digits
            largest = float("%.6g" % (step_ps * 1e-12 * share))
            for lattice, last_breakpoint in [(0.1e-12, 3e-9), (1e-15, 30e-12)]:
                breakpoints, at_stop, at_breakpoint = count(largest, lattice, last_breakpoint)
                print(f"{step_ps} {share} {largest!r} {lattice * 1e12:g} {breakpoints} {at_stop} {at_breakpoint}")


if __name__ == "__main__":
    main()
