Drain current of one pair finger against its gate voltage
.include cells/oshmix.sp

* One 8 um finger of the pair, as the bias replica draws it. The drain sits at 0.55 V, inside
* the pair drain's 0.52 to 0.65 V over the corners and modes (extracted). The transconductance
* step between the modes moves by under 0.03 dB over that range.
Vdrain drain 0 0.55
Vgate gate 0 0.6
XMfinger drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vgate 0.3 1.2 1m
let id = -i(Vdrain)
wrdata model_pair.txt id
.endc
.end
