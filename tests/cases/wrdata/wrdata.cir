wrdata layouts
* Run "ngspice -b wrdata.cir" in this folder to rewrite the four data files
V1 a 0 sin(0 1 1meg) ac 1
R1 a b 1k
C1 b 0 159p
.control
set num_threads=1
tran 100n 1u
wrdata tran.txt v(a) v(a)*2
set wr_singlescale
wrdata tran_single.txt v(a) v(a)*2
unset wr_singlescale
ac dec 2 1k 10meg
wrdata ac.txt v(a) v(b)
set wr_singlescale
wrdata ac_single.txt v(a) v(b)
.endc
.end
