"""Charge against phase error from the detector and pump bench."""

import os

import numpy as np

from meas.edges import MeasError, read_table, run

BRANCH_PS = 6.0


# the bench's two ipump levels, the lowest and the highest of the lock points, with the span of
# their error steps in ps; the high level runs only +-6 ps to keep the bench inside its time
LEVELS = {"low": 20.0, "high": 6.0}
STEP_PS = 2.0


def measure_table(path, span):
    rows = int(round(2 * span / STEP_PS)) + 1
    table = read_table(path, ["err_ps", "q_fc"])
    order = np.argsort(table["err_ps"], kind="stable")
    error, charge = table["err_ps"][order], table["q_fc"][order]

    if len(error) != rows:
        raise MeasError(f"{path}: {len(error)} rows, need {rows}")
    if np.any(np.diff(error) <= 0):
        raise MeasError(f"{path}: repeated phase error")
    if not np.isclose(error[0], -span) or not np.isclose(error[-1], span):
        raise MeasError(f"{path}: errors must run from {-span:g} to {span:g} ps")

    nonzero = error != 0
    wrong = np.sign(charge[nonzero]) != np.sign(error[nonzero])

    # A falling curve is divided by the magnitude of its mean step, so it reads negative.
    mean_step = (charge[-1] - charge[0]) / (len(charge) - 1)
    if mean_step == 0:
        raise MeasError(f"{path}: charge is the same at both ends")
    step_ratio = np.min(np.diff(charge)) / abs(mean_step)

    gain = np.polyfit(error, charge, 1)[0]

    # The sampler's extra charge is half the jump between the outer branches, which leave
    # out the errors near zero where the sampler may turn.
    branch = min(BRANCH_PS, span - STEP_PS)
    late, early = error >= branch, error <= -branch
    jump = np.polyval(np.polyfit(error[late], charge[late], 1), 0.0) \
        - np.polyval(np.polyfit(error[early], charge[early], 1), 0.0)
    return int(np.count_nonzero(wrong)), step_ratio, gain, jump / 2


def measure(folder):
    """Wrong-sign steps over both currents, the low current's step ratio, then gain and extra
    charge at each current."""
    found = {level: measure_table(os.path.join(folder, f"pdcp_{level}.txt"), span) for level, span in LEVELS.items()}
    # The flat-zone ratio is read on the low level's full span. Over the high level's +-6 ps the
    # sampler's step weighs twice as much in the mean change.
    figures = [("sign_errors", sum(found[level][0] for level in LEVELS)),
               ("min_step_ratio", found["low"][1])]
    for level in LEVELS:
        figures += [(f"gain_fc_per_ps_{level}", found[level][2]), (f"extra_fc_{level}", found[level][3])]
    return figures


def main(argv=None):
    return run(measure, "meas.pdcp", argv)


if __name__ == "__main__":
    raise SystemExit(main())
