# Line gain with the planned steering range

The plan steered x from 0.8 to 1.2 with a slope of 0.8 a volt and expected the delay to follow 1/x, which gives a line gain K = T (dx/dv) / x of 1.0 ns/V at lock. With that v2i the first transistor line at tt gave 1469, 1282 and 1133 ps at x = 0.81, 1.0 and 1.20 in band 3, so K was 0.65 ns/V. The loop bandwidth is proportional to K and would have sat at about 8 MHz, on the lower limit.

The delay does not scale as 1/x. It follows x to the power -0.65 over the band, because the load is only partly resistive (the PMOS share grows with current, and its triode resistance rises with the swing) and the outputs do not settle fully within half a period.

We widened the steering to x = 0.72 to 1.28 (nine fixed and seven steered 2 um fingers) and raised the slope at vmid to 1.23 a volt (3.67 kohm of degeneration on a 40 um pair). The line bench at tt then gave K = 1.01 ns/V at lock in band 3, a tuning of 21.5 % against the 30 % limit, and an overlap of 0.51. The window thresholds stay at vmid -+ 0.7 V_lin, which now maps to x of about 0.80 and 1.20.
