.subckt mmd vdd vss ck p0 p1 p2 p3 ext fb cnt

* bench-only divider for the loop's settling run, fitted by benches/loop.py at its corner
* it divides the fitted ring's phase (global node ring_cycles) rather than counting ck edges,
* because an edge counter costs the run more than the transistor divider; it cannot miscount,
* so the lock run on transistors keeps the count
* mmd_modulus and mmd_lag are set by the deck, so the program bits are only loads
* the 18 cycles start fb high, as the transistor divider idles, and put its first rise near 3.6 ns
Bfb fb_int vss v = v(vdd,vss)/2*(1+tanh(30*sin(2*pi*(v(ring_cycles)-mmd_lag*ring_f_lock-18)/mmd_modulus)))
Bcnt cnt_int vss v = v(vdd,vss)/2*(1+tanh(30*sin(2*pi*(v(ring_cycles)-mmd_lag*ring_f_lock-18)/4)))
Rfb fb_int fb 1k
Rcnt cnt_int cnt 1k

* input load of the first cell's clock devices
Cck ck vss 0.5f
.ends mmd
