# Step of the ten transistor cycles

The ten transistor cycles of bench loop are meant to start from a step of about 10 ps, and their geometric fit
reads the loop's correction a cycle from how that step decays. At ff the step did not land. The open-loop run
that set vctrl read 4.35 ps where 10 ps was intended, the cycles started at 5.79 ps against a fitted static
error of 5.05 ps, and correction_pct (48.6 %) was read from half a picosecond of movement.

## Cause

The line was set 10 ps long on the lock band's curve. The whole deck's line runs a few ps shorter than that
curve at every corner we ran (about 7 ps at tt, 18 ps at ss and 5.7 ps at ff in the first CI run), and the
static error is positive. Both work against a step that makes the line long, so at ff they left almost nothing
of it. The open-loop run corrected vctrl by the curve's gain, which the whole deck does not follow exactly.

## Fix

We now start the cycles with the line 10 ps short on the curve, so the deck's own shortfall and the static
error both add to the step, and the open-loop run is gone. The bench prints step_ps, the distance from the
error at the fit's first cycle to the fitted static error, and fails when it is under 6 ps. The model side
starts from the same vctrl. A frequency step of the reference was weighed and not taken, because with the
detector disabled before the step it only moves the start error, and the static error would then be read at
793.6 MHz rather than at the loop's 800 MHz reference.

With this start the steps were -14.0, -11.3 and -18.2 ps at tt, ss and ff, the static errors 1.77, 1.11 and
2.48 ps and the corrections 13.3, 11.0 and 15.7 % a cycle (doc/results/loop-split.md). Reproduce with
`signoff sim signoff/titdll.toml loop --corner ff`.
