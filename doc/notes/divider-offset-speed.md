# Input offset network limited the speed at ss

The first version of the dead-input offset sized the follower sinks for 200 uA and 400 uA, with a 750 ohm series rppd on each side. div8 alone at ss with a 300 mV-a-side sine through 50 ohm then divided only up to 9 GHz and miscounted at 10 GHz, where the design without the offset had reached 12 GHz.

The clock pair bases, two per side with their wire load, hold about 30 fF. At about 200 uA the p-side follower slewed at about 7 V/ns, below the 11 V/ns of the input at 12 GHz, and the 750 ohm added about 20 ps of RC. At 12 GHz the differential clock swing fell to 285 mV peak to peak around the 123 mV offset, so the clock pair no longer switched.

We resized the sinks for 300 uA and 600 uA (270 and 480 uA at tt) and cut the series rppd to 500 ohm. The offset at ss is 115 mV, against 123 mV before, for about 0.4 mA more from vcc. div8 alone at ss now divides a sine up to 12.5 GHz (13 GHz miscounts) and 40 ps-edged pulses up to 11 GHz (12 GHz miscounts). Without the offset it had divided a 12 GHz sine, the highest frequency tried there.
