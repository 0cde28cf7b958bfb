Known two-pole loop for the loop-gain measurement
* T(s) = 10 / ((1 + s/(2 pi 159.15 kHz)) (1 + s/(2 pi 1 MHz))), negative feedback, probed as the bench does
.subckt known
G2 0 c a 0 1m
R2 c 0 1g
Rl y 0 1k
Cl y 0 1n
E1 af 0 0 y 10
Rf af a 1k
Cf a 0 159.155p
Vprobe_c c y DC 0 AC 0
Iprobe_c 0 c DC 0 AC 0
.ends known
xk known
.control
set wr_singlescale
set wr_vecnames
alter @v.xk.vprobe_c[acmag]=1
ac dec 40 1k 100meg
wrdata known_v.dat v(xk.c) i(v.xk.vprobe_c)
alter @v.xk.vprobe_c[acmag]=0
alter @i.xk.iprobe_c[acmag]=1
ac dec 40 1k 100meg
wrdata known_i.dat v(xk.c) i(v.xk.vprobe_c)
.endc
.end
