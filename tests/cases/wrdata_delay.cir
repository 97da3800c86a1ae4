wrdata layout check, 123 ps matched line

vsource drive 0 pulse(0 1.8 0.5n 50p 50p 1.45n 3n)
rsource drive near 50
tline near 0 far 0 z0=50 td=123p
rload far 0 50

.control
tran 1p 7n 0 2p
wrdata pairs.txt v(near) v(far)
set wr_singlescale
set wr_vecnames
wrdata single.txt v(near) v(far)
quit
.endc

.end
