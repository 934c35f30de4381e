# Band DAC mirror on npn13G2

The first band DAC mirrored the v2i output with hv NMOS legs of 2 um by 0.6 um and source switches. Two faults showed in the dc and .ac runs at tt. The mirror ratio fell by 3.3 % from x = 0.8 to x = 1.2, because the legs drain into iband at 1.3 to 1.5 V while the diode sits at 0.8 V, which squeezed the x range to 0.81 to 1.17. Lengthening the legs to 1 um cut that to 1.8 %, but the ix node then became the slowest pole of the vctrl path (178 MHz at tt).

Each unit is now an npn13G2 with 6 kohm of rppd in its emitter and its share of the band switch below. The Early voltage of about 50 V held the ratio within 0.2 % over the x range. In the final line the response from vctrl to ix reaches 229 MHz at ss in band 0 at vwlo, the slowest point, so ix no longer sets the bandwidth. The switches were also widened to 4 um a unit so that their 15 mV drop stays small against the 50 mV of degeneration.
