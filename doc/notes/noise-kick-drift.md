# Kicks read against a drifting line

The first impulse sensitivity deck of the noise bench started its transient from the operating point and kicked after four periods of warm-up. The t7 crossings then drifted for tens of ns as the HBTs warmed to their switching dissipation. The clean periods of t7 read 0.75 ps short of the reference period around the ninth period, 0.3 ps short around the fifteenth and 0.1 ps short around the thirtieth.

The drift showed up as a false memory. The stage kicks read the crossing after a kick moved by 9 to 85 % of the kicked one, and the doubled kick at the end of the run, where the line had settled, read 0.6 %. The single and doubled kicks at one index differed by 11 % (−12.28 against −10.94 ps/fC).

## Fix

- A run without kicks now lasts 24 periods. It places the kick targets and writes its end state.
- The run with the kicks starts from that state through .ic, a whole number of periods in, so the reference is at the same phase. With uic the HBTs of the bias amplifier lost the first time point, so the operating point is solved with the nodes held at the state instead.
- A stage crossing and the two after it are read against the line from the clean crossing before the kick to the third after it, so what drift is left drops out.

After the fix the clean periods of t7 stay within about 0.03 ps of the reference period. In the tt run of the bench as it stands the doubled stage kick agrees with the single kicks within 1.4 %, and the two crossings after a kick carry 3.9 % of its shift (isf_stage_memory_share).

The run without kicks and the longer groups of four periods took the deck from about 66 to 72 CPU s at tt.

Runs: the first figures come from the first version of the deck at tt (band 3, vctrl 0.627 V). The figures after the fix come from `signoff sim signoff/titdll.toml noise --corner tt --out build/noise/tt`, extraction.
