* ring taps, tap buffer drive and tap buffer input capacitance
.param vtune={vdd-0.15} fdrive=8g ringload=3.5f

Vdd_ring vdd_ring 0 {vdd}
Vdd_tap vdd_tap 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}

* ring in band 0, tap buffers as in jasfab_top with their stated loads
Vtune tune 0 {vtune}
Rtune tune vctrl {10k*rspread}
Cstated_vctrl vctrl 0 {5f*wscale}
Rkick kick 0 10k
Rb0 b0 0 10k
Rb1 b1 0 10k
Rb2 b2 0 10k
Rb3 b3 0 10k
Rb4 b4 0 10k
xring vdd_ring 0 vctrl b0 b1 b2 b3 b4 kick p1 n1 p2 n2 p3 n3 p4 n4 ring
xtap_sample vdd_tap 0 p1 n1 tap1_p tap1_n tapbuf
xtap_divider vdd_tap 0 p2 n2 tap2_p tap2_n tapfull
xtap_output vdd_tap 0 p3 n3 tap3_p tap3_n tapfull
xtap_dummy vdd_tap 0 p4 n4 tap4_p tap4_n tapbuf
Ctap1_p tap1_p 0 {2f*wscale}
Ctap1_n tap1_n 0 {2f*wscale}
Ctap2_p tap2_p 0 {2f*wscale}
Ctap2_n tap2_n 0 {2f*wscale}
Ctap3_p tap3_p 0 {2f*wscale}
Ctap3_n tap3_n 0 {2f*wscale}
Ctap4_p tap4_p 0 {2f*wscale}
Ctap4_n tap4_n 0 {2f*wscale}

* kit inverters as in the output buffer bench, with the ring node's load
Vloaded_p loaded_p_source 0 pulse({vdd} 0 100p 20p 20p {0.5/fdrive-20p} {1/fdrive})
Vloaded_n loaded_n_source 0 pulse(0 {vdd} 100p 20p 20p {0.5/fdrive-20p} {1/fdrive})
xloaded_p 0 vdd_logic loaded_p_source loaded_p INVx2_ASAP7_75t_R
xloaded_n 0 vdd_logic loaded_n_source loaded_n INVx2_ASAP7_75t_R
Cring_p loaded_p 0 {ringload*cspread}
Cring_n loaded_n 0 {ringload*cspread}
xtap_loaded vdd_tap 0 loaded_p loaded_n loaded_out_p loaded_out_n tapfull
Cloaded_p loaded_out_p 0 {2f*wscale}
Cloaded_n loaded_out_n 0 {2f*wscale}

* kit inverters as in the divider bench, unloaded
xbare_p 0 vdd_logic loaded_p_source bare_p INVx2_ASAP7_75t_R
xbare_n 0 vdd_logic loaded_n_source bare_n INVx2_ASAP7_75t_R
xtap_bare vdd_tap 0 bare_p bare_n bare_out_p bare_out_n tapfull
Cbare_p bare_out_p 0 {2f*wscale}
Cbare_n bare_out_n 0 {2f*wscale}

* input capacitance, each kind of buffer alone behind a kit inverter and an ammeter
Vstep_p step_p_source 0 pulse({vdd} 0 100p 20p 20p 480p 1n)
Vstep_n step_n_source 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)
xstep_slow_p 0 vdd_logic step_p_source step_slow_p INVx2_ASAP7_75t_R
xstep_slow_n 0 vdd_logic step_n_source step_slow_n INVx2_ASAP7_75t_R
xstep_full_p 0 vdd_logic step_p_source step_full_p INVx2_ASAP7_75t_R
xstep_full_n 0 vdd_logic step_n_source step_full_n INVx2_ASAP7_75t_R
Vmeter_slow step_slow_p slow_in 0
Vmeter_full step_full_p full_in 0
xslow vdd_tap 0 slow_in step_slow_n slow_out_p slow_out_n tapbuf
xfull vdd_tap 0 full_in step_full_n full_out_p full_out_n tapfull
Cslow_p slow_out_p 0 {2f*wscale}
Cslow_n slow_out_n 0 {2f*wscale}
Cfull_p full_out_p 0 {2f*wscale}
Cfull_n full_out_n 0 {2f*wscale}

* ring running from the start, stage 1 in transition
.ic v(vctrl)={vtune} v(p1)={vdd} v(n1)=0 v(p2)=0 v(n2)={vdd} v(p3)={vdd} v(n3)=0 v(p4)=0 v(n4)={vdd}
