* 0.45 V common-mode reference through its source impedance
.subckt vref_source vref vss
vsrc src vss 0.45
rsrc src vref 2k
cdec vref vss 2p
.ends vref_source
