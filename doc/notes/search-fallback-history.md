# Search history after a fallback

## Failure

The first predictive search kept its history across a fallback, and did not fall back when the window had been moved against an end of the range. A step from mid-scale to code 0, followed by steps of one code every two conversions, then gave code 4 for an input of code 2 and code 7 for an input of code 5.

## Cause

After the step the history held one code at the window's edge, one binary code and four mid-scale codes. The fit extrapolated this to a centre far below zero and a slope of about −9 LSB per trial. The window was moved to 0 to 16 LSB, where all decisions below were taken for an input at the bottom of the range, so no fallback followed. The trial thresholds were shifted by up to 27 LSB and the interval closed on the wrong code, which went back into the history.

## Fix

A fallback now discards the history, and the binary conversion that follows fills all six codes with its own result, as the first conversion after wake-up does. The conversion that lost the input gives no `valid`, so the first code after a full-scale step is already the binary one. Seven decisions toward an end of the range, against a window that ends there, still give a code (0 or 127) and no fallback. A 30 Hz sine at 90 % of full scale does not fall back once it is tracked, so the discarded history costs nothing there (`tests/logic/tb_search.sv`).
