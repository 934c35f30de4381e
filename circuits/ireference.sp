.subckt ireference pbias nbias vcc gnd

* PTAT CORE
xp1 nb pbias vcc vcc sg13_hv_pmos w=10u l=2u ng=2      $ unit source, 16 uA at 27 C, long for output resistance
xp2 pbias pbias vcc vcc sg13_hv_pmos w=10u l=2u ng=2   $ same as xp1, diode of the mirror
xq1 nb nb gnd gnd npn13G2 Nx=1                         $ one emitter against eight
xq2 pbias nb qe gnd npn13G2 Nx=8                       $ eight emitters, 54 mV of delta Vbe at 27 C
xrr qe gnd gnd rppd w=1u l=13u b=0                     $ 3.41 kohm, trimmed for a 150 uA tail at lock

* NMOS BIAS
xp3 nbias pbias vcc vcc sg13_hv_pmos w=10u l=2u ng=2   $ unit source
xnd nbias nbias gnd gnd sg13_hv_nmos w=8u l=2u ng=2    $ unit sink diode, long for output resistance

* START-UP
* kick is high while no unit current flows, and xns then drags the mirror gate down until xnk takes kick low.
xpk kick gnd vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1    $ about 1 uA pull-up, far weaker than xnk
xnk kick nbias gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1   $ sinks several times xpk at the unit bias
xns pbias kick gnd gnd sg13_hv_nmos w=0.5u l=1u ng=1   $ small, so the kick current stays bounded
.ends ireference
