* 50 MHz bench clocks through kit inverters on vddd
* phi1 and phi2 are non-overlapping by 1 ns each side; clk rises in the middle of phi2
* Before start every clock is low and every complement high.
.subckt bench_clocks phi1 phi1b phi2 phi2b clk vddd vss start=0
vp1 p1n vss pulse({vddd} 0 {start+0.5n} 0.1n 0.1n 8.4n 20n)
vp2 p2n vss pulse({vddd} 0 {start+10.5n} 0.1n 0.1n 8.4n 20n)
vck ckn vss pulse({vddd} 0 {start+13.5n} 0.1n 0.1n 9.9n 20n)
xi1 phi1 p1n vddd vss sg13g2_inv_1
xi2 phi1b phi1 vddd vss sg13g2_inv_1
xi3 phi2 p2n vddd vss sg13g2_inv_1
xi4 phi2b phi2 vddd vss sg13g2_inv_1
xi5 clk ckn vddd vss sg13g2_inv_2
.ends bench_clocks
