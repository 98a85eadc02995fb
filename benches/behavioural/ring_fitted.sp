.global ring_cycles

.subckt ring vdd vss vctrl b0 b1 b2 b3 b4 kick p1 n1 p2 n2 p3 n3 p4 n4

* bench-only oscillator for the loop's settling run, fitted by benches/loop.py at its corner
* the fit holds in one band near the lock point, so the band bits and kick are only loads
* ring_f_lock, ring_v_lock, ring_kvco, ring_curve and ring_shape are set by the deck

Bfreq freq vss v = ring_f_lock + ring_kvco*(v(vctrl,vss)-ring_v_lock) + ring_curve*(v(vctrl,vss)-ring_v_lock)^2
Rfreq freq vss 1meg

* phase in cycles against a steady ring_f_lock, so the step size costs no frequency error
* and the node stays small, because a node that grows by a volt a cycle stalls the step control
Bphase vss phase i = 1p*(v(freq)-ring_f_lock)
Cphase phase vss 1p
Rphase phase vss 1e15
Bcycles ring_cycles 0 v = ring_f_lock*time+v(phase)

* eight phases 45 degrees apart, shaped to the measured slope at the crossing
Bp1 p1_int vss v = v(vdd,vss)/2*(1+tanh(ring_shape*sin(2*pi*(ring_f_lock*time+v(phase))-0*pi/4))/tanh(ring_shape))
Bn1 n1_int vss v = v(vdd,vss)/2*(1-tanh(ring_shape*sin(2*pi*(ring_f_lock*time+v(phase))-0*pi/4))/tanh(ring_shape))
Bp2 p2_int vss v = v(vdd,vss)/2*(1-tanh(ring_shape*sin(2*pi*(ring_f_lock*time+v(phase))-1*pi/4))/tanh(ring_shape))
Bn2 n2_int vss v = v(vdd,vss)/2*(1+tanh(ring_shape*sin(2*pi*(ring_f_lock*time+v(phase))-1*pi/4))/tanh(ring_shape))
Bp3 p3_int vss v = v(vdd,vss)/2*(1+tanh(ring_shape*sin(2*pi*(ring_f_lock*time+v(phase))-2*pi/4))/tanh(ring_shape))
Bn3 n3_int vss v = v(vdd,vss)/2*(1-tanh(ring_shape*sin(2*pi*(ring_f_lock*time+v(phase))-2*pi/4))/tanh(ring_shape))
Bp4 p4_int vss v = v(vdd,vss)/2*(1-tanh(ring_shape*sin(2*pi*(ring_f_lock*time+v(phase))-3*pi/4))/tanh(ring_shape))
Bn4 n4_int vss v = v(vdd,vss)/2*(1+tanh(ring_shape*sin(2*pi*(ring_f_lock*time+v(phase))-3*pi/4))/tanh(ring_shape))
Rp1 p1_int p1 1k
Rn1 n1_int n1 1k
Rp2 p2_int p2 1k
Rn2 n2_int n2 1k
Rp3 p3_int p3 1k
Rn3 n3_int n3 1k
Rp4 p4_int p4 1k
Rn4 n4_int n4 1k

* vctrl gate load of the transistor ring
Cvctrl vctrl vss {ring_vctrl_load}
.ends ring
