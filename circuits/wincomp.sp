* HIGH THRESHOLD COMPARATOR
* NMOS pair for thresholds near 0.8 V. The cross-coupled loads are about 1.1 times the
* diodes, which gives 2 to 6 mV of hysteresis.
.subckt wincomp_hi inp inn out vbn vdd gnd
xnt tail vbn gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 ; 10 uA, same as the bias diode
xn1 side1 inp tail gnd sg13_lv_nmos w=4u l=0.5u ng=1 ; weak inversion
xn2 side2 inn tail gnd sg13_lv_nmos w=4u l=0.5u ng=1 ; matches xn1
xpd1 side1 side1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; wide, keeps the pair out of triode at ss
xpd2 side2 side2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; matches xpd1
xpx1 side1 side2 vdd vdd sg13_lv_pmos w=9u l=0.5u ng=2 ; 1.125 x xpd1, hysteresis
xpx2 side2 side1 vdd vdd sg13_lv_pmos w=9u l=0.5u ng=2 ; matches xpx1
xpo1 mirror side1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; copies side 1
xpo2 cmp side2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; copies side 2
xnm1 mirror mirror gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 ; sinks the side 1 copy
xnm2 cmp mirror gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 ; matches xnm1
xinv out cmp vdd gnd sg13g2_inv_1 ; restores a CMOS edge
.ends wincomp_hi

* LOW THRESHOLD COMPARATOR
* PMOS pair for thresholds near 0.4 V, otherwise the mirror image of wincomp_hi.
.subckt wincomp_lo inp inn out vbp vdd gnd
xpt tail vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; 10 uA, same as the bias diode
xp1 side1 inp tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; weak inversion
xp2 side2 inn tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; matches xp1
xnd1 side1 side1 gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 ; diode load
xnd2 side2 side2 gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 ; matches xnd1
xnx1 side1 side2 gnd gnd sg13_lv_nmos w=4.4u l=0.5u ng=1 ; 1.1 x xnd1, hysteresis
xnx2 side2 side1 gnd gnd sg13_lv_nmos w=4.4u l=0.5u ng=1 ; matches xnx1
xno1 mirror side2 gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 ; copies side 2
xno2 cmp side1 gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 ; copies side 1
xpm1 mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; sources the side 2 copy
xpm2 cmp mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; matches xpm1
xinv out cmp vdd gnd sg13g2_inv_1 ; restores a CMOS edge
.ends wincomp_lo

.subckt wincomp vctrl vwlo vwhi tlo thi vdd gnd

* BIAS
xrbias vdd vbn gnd rppd w=0.5u l=144u ; about 10 uA at tt
xnbias vbn vbn gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 ; diode for the nmos tail
xncopy vbp vbn gnd gnd sg13_lv_nmos w=2u l=0.5u ng=1 ; pmos tail reference
xpbias vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; diode for the pmos tail

* COMPARATORS
xhi vctrl vwhi thi vbn vdd gnd wincomp_hi ; thi high above vwhi
xlo vctrl vwlo tlo vbp vdd gnd wincomp_lo ; tlo high below vwlo

.ends wincomp
