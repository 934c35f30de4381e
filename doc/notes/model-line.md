# Verilog-A line

model/line.va is the line of the behavioural model. It is compiled by OpenVAF and loaded in ngspice with `pre_osdi` (or an `osdi` line in .spiceinit), and it is instantiated with the letter N. OpenVAF is continuous time only, so the module has no delay operator. Each tap is written as a function of the reference phase less its share of the line delay:

theta_k = phase - f_ref · (k/8) · D(vctrl, band, temperature)

where f_ref is the time derivative of the phase node. Tap k then crosses upwards where theta_k passes an integer, which is where the transistor tap would cross one k/8 line delay after t0.

## Ports

| Port | Dir | Description |
|---|---|---|
| phase | in | reference phase in cycles (1 V a cycle), rising reference crossing at every integer |
| vctrl | in | control voltage, draws no current |
| band0, band1, band2 | in | band code, CMOS bits, 1 above vbit (0.6 V) |
| temp | in | die temperature, 1 V a degree C |
| ibp | in | sinks the pump bias x · I_band, as linebias does |
| t0p, t0n … t8p, t8n | out | taps, high at vcc, low at vcc − swing |
| vmid, vwlo, vwhi | out | window centre and comparator thresholds |
| vcc, gnd | in | tap high level and reference |

The phase node must be driven by a source, for example `bphase phase 0 v = 800e6 * time` or a PWL ramp. A frequency step is a change of slope. A phase step of the reference moves every tap at once, where the transistor line shows it at t8 one line delay later, so the model's agreement is judged on a vctrl start off lock and not on a reference phase step.

## Delay, bias and window

The line delay D (t0 to t8, rising crossings, since the detector and the combiner time those alone) is a quartic in (vctrl − 0.6 V) for each band at −40, 27 and 125 °C, valid from 0.3 to 0.9 V. Beyond that range the quartic is continued with its end slope, flattening over 0.1 V as the v2i saturates. The three temperatures are blended by Lagrange weights, so the delay is smooth in temperature, and the temperature is clamped to −40 to 125 °C. The pump bias at ibp has the same form, and it falls to zero below 50 mV at ibp so that an operating point can always be found. vmid, vwlo and vwhi are blended from their values at the three temperatures.

vctrl reaches the delay through a first-order lag at `pole`, the replica amplifier's pole from vctrl to the load gates.
With `flight` above 0 the delay follows that lagged vctrl through a further first-order lag of flight times the
present delay, because a transistor edge meets the control of each stage as it passes. The pump bias takes the
lagged vctrl without it. The loop's step response sets 0.5, and every other run keeps the default of 0, which
leaves the lag node tied to ground (doc/notes/loop-tenth-cycles.md).

Card parameters (all have defaults, the tt line at 27 °C):

| Parameter | Meaning |
|---|---|
| delay_bB_T_cK | delay coefficient K of band B at T (cold, room, hot), s/V^K |
| bias_bB_T_cK | pump bias coefficient, A/V^K |
| vmid_T, vwlo_T, vwhi_T | window levels, V |
| pole | vctrl to delay pole, Hz |
| flight | further lag of the delay, as a share of the delay (0 for none) |
| swing, rise_time | tap swing a side (0.25 V) and 10 to 90 % time (60 ps) |
| duty, duty_step | duty of t0 and the duty added a stage |
| stuck_tap, stuck_level | tap held static (−1 for none) and its level |
| tap_mask | taps computed, bit k for tap k; the others are held low |
| timed_taps, resolution | taps whose rising crossings end a time step, and how far past the crossing (0 for no bound) |

## Fit

benches/fit.tcl writes the card. `fit::line_card dir corner` measures, at the present corner, the bands that the model's runs can visit at −40, 27 and 125 °C, found by emulating the band search on the measured curves (6 to 8 ramps of line.tcl and the bias decks), fills the other bands from the delay law, and writes `.model line_CORNER line ...` to dir/line_CORNER.mod, in about 4 CPU minutes at tt (doc/notes/model-run-time.md). `fit::band_card` writes one band at the corner's own temperature for the loop's step response. The fit entry itself writes a card with only the bands in use at the corner's own temperature, and the other entries keep their defaults.

Each ramp must hold without gaps from 0.12 V below vwlo to 0.12 V above vwhi at its temperature, which covers the ramp's lag and the step of the gain. A slow band may stop passing the reference further out, at low vctrl. The quartic is then fitted where the band holds and the model extends it over the rest of 0.3 to 0.9 V, and the run prints a note. The line bench's own rows judge the band there.

## Check against the transistor line

We compared the model with the transistor line in band 4 at tt, the band of lock at 800 MHz. The transistor line ran for 40 periods of its band's reference with vctrl held at each point, and the delay of rising crossings is the mean over the last six periods. The model ran on the card that the fit entry wrote in the same run. Command: `tclsh benches/loop.tcl fit -check 4` with the SIGNOFF_ variables of a tt run (results in SIGNOFF_DIR/check.txt).

| vctrl (V) | Transistor (ps) | Model (ps) | Difference |
|---|---|---|---|
| 0.430 (vwlo) | 1409.2 | 1412.0 | +0.20 % |
| 0.600 (vmid) | 1236.5 | 1246.3 | +0.79 % |
| 0.775 (vwhi) | 1095.9 | 1111.7 | +1.44 % |

Over the window the held line gives 907 ps/V and the model 869 ps/V, 4 % less.

The model matches the ramp curve that it was fitted to within 0.3 ps at these points, so the differences lie between the ramp of line.tcl and the held line. A line started from its operating point settles towards its delay with a time constant of about 12 periods (14 ns), and after 40 periods its delay still falls by about 0.2 ps a period, so the settled differences are slightly larger than in the table. A rest of 40 periods at vdd before the ramp left the ramp curve unchanged, so the ramp deck itself has no start-up error. A step of vctrl from vmid to vwlo on a settled line reaches 97 % of the new delay within three periods and the last 3 % with a time constant of about four periods. We have not found what shifts the ramp curve by the remaining 0.2 to 1.4 %.

The model has a single pole at the replica amplifier and no slow part.
