* Mimbiq bench fixture

* input source impedance, biased from vcm
Rsrc sig sig_r 500
Ccouple sig_r vin 100p
Rbias vcm vin 1meg

* next-stage loads
Cbp bp 0 100f
Clp lp 0 100f
Cnotch notch 0 100f
Vcm_load cm_load 0 {0.71*vdd}
Ribp ibp cm_load 2k
Xff 0 osc_out 0 0 vdd vdd ff_q sky130_fd_sc_hd__dfxtp_1
