* wrdata sample of an RC low-pass
vin in 0 pulse(0 0.7 0.1n 10p 10p 0.5n 1n)
r1 in out 1k
c1 out 0 0.1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 2n
wrdata wrdata_rc.txt v(in) v(out) i(vin)
.endc

.end
