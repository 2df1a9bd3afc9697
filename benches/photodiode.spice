* photodiode model: cathode on inp, photocurrent drawn out of inp
* tone of amp p-p at 10 MHz on a mean of amp/2, starting at its trough at t0
* One source carries mean and tone: SIN holds vo + va sin(phase) = 0 before its delay.
.subckt photodiode inp inn vss amp=2u t0=0 freq=10meg
ipd inp vss dc 0 sin({amp/2} {amp/2} {freq} {t0} 0 -90)
cpd inp vss 200f
cdummy inn vss 200f
.ends photodiode
