* emitter area by m= instead of Nx
.subckt follower b e vcc gnd
xbias e bias gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
xmirror bias bias gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1
xq vcc b e gnd npn13G2 Nx=1 m=4
.ends
