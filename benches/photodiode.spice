* photodiode model: cathode on inp, photocurrent drawn out of inp
* tone of amp p-p at 10 MHz on a mean of amp/2, starting at its trough at t0
.subckt photodiode inp inn vss amp=2u t0=0 freq=10meg
ipd_mean inp vss pulse(0 {amp/2} {t0} 1p 1p 1 2)
ipd_tone inp vss dc 0 sin(0 {amp/2} {freq} {t0} 0 -90)
cpd inp vss 200f
cdummy inn vss 200f
.ends photodiode
