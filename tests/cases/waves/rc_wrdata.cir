RC low-pass written with wrdata for the table reader tests
vin in 0 dc 0 sin(0 1 1meg) ac 1
r1 in out 1k
c1 out 0 100p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 1u
wrdata rc_tran.txt v(in) v(out)
ac dec 2 1k 1meg
wrdata rc_ac.txt v(in) v(out)
.endc
.end
