* rectifier input stand-in: AC coupling into an rppd bias network
.subckt core_load outp outn vssa vb
xc1 outp cp cap_cmim w=18.2u l=18.2u
xc2 outn cn cap_cmim w=18.2u l=18.2u
xr1 cp rp vssa rppd w=0.5u l=98.19u
xr2 rp vb vssa rppd w=0.5u l=98.19u
xr3 cn rn vssa rppd w=0.5u l=98.19u
xr4 rn vb vssa rppd w=0.5u l=98.19u
xw1 outp vssa cparasitic c=50f
xw2 outn vssa cparasitic c=50f
.ends core_load
