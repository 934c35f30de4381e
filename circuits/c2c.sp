* INPUT STAGE ON VCC
* A bipolar pair sharpens the slow tap edge, and followers with a divider take it down to
* the CMOS input range. The capacitor across the upper divider resistor passes the edge at
* nearly full swing, while the divider alone sets the common mode (about 0.75 V).
.subckt c2c_front inp inn op on vcc gnd
xq1 cn inp tail gnd npn13G2 Nx=1 ; 80 uA, one emitter keeps the tap load low
xq2 cp inn tail gnd npn13G2 Nx=1 ; same as xq1
xrt tail gnd gnd rppd w=0.5u l=36u ; 18.5 kohm, 80 uA from the tap common mode
xrc1 vcc cn gnd rppd w=0.5u l=7u ; 3.6 kohm, 0.3 V swing, base-collector forward bias stays below 0.35 V
xrc2 vcc cp gnd rppd w=0.5u l=7u ; same as xrc1
xqp vcc cp ep gnd npn13G2 Nx=1 ; follower, 30 uA
xqn vcc cn en gnd npn13G2 Nx=1 ; same as xqp
xr1p ep op gnd rppd w=0.5u l=50u ; 25.7 kohm, upper divider arm
xr2p op gnd gnd rppd w=0.5u l=48u ; 24.7 kohm, common mode near 0.75 V at every corner
xr1n en on gnd rppd w=0.5u l=50u ; same as xr1p
xr2n on gnd gnd rppd w=0.5u l=48u ; same as xr2p
xcp op ep cap_cmim w=7u l=7u ; 74 fF, smallest cap, 18 x the gate load it drives
xcn on en cap_cmim w=7u l=7u ; same as xcp
.ends c2c_front

* DIFFERENTIAL TO SINGLE-ENDED AMPLIFIER
.subckt c2c_amp ip in o nb vdd gnd
xmt tail nb gnd gnd sg13_lv_nmos w=3u l=0.5u ng=2 ; 3 x the bias diode, about 90 uA
xm1 d1 ip tail gnd sg13_lv_nmos w=3u l=0.13u ng=1 ; switched fully by 0.15 V
xm2 o in tail gnd sg13_lv_nmos w=3u l=0.13u ng=1 ; same as xm1
xm3 d1 d1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; mirror, small for a fast mirror pole
xm4 o d1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; same as xm3
.ends c2c_amp

.subckt c2c_inv a y vdd gnd wn=0.8u wp=1.6u
xn y a gnd gnd sg13_lv_nmos w={wn} l=0.13u ng=1 ; width set by the instance
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ; width set by the instance
.ends c2c_inv

.subckt c2c inp inn out vcc vdd gnd
xf inp inn op on vcc gnd c2c_front

* BIAS
xrb vdd nb gnd rppd w=0.5u l=40u ; 20.6 kohm, about 30 uA
xmb nb nb gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 ; bias diode, long for matching with the tails

* AMPLIFIERS
* Two mirror amplifiers with swapped inputs. Each one is slow on the edge that goes through
* its mirror, and the weak latch lets the fast edge of either one switch both outputs, so
* rising and falling delays match.
xa op on oa nb vdd gnd c2c_amp
xb on op ob nb vdd gnd c2c_amp
xia oa xa vdd gnd c2c_inv wn=0.8u wp=1.6u ; restores oa
xib ob xb vdd gnd c2c_inv wn=0.8u wp=1.6u ; same as xia
xla xb xa vdd gnd c2c_inv wn=0.2u wp=0.4u ; latch, a quarter of xia
xlb xa xb vdd gnd c2c_inv wn=0.2u wp=0.4u ; same as xla

* OUTPUT
xo xa out vdd gnd c2c_inv wn=2u wp=4u ; drives about 30 fF of detector input and wire
xd xb dummy vdd gnd c2c_inv wn=2u wp=4u ; same load on xb as xo on xa
.ends c2c

* Input load of one c2c, for the taps with no converter. The input network is copied whole;
* its CMOS gates are copied with grounded channels, a difference the follower hides from the tap.
.subckt c2c_load inp inn vcc gnd
xf inp inn op on vcc gnd c2c_front
xgp1 gnd op gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 ; as xa.xm1
xgp2 gnd op gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 ; as xb.xm2
xgn1 gnd on gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 ; as xa.xm2
xgn2 gnd on gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 ; as xb.xm1
.ends c2c_load
