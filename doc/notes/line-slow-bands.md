# Slow bands do not pass an 800 MHz reference

The line bench first ran every band with an 800 MHz reference while vctrl ramped from 0 to vdd. At tt, band 0 started from rest at vctrl = 0 did not pass the reference to t8 until vctrl reached about 0.65 V. The duty error of the taps grew along the line (t6 swung from -174 to +33 mV) and t8 stayed low. The same band passed the reference down to 0 V once it was running. At ss, band 0 stopped passing the reference below about 0.4 V even when running, with the delay readings erratic below 0.45 V.

A stage that is slow against the period does not settle its output in a half period, so its gain at the reference frequency falls towards 1 while its gain at dc stays near V_sw / 2 V_T. A duty error then grows from stage to stage. In band 0 at ss and x = 0.72 the line holds nearly two periods of 800 MHz, a point that the loop never uses, since the band search and the drift tracking only visit bands whose delay at vmid lies near one period.

Each band now runs with a reference near the frequency it would lock at (band 3 at 800 MHz, the others scaled by (6 + code) to the power -0.65, from 615 MHz for band 0 to 1016 MHz for band 7), and every ramp starts at vdd, where all bands pass the reference from rest. The bench fails when a band leaves a gap in its delay curve, so a band that stops passing its reference cannot go unnoticed. With that, all bands were measured rail to rail at tt, ss and ff.

The logic should not leave the line in a band far slower than the reference at low vctrl, since it may stop there. A search that starts from band 4 at vmid, as planned, does not.
