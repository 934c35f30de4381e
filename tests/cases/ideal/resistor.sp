* emitter degeneration by a plain resistor
.subckt degenerated inp inn outp outn tail vcc gnd
xqp outn inp ep gnd npn13G2 Nx=1
xqn outp inn en gnd npn13G2 Nx=1
xrep ep tail gnd rppd w=0.5u l=1u b=0

REN en tail 200
.ends
