.subckt banddac ix iband band0 band1 band2 vdd gnd

* INPUT DIODE
xqd1 ix ix ed1 gnd npn13G2 Nx=1                    $ five units share x I_v, about 8 uA each at lock
xrd1 ed1 sd gnd rppd w=1u l=23u b=0                $ 6 kohm, 50 mV against Vbe mismatch
xqd2 ix ix ed2 gnd npn13G2 Nx=1                    $ same as the first unit
xrd2 ed2 sd gnd rppd w=1u l=23u b=0                $ same as the first unit
xqd3 ix ix ed3 gnd npn13G2 Nx=1                    $ same as the first unit
xrd3 ed3 sd gnd rppd w=1u l=23u b=0                $ same as the first unit
xqd4 ix ix ed4 gnd npn13G2 Nx=1                    $ same as the first unit
xrd4 ed4 sd gnd rppd w=1u l=23u b=0                $ same as the first unit
xqd5 ix ix ed5 gnd npn13G2 Nx=1                    $ same as the first unit
xrd5 ed5 sd gnd rppd w=1u l=23u b=0                $ same as the first unit
xsd sd vdd gnd gnd sg13_hv_nmos w=20u l=0.5u ng=5  $ always on, one 4 um finger a unit like the code switches

* FIXED LEGS
xqf1 iband ix ef1 gnd npn13G2 Nx=1                 $ six units, npn for a fast ix node and a 50 V Early voltage
xrf1 ef1 sf gnd rppd w=1u l=23u b=0                $ 6 kohm, 50 mV against Vbe mismatch
xqf2 iband ix ef2 gnd npn13G2 Nx=1                 $ same as the first unit
xrf2 ef2 sf gnd rppd w=1u l=23u b=0                $ same as the first unit
xqf3 iband ix ef3 gnd npn13G2 Nx=1                 $ same as the first unit
xrf3 ef3 sf gnd rppd w=1u l=23u b=0                $ same as the first unit
xqf4 iband ix ef4 gnd npn13G2 Nx=1                 $ same as the first unit
xrf4 ef4 sf gnd rppd w=1u l=23u b=0                $ same as the first unit
xqf5 iband ix ef5 gnd npn13G2 Nx=1                 $ same as the first unit
xrf5 ef5 sf gnd rppd w=1u l=23u b=0                $ same as the first unit
xqf6 iband ix ef6 gnd npn13G2 Nx=1                 $ same as the first unit
xrf6 ef6 sf gnd rppd w=1u l=23u b=0                $ same as the first unit
xsf sf vdd gnd gnd sg13_hv_nmos w=24u l=0.5u ng=6  $ always on, one finger a unit

* CODE LEGS
xq01 iband ix e01 gnd npn13G2 Nx=1                 $ one unit for band0, same as the fixed units
xr01 e01 s0 gnd rppd w=1u l=23u b=0                $ 6 kohm, 50 mV against Vbe mismatch
xs0 s0 band0 gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 $ one 4 um finger a unit, 15 mV at 8 uA
xq11 iband ix e11 gnd npn13G2 Nx=1                 $ same as the first unit
xr11 e11 s1 gnd rppd w=1u l=23u b=0                $ same as the first unit
xq12 iband ix e12 gnd npn13G2 Nx=1                 $ same as the first unit
xr12 e12 s1 gnd rppd w=1u l=23u b=0                $ same as the first unit
xs1 s1 band1 gnd gnd sg13_hv_nmos w=8u l=0.5u ng=2 $ 2 fingers for 2 units
xq21 iband ix e21 gnd npn13G2 Nx=1                 $ same as the first unit
xr21 e21 s2 gnd rppd w=1u l=23u b=0                $ same as the first unit
xq22 iband ix e22 gnd npn13G2 Nx=1                 $ same as the first unit
xr22 e22 s2 gnd rppd w=1u l=23u b=0                $ same as the first unit
xq23 iband ix e23 gnd npn13G2 Nx=1                 $ same as the first unit
xr23 e23 s2 gnd rppd w=1u l=23u b=0                $ same as the first unit
xq24 iband ix e24 gnd npn13G2 Nx=1                 $ same as the first unit
xr24 e24 s2 gnd rppd w=1u l=23u b=0                $ same as the first unit
xs2 s2 band2 gnd gnd sg13_hv_nmos w=16u l=0.5u ng=4 $ 4 fingers for 4 units
.ends banddac
