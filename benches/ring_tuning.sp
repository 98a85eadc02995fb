ring tuning, one band, four tap buffers with their tap loads
* run from benches/ with header.spice (models, .temp and the corner's .param lines) and
* cells.spice (ringstage, tapbuf and INVx2_ASAP7_75t_R) beside it
.include header.spice
.include cells.spice
.include ../circuits/ring.sp
.option method=trap
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 vtune=0.35 kicklevel={vdd} kickwidth=0.3n latched=0

* supplies
Vdd_ring vdd_ring 0 {vdd}
Vdd_tap vdd_tap 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}

* vctrl through the filter's output resistor
* the bench alters this source into a staircase of vctrl levels
Vtune tune 0 pwl(0 {vtune} 1 {vtune})
Rtune tune vctrl {10k*rspread}
Cstated_vctrl vctrl 0 {5f*wscale}

* band bits
Vbit0 bit0 0 {vdd*bit0}
Rbit0 bit0 b0 10k
Cstated_b0 b0 0 {3f*wscale}
Vbit1 bit1 0 {vdd*bit1}
Rbit1 bit1 b1 10k
Cstated_b1 b1 0 {3f*wscale}
Vbit2 bit2 0 {vdd*bit2}
Rbit2 bit2 b2 10k
Cstated_b2 b2 0 {3f*wscale}
Vbit3 bit3 0 {vdd*bit3}
Rbit3 bit3 b3 10k
Cstated_b3 b3 0 {3f*wscale}
Vbit4 bit4 0 {vdd*bit4}
Rbit4 bit4 b4 10k
Cstated_b4 b4 0 {3f*wscale}

* kick, high for the first kickwidth when kicklevel is 0 and low throughout when it is vdd
Vkick kick_in 0 pulse({kicklevel} {vdd} {kickwidth} 20p 20p 1 2)
xkick_driver 0 vdd_logic kick_in kick INVx2_ASAP7_75t_R
Cstated_kick kick 0 {3f*wscale}

xring vdd_ring 0 vctrl b0 b1 b2 b3 b4 kick p1 n1 p2 n2 p3 n3 p4 n4 ring

* tap buffers
xtap_s vdd_tap 0 p1 n1 s_p s_n tapbuf
Cstated_s_p s_p 0 {2f*wscale}
Cstated_s_n s_n 0 {2f*wscale}
xtap_d vdd_tap 0 p2 n2 d_p d_n tapbuf
Cstated_d_p d_p 0 {2f*wscale}
Cstated_d_n d_n 0 {2f*wscale}
xtap_o vdd_tap 0 p3 n3 o_p o_n tapbuf
Cstated_o_p o_p 0 {2f*wscale}
Cstated_o_n o_n 0 {2f*wscale}
xtap_x vdd_tap 0 p4 n4 x_p x_n tapbuf
Cstated_x_p x_p 0 {2f*wscale}
Cstated_x_n x_n 0 {2f*wscale}

* ring running from stage 1 in transition, or in its common-mode latch when latched is 1
* runs use uic because the operating point does not converge at ff_cold
.ic v(vctrl)={vtune} v(b0)={vdd*bit0} v(b1)={vdd*bit1} v(b2)={vdd*bit2} v(b3)={vdd*bit3}
+ v(b4)={vdd*bit4} v(p1)={vdd} v(n1)={vdd*latched} v(p2)=0 v(n2)={vdd*(1-latched)}
+ v(p3)={vdd} v(n3)={vdd*latched} v(p4)=0 v(n4)={vdd*(1-latched)}

* bank nodes of switched-off bits start at their stage output, on which they ride once settled;
* from 0 V they take about 10 ns to settle and the fast bands read 0.1 % fast meanwhile
.ic v(xring.xstage1.bank_p0)={vdd*(1-bit0)} v(xring.xstage1.bank_p1)={vdd*(1-bit1)}
+ v(xring.xstage1.bank_p2)={vdd*(1-bit2)} v(xring.xstage1.bank_p3)={vdd*(1-bit3)}
+ v(xring.xstage1.bank_p4)={vdd*(1-bit4)}
.ic v(xring.xstage3.bank_p0)={vdd*(1-bit0)} v(xring.xstage3.bank_p1)={vdd*(1-bit1)}
+ v(xring.xstage3.bank_p2)={vdd*(1-bit2)} v(xring.xstage3.bank_p3)={vdd*(1-bit3)}
+ v(xring.xstage3.bank_p4)={vdd*(1-bit4)}
.ic v(xring.xstage1.bank_n0)={vdd*latched*(1-bit0)} v(xring.xstage1.bank_n1)={vdd*latched*(1-bit1)}
+ v(xring.xstage1.bank_n2)={vdd*latched*(1-bit2)} v(xring.xstage1.bank_n3)={vdd*latched*(1-bit3)}
+ v(xring.xstage1.bank_n4)={vdd*latched*(1-bit4)}
.ic v(xring.xstage3.bank_n0)={vdd*latched*(1-bit0)} v(xring.xstage3.bank_n1)={vdd*latched*(1-bit1)}
+ v(xring.xstage3.bank_n2)={vdd*latched*(1-bit2)} v(xring.xstage3.bank_n3)={vdd*latched*(1-bit3)}
+ v(xring.xstage3.bank_n4)={vdd*latched*(1-bit4)}
.ic v(xring.xstage2.bank_n0)={vdd*(1-latched)*(1-bit0)} v(xring.xstage2.bank_n1)={vdd*(1-latched)*(1-bit1)}
+ v(xring.xstage2.bank_n2)={vdd*(1-latched)*(1-bit2)} v(xring.xstage2.bank_n3)={vdd*(1-latched)*(1-bit3)}
+ v(xring.xstage2.bank_n4)={vdd*(1-latched)*(1-bit4)}
.ic v(xring.xstage4.bank_n0)={vdd*(1-latched)*(1-bit0)} v(xring.xstage4.bank_n1)={vdd*(1-latched)*(1-bit1)}
+ v(xring.xstage4.bank_n2)={vdd*(1-latched)*(1-bit2)} v(xring.xstage4.bank_n3)={vdd*(1-latched)*(1-bit3)}
+ v(xring.xstage4.bank_n4)={vdd*(1-latched)*(1-bit4)}

.control
tran 4p 3n 0 4p uic
wrdata ring_tuning.txt v(s_p) v(s_n) v(vctrl)
.endc
.end
