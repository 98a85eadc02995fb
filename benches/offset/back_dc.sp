* detector back end at held inputs, for the seeds' pump and lockdet copies

.param hp_ref=0.28 hn_ref=0.28 hp_slope=0 hn_slope=0 error_ref=0
.param bit0=0 bit1=0 bit2=0 bit3=1

vdd vdd 0 {vdd}

* held inputs along the timing error (node error, in ps), each seed adds its own held offset.
* The bench drives error and out_level from one swept index, and both window ends then share
* one operating point.
Ehp hp_base 0 vol='hp_ref + hp_slope*(v(error) - error_ref)'
Ehn hn_base 0 vol='hn_ref + hn_slope*(v(error) - error_ref)'

* pump window held open or closed, and the static bits, through 10 kohm
Vpump_level pump_level 0 {vdd}
Vpumpb_level pumpb_level 0 0
Rpump pump pump_level 10k
Rpumpb pumpb pumpb_level 10k
Rlate late 0 10k
Ren en vdd 10k
Rt0_high t0 vdd {bit0 > 0.5 ? 10k : 1e12}
Rt0_low t0 0 {bit0 > 0.5 ? 1e12 : 10k}
Rt1_high t1 vdd {bit1 > 0.5 ? 10k : 1e12}
Rt1_low t1 0 {bit1 > 0.5 ? 1e12 : 10k}
Rt2_high t2 vdd {bit2 > 0.5 ? 10k : 1e12}
Rt2_low t2 0 {bit2 > 0.5 ? 1e12 : 10k}
Rt3_high t3 vdd {bit3 > 0.5 ? 10k : 1e12}
Rt3_low t3 0 {bit3 > 0.5 ? 1e12 : 10k}
