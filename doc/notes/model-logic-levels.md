# Logic output levels in the settling run

model/logic.sp bridges the logic's outputs to the analog deck with dac bridges at 0 and 1.2 V, the nominal
vdd, whatever the corner's supply (1.14 V at ss, 1.26 V at ff). In bench loop's settling run these outputs
drive the band DAC bits, the pump's hold and the detector's enable, so at ss they overdrive those gates by
60 mV and at ff underdrive them by 60 mV.

We scaled each output by v(vdd) with a B-source behind a bridge at 0 and 1 V. The settling run at ss then
stopped at 40.7 ns on a NaN in the self-heating node of an HBT of the monitor converter ("Timestep too small"),
the same loss that the run showed when the logic's reset and mode drove the analog blocks. With the fixed 1.2 V
bridges the same deck runs through at every corner, so the fixed levels stay, and the overdrive is a known
difference of the settling run from the product. The loss of that HBT on a small change of the deck is the
fault to find before the levels can follow vdd.

Reproduce the loss with the scaled outputs and `signoff sim signoff/titdll.toml loop --corner ss`.
