* lock detector on the pump's legs, and the inwin load
xlockdet vdd_back 0 csrc csnk late en ib_det inwin lockdet
xinwin_load 0 vdd inwin inwin_load INVx2_ASAP7_75t_R
Cinwin inwin 0 {3f*wscale}
Cw_late late 0 {0.15f*wscale}
