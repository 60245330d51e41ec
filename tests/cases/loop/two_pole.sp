* Two-pole amplifier in unity feedback, broken by a Tian probe

* inverting amplifier from the sense side, gain 1000, poles near 10 kHz and 20 MHz
E1 n1 0 0 sense 1000
R1 n1 n2 1k
C1 n2 0 15.9155n
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 7.95775p
E3 drive 0 n4 0 1

* output resistance and the loads on both sides of the break
Ro drive return 1k
Rl return 0 4k
Rin sense 0 2k
Cin sense 0 2p

* probe
Vprobe sense return dc 0 ac 0
Iprobe 0 return dc 0 ac 0

.control
alter @Vprobe[acmag] = 1
ac dec 50 100 10g
wrdata voltage.txt v(return) v(sense)
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 50 100 10g
wrdata current.txt i(Vprobe)
.endc
.end
